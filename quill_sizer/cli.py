import argparse
import importlib
import shutil
import sys
import tempfile
from pathlib import Path

from quill_sizer import block as blocks
from quill_sizer import symbolic


def derive(arguments):
    print(symbolic.report())


def layout(arguments):
    block = blocks.load(arguments.block)
    generator = importlib.import_module(f"quill_sizer.layout.{block.top}")
    gds = Path(arguments.output or f"build/gds/{block.top}.gds")

    # Draw into a scratch folder first, so that a failed build writes nothing
    with tempfile.TemporaryDirectory() as scratch:
        partial = Path(scratch) / gds.name
        generator.build(block.netlist, partial)
        gds.parent.mkdir(parents=True, exist_ok=True)
        shutil.move(partial, gds)
    print(f"{block.top}: {gds}")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="quill-sizer")
    commands = parser.add_subparsers(dest="command", required=True)

    command = commands.add_parser("derive", help="derive the AVC equations in sympy")
    command.set_defaults(run=derive)

    command = commands.add_parser("layout", help="draw a block's layout from its netlist")
    command.add_argument("block")
    command.add_argument("--output")
    command.set_defaults(run=layout)

    arguments = parser.parse_args(argv)
    try:
        arguments.run(arguments)
    except (blocks.BlockError, ValueError) as error:
        print("quill-sizer: " + " ".join(str(error).split()), file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
