import argparse
import importlib
import importlib.util
import shutil
import sys
import tempfile
from pathlib import Path

from quill_sizer import check, passives, sized_netlist, sizing, specification, symbolic, tables
from quill_sizer import block as blocks
from quill_sizer import corners, mismatch, ngspice
from quill_sizer.devices import ModelError


def derive(arguments):
    print(symbolic.report())


class UsageError(Exception):
    pass


def _sized_block(name):
    block = blocks.load(name)
    return block, blocks.layer(block)


def _folder(arguments):
    folder = Path(arguments.folder)
    _refuse_file_on_path("--folder", folder, folder)
    return folder


def _refuse_file_on_path(option, given, folder):
    existing = next((path for path in (folder, *folder.parents) if path.exists()), None)
    if existing is not None and not existing.is_dir():
        raise UsageError(f"{option} {given}: {existing} is a file, not a folder")


def layout(arguments):
    block = blocks.load(arguments.block)
    gds = Path(arguments.output or f"build/gds/{block.top}.gds")
    if gds.is_dir() or gds.suffix != ".gds":
        raise UsageError(f"--output {gds} is not a file name ending in .gds")
    _refuse_file_on_path("--output", gds, gds.parent)
    if importlib.util.find_spec(f"quill_sizer.layout.{block.top}") is None:
        raise blocks.BlockError(f"no layout generator quill_sizer/layout/{block.top}.py for top cell '{block.top}'")
    generator = importlib.import_module(f"quill_sizer.layout.{block.top}")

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

    folder = _folder(arguments)
    tables.build_all([table[name] for name in names], block.pdk, folder, jobs=arguments.jobs,
                     report=lambda line: print(line, flush=True))
    # The mismatch coefficients are measured at the corner of the sign-off's mismatch samples
    if mismatch.ROOM.name in names:
        mismatch.ensure(block.pdk, folder, table[mismatch.ROOM.name], jobs=arguments.jobs,
                        report=lambda line: print(line, flush=True))
    if arguments.mat:
        for name in names:
            for path in tables.export_mat(tables.load(tables.table_path(folder, name)), folder / "mat"):
                print(f"tables: {path}")


def size(arguments):
    block, layer = _sized_block(arguments.block)
    spec = specification.read(block, layer=layer)
    folder = _folder(arguments)
    source = f"blocks/{block.name}.toml"
    design, figures, notes, contexts = layer.size(spec, block.pdk, arguments.tables, folder / "run",
                                                  jobs=_jobs(arguments), report=lambda line: print(line, flush=True))
    printed, netlist_text, note = layer.outputs(design, figures, notes, contexts, spec, source)
    outputs = {
        folder / f"{block.top}.spice": netlist_text,
        folder / f"{block.top}.records.txt": printed + "\n",
        folder / f"{block.top}_sizing.rst": note,
    }
    print(printed)
    write_outputs(outputs, "size")
    if arguments.update:
        shutil.copy(folder / f"{block.top}.spice", block.netlist)
        shutil.copy(folder / f"{block.top}_sizing.rst", Path("doc") / f"{block.top}_sizing.rst")
        print(f"size: updated {block.netlist} and doc/{block.top}_sizing.rst")


def write_outputs(outputs, command):
    for path, text in outputs.items():
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text(text)
        print(f"{command}: wrote {path}")


def check_predictions(arguments):
    block, layer = _sized_block(arguments.block)
    spec = specification.read(block, layer=layer)
    folder = _folder(arguments)
    if arguments.samples:
        return check_sigma(arguments, block, layer, spec, folder)
    names = arguments.corner or spec.conditions["check_corners"]
    unknown = [name for name in names if name not in spec.corners]
    if unknown:
        raise check.CheckError(f"{block.limits}: no corner {unknown[0]}")
    design = layer.read(block.netlist)
    conditions = layer.conditions_of(spec)
    logs = check.run_all([spec.corners[name] for name in names], block.pdk,
                         lambda corner: layer.check_deck(corner, block.netlist, spec.conditions), folder,
                         _jobs(arguments))

    results, missing = [], []
    for name in names:
        context = layer.context_of(spec, block.pdk, arguments.tables, folder / "passives", name)
        predicted = layer.predict(context, design, conditions)[0]
        measured = check.parse(logs[name], predicted)
        found, absent = check.compare(name, predicted, measured, spec.tolerances)
        results += found
        missing += [(name, figure) for figure in absent]
    print(check.table(results, missing))
    failures = [f"{result.figure} at {result.corner} is outside its tolerance" for result in results
                if not result.passed]
    failures += [f"{figure} at {corner} is missing from the ngspice log" for corner, figure in missing]
    for failure in failures:
        print(f"check: {failure}")
    if failures:
        print(f"check: FAIL, {len(failures)} of {len(results) + len(missing)} figures")
        return 1
    print(f"check: PASS, {len(results)} figures at {len(names)} corners")
    return 0


def check_sigma(arguments, block, layer, spec, folder):
    design = layer.read(block.netlist)
    rows = layer.sigma_rows(spec)
    samples = check.read_samples(arguments.samples, rows, sizing.TYPICAL)
    coefficients = mismatch.read(arguments.tables, block.pdk)
    context = layer.context_of(spec, block.pdk, arguments.tables, folder / "passives", sizing.TYPICAL)
    spread = layer.spread_at(context, design, spec, coefficients, _jobs(arguments))
    results = check.compare_sigma(sizing.TYPICAL, spread.sigma, samples, rows, spec.sigma_tolerances)
    print(check.table(results, []))
    failures = [f"{result.figure} at {result.corner} is outside its tolerance" for result in results
                if not result.passed]
    for failure in failures:
        print(f"check: {failure}")
    if failures:
        print(f"check: FAIL, {len(failures)} of {len(results)} sigma figures")
        return 1
    count = len(next(iter(samples.values())))
    print(f"check: PASS, {len(results)} sigma figures against {count} samples")
    return 0


def _jobs(arguments):
    return arguments.jobs or ngspice.cores()


def main(argv=None):
    parser = argparse.ArgumentParser(prog="quill-sizer")
    commands = parser.add_subparsers(dest="command", required=True)

    command = commands.add_parser("derive", help="derive the AVC equations in sympy")
    command.set_defaults(run=derive)

    command = commands.add_parser("tables", help="build the gm/ID tables at the corners of a block, and the "
                                  "mismatch coefficients at tt_room")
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

    command = commands.add_parser("size", help="size a block from the tables and write its netlist and records")
    command.add_argument("block")
    command.add_argument("--tables", default="build/tables")
    command.add_argument("--folder", default="build/sizing")
    command.add_argument("--jobs", type=int, help="processes at once (default: one per core)")
    command.add_argument("--update", action="store_true", help="also copy the netlist and records into the project")
    command.set_defaults(run=size)

    command = commands.add_parser("check", help="check every prediction against ngspice on the block's netlist")
    command.add_argument("block")
    command.add_argument("--corner", action="append", help="one corner, repeated for more (default: the block file's)")
    command.add_argument("--tables", default="build/tables")
    command.add_argument("--folder", default="build/check")
    command.add_argument("--jobs", type=int, help="ngspice runs at once (default: one per core)")
    command.add_argument("--samples", help="the sign-off's values table: check the predicted sigma against its "
                                           "mismatch samples instead")
    command.set_defaults(run=check_predictions)

    arguments = parser.parse_args(argv)
    try:
        if getattr(arguments, "jobs", None) is not None and arguments.jobs < 1:
            raise UsageError(f"--jobs {arguments.jobs} is not a count of at least 1")
        return arguments.run(arguments) or 0
    except (UsageError, blocks.BlockError, corners.CornerError, tables.TableError, ngspice.SpiceError, ValueError,
            specification.SpecificationError, sizing.SizingError, ModelError, check.CheckError,
            sized_netlist.DesignError, passives.PassiveError) as error:
        print("quill-sizer: " + " ".join(str(error).split()), file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())
