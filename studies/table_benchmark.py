import argparse
import resource
import shutil
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from quill_sizer import block as blocks
from quill_sizer import corners, ngspice, tables

LIMITS = Path("signoff/detector.limits.toml")
FOLDER = Path("build/bench-tables")


def children_seconds():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def timed(work):
    wall, cpu = time.monotonic(), children_seconds()
    work()
    return time.monotonic() - wall, children_seconds() - cpu


def in_parallel(function, jobs, items):
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        for _ in pool.map(function, items):
            pass


# BARE LOADS

def bare_load(item):
    corner, pdk = item
    folder = FOLDER / "floor" / corner.name
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "header.sp").write_text(corners.header(corner, pdk))
    ngspice.run("* bare load\n.include header.sp\nv1 a 0 1\nr1 a 0 1k\n.control\nop\n.endc\n.end\n", folder)


# ONE RUN PER LENGTH AND BODY BIAS

def single_run(item):
    corner, pdk, name, index, length, position, bias = item
    grid = tables.Grid(lengths={name: (length,)}, vgs=tables.GRID.vgs, vds=tables.GRID.vds, vsb=(bias,))
    folder = FOLDER / "single" / corner.name / f"{name}_{index}_{position}"
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "header.sp").write_text(corners.header(corner, pdk))
    ngspice.run(tables.sweep_deck(corner, grid), folder, "sweep.sp", outputs=["sweep.raw"])
    tables.read_sweep(folder / "sweep.raw", grid)
    (folder / "sweep.raw").unlink()


def main():
    parser = argparse.ArgumentParser(description="time the table build against its floor and a run per length")
    parser.add_argument("--jobs", type=int, default=ngspice.cores())
    arguments = parser.parse_args()

    pdk = blocks.kit_path("sky130")
    selected = list(corners.read(LIMITS).values())
    shutil.rmtree(FOLDER, ignore_errors=True)

    singles = [(corner, pdk, name, index, length, position, bias)
               for corner in selected
               for name, lengths in tables.GRID.lengths.items()
               for index, length in enumerate(lengths)
               for position, bias in enumerate(tables.GRID.vsb)]

    floor = timed(lambda: in_parallel(bare_load, arguments.jobs, [(corner, pdk) for corner in selected]))
    ours = timed(lambda: tables.build_all(selected, pdk, FOLDER / "tables", jobs=arguments.jobs,
                                          report=lambda line: None))
    single = timed(lambda: in_parallel(single_run, arguments.jobs, singles))

    print(f"{len(selected)} corners, {arguments.jobs} ngspice runs at once, {ngspice.version()}")
    print(f"{'build':<44}{'runs':>6}{'wall (s)':>10}{'cpu (s)':>10}")
    for label, runs, (wall, cpu) in (
            ("bare model loads (the floor)", len(selected), floor),
            ("tables, one process per corner", len(selected), ours),
            ("one process per length and body bias", len(singles), single)):
        print(f"{label:<44}{runs:>6}{wall:>10.1f}{cpu:>10.1f}")
    print(f"tables against the floor: {ours[0] / floor[0]:.1f} times the wall time, "
          f"{ours[1] / floor[1]:.1f} times the cpu time")
    print(f"tables against a run per length and body bias: {ours[0] / single[0]:.2f} of the wall time, "
          f"{ours[1] / single[1]:.2f} of the cpu time")


if __name__ == "__main__":
    main()
