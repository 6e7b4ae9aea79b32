import argparse
import importlib
import shutil
import sys
import tempfile
from pathlib import Path

from quill_sizer import block as blocks
from quill_sizer import corners, ngspice, symbolic, tables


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


def build_tables(arguments):
    block = blocks.load(arguments.block)
    table = corners.read(block.limits)
    names = arguments.corner or list(table)
    unknown = [name for name in names if name not in table]
    if unknown:
        raise corners.CornerError(f"{block.limits}: no corner {unknown[0]} (corners: {', '.join(table)})")

    folder = Path(arguments.folder)
    tables.build_all([table[name] for name in names], block.pdk, folder, jobs=arguments.jobs,
                     report=lambda line: print(line, flush=True))
    if arguments.mat:
        for name in names:
            for path in tables.export_mat(tables.load(tables.table_path(folder, name)), folder / "mat"):
                print(f"tables: {path}")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="quill-sizer")
    commands = parser.add_subparsers(dest="command", required=True)

    command = commands.add_parser("derive", help="derive the AVC equations in sympy")
    command.set_defaults(run=derive)

    command = commands.add_parser("tables", help="build the gm/ID tables at the corners of a block")
    command.add_argument("block")
    command.add_argument("--corner", action="append", help="one corner, repeated for more (default: all)")
    command.add_argument("--jobs", type=int, help="ngspice runs at once (default: one per core)")
    command.add_argument("--folder", default="build/tables")
    command.add_argument("--mat", action="store_true", help="also write the gm/ID starter kit's .mat files")
    command.set_defaults(run=build_tables)

    command = commands.add_parser("layout", help="draw a block's layout from its netlist")
    command.add_argument("block")
    command.add_argument("--output")
    command.set_defaults(run=layout)

    arguments = parser.parse_args(argv)
    try:
        arguments.run(arguments)
    except (blocks.BlockError, corners.CornerError, tables.TableError, ngspice.SpiceError, ValueError) as error:
        print("quill-sizer: " + " ".join(str(error).split()), file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
