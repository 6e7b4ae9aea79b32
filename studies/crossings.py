import argparse
import re
import tomllib
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

from quill_sizer import block as blocks
from quill_sizer import corners, ngspice

LIMITS = Path("signoff/detector.limits.toml")
NETLIST = Path("netlists/detector.spice")
BENCH = Path("benches/amplitude.sp")

# Crossings that the corner ranges allow, at both supply ends. The first two
# pairs are the plan's. The last two are the worst directions for a resistor
# load: high passives with a fast nfet at -40 C, low passives with a slow
# nfet at 85 C.
CROSSINGS = [
    ("ss", "low", -40), ("ff", "high", 85),
    ("ff", "high", -40), ("ss", "low", 85),
]
SUPPLIES = (1.14, 1.26)


def run(job):
    corner, folder = job
    bench = BENCH.read_text().split("\n", 1)[1]
    deck = f"* crossing {corner.name}\n{corners.header(corner, blocks.kit_path('sky130'))}\n"
    deck += f".include {NETLIST.resolve()}\n{bench}"
    log = ngspice.run(deck, folder, "run.sp")
    figures = {}
    for name, value in re.findall(r"^(\w+) = ([-\d.e+]+)$", log, re.M):
        figures.setdefault(name, []).append(float(value))
    if not figures:
        raise RuntimeError(f"{corner.name}: ngspice printed no figure, see {folder / 'run.log'}")
    return corner, figures


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--workers", type=int, default=2)
    arguments = parser.parse_args()

    rows = [row for row in tomllib.loads(LIMITS.read_text())["spec"] if row["figure"].startswith("amplitude.")]
    jobs = []
    for process, passives, temperature in CROSSINGS:
        for supply in SUPPLIES:
            name = f"{process}_{passives}_{temperature:+d}C_{supply:.2f}V"
            corner = corners.Corner(name, process, supply, temperature, passives, passives)
            jobs.append((corner, Path("build/studies/crossings") / name))

    with ProcessPoolExecutor(arguments.workers) as pool:
        for corner, figures in pool.map(run, jobs):
            cells = []
            for row in rows:
                figure = row["figure"].split(".")[1]
                for value in figures.get(figure, [float("nan")]):
                    missed = ("min" in row and not value >= row["min"]) or ("max" in row and not value <= row["max"])
                    cells.append(f"{figure} {value:.4g}{' MISSED' if missed else ''}")
            print(f"{corner.name:22s} " + ", ".join(cells), flush=True)


if __name__ == "__main__":
    main()
