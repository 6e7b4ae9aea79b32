import argparse
import shlex
import subprocess
import sys
from concurrent.futures import ProcessPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from quill_sizer import block as blocks
from quill_sizer import corners, ngspice

LIMITS = Path("signoff/detector.limits.toml")
NETLIST = Path("netlists/detector.spice")
FOLDER = Path("build/studies/hold_drift")
STUDY = Path("studies/hold_drift.py")

# The leakage corners of the hold node, pfets at fs_hot and nfets at sf_hot
CORNERS = ("fs_hot", "sf_hot")

# The tone's amplitude while the hold charges and through the hold. The low level's tones lie above the
# specification's 200 mV, as the output near 0.7 V at 85 C needs about 220 mV, and 300 mV then keeps it
# well below.
LEVELS = {"top": (0.02, 0.2), "low": (0.22, 0.3)}

HOLD = 4.5e-3
FREQUENCY = 1e6

# The smallest resonance step of the AVC output, in mV
BUDGET = 45.0

# Through the hold the output must stay this far below the held level, in V.
MARGIN = 0.05

VECTORS = ("time", "v(avc_out)", "v(hold)")


class StudyError(Exception):
    pass


@dataclass
class Schedule:
    tone: float = 10e-6
    release: float = 40e-6
    charged: float = 200e-6
    fall: float = 210e-6
    hold: float = 230e-6
    end: float = 230e-6 + HOLD


@dataclass
class Case:
    corner: str
    level: str
    folder: Path


# DECK

# The default reltol moves the hold by about 1 mV in 200 us on its own, and 1e-4 by a few tenths.
def deck(case, header, netlist, schedule=Schedule()):
    charging, holding = LEVELS[case.level]
    return "\n".join([
        f"* hold drift at {case.corner}, {case.level} level",
        header.rstrip(),
        f".include {Path(netlist).resolve()}",
        ".options reltol=1e-5",
        "vdd vdd 0 pwl(0 0 10u {vdd})",
        f"vrst rst 0 pwl(0 0 10u {{vdd}} {schedule.release:.9g} {{vdd}} {schedule.release + 100e-9:.9g} 0)",
        "xdut vdd 0 in rst avc_out hold peak detector",
        f"venv amplitude 0 pwl(0 {charging:g} {schedule.charged:.9g} {charging:g} {schedule.fall:.9g} {holding:g})",
        f"bin in 0 v = v(vdd)/2 + (time < {schedule.tone:.9g} ? 0 : "
        f"v(amplitude)*sin(2*pi*{FREQUENCY:g}*(time-{schedule.tone:.9g})))",
        ".control",
        "set filetype=binary",
        f"tran 50n {schedule.end:.9g} 0 150n uic",
        "write wave.raw v(avc_out) v(hold)",
        ".endc",
        ".end",
        "",
    ])


def simulate(job):
    case, text = job
    ngspice.run(text, case.folder, "run.sp", outputs=("wave.raw",))
    return case, ngspice.read_raw(case.folder / "wave.raw")[-1].vectors


# FIGURES

def mean(time, values, start, stop):
    inside = (time >= start) & (time <= stop)
    if np.count_nonzero(inside) < 2:
        raise StudyError(f"fewer than two points from {start * 1e6:g} us to {stop * 1e6:g} us")
    return float(np.trapezoid(values[inside], time[inside]) / (time[inside][-1] - time[inside][0]))


def figures(name, vectors, schedule=Schedule()):
    """The held level before the fall, the hold's change from the fall to the start of the hold, and its
    drift 200 us and 4.5 ms into the hold, in mV, each level averaged over one period of the tone."""
    missing = [vector for vector in VECTORS if vector not in vectors]
    if missing:
        raise StudyError(f"{name}: the run wrote no {', '.join(missing)}")
    time, avc, hold = (np.asarray(vectors[vector], dtype=float) for vector in VECTORS)
    if len(time) < 2 or not (np.all(np.isfinite(time)) and np.all(np.isfinite(avc)) and np.all(np.isfinite(hold))):
        raise StudyError(f"{name}: the vectors are empty or hold a value that is not a number")
    if time[-1] < schedule.end * (1 - 1e-9):
        raise StudyError(f"{name}: the run ends at {time[-1] * 1e3:g} ms, before {schedule.end * 1e3:g} ms")

    period = 1 / FREQUENCY
    held = mean(time, hold, schedule.charged - period, schedule.charged)
    start = mean(time, hold, schedule.hold, schedule.hold + period)
    short = mean(time, hold, schedule.hold + 200e-6 - period, schedule.hold + 200e-6)
    end = mean(time, hold, schedule.end - period, schedule.end)
    through = (time >= schedule.hold) & (time <= schedule.end)
    highest = float(avc[through].max())
    if highest > min(start, end) - MARGIN:
        raise StudyError(f"{name}: the AVC output reaches {highest:.4f} V in the hold, within "
                         f"{MARGIN * 1e3:g} mV of the held level")
    return {"held": held, "after_fall": (start - held) * 1e3, "drift_200u": (short - start) * 1e3,
            "drift": (end - start) * 1e3}


# REPORT

def provenance(netlist):
    try:
        commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], capture_output=True, text=True,
                                check=True).stdout.strip()
        status = subprocess.run(["git", "status", "--porcelain", "--", str(STUDY), str(netlist)],
                                capture_output=True, text=True, check=True).stdout
    except (FileNotFoundError, subprocess.CalledProcessError) as error:
        raise StudyError(f"git cannot name the commit: {error}") from None
    changed = [line[3:] for line in status.splitlines()]
    return f"at commit {commit}" + (f", with uncommitted changes to {', '.join(changed)}" if changed else "")


def table(results):
    lines = [f"{'corner':8} {'level':6} {'held V':>7} {'after fall mV':>13} {'200 us mV':>9} "
             f"{'4.5 ms mV':>9} {'budget mV':>9}"]
    for case, found in results:
        verdict = "met" if abs(found["drift"]) <= BUDGET else "missed"
        lines.append(f"{case.corner:8} {case.level:6} {found['held']:7.4f} {found['after_fall']:+13.2f} "
                     f"{found['drift_200u']:+9.2f} {found['drift']:+9.2f} {BUDGET:9g}  {verdict}")
    case, found = max(results, key=lambda result: abs(result[1]["drift"]))
    lines.append(f"largest drift {found['drift']:+.2f} mV over {HOLD * 1e3:g} ms, at {case.corner}, "
                 f"{case.level} level")
    return lines


def main():
    parser = argparse.ArgumentParser(description="drift of the hold node over a 4.5 ms hold")
    parser.add_argument("--netlist", type=Path, default=NETLIST)
    parser.add_argument("--folder", type=Path, default=FOLDER)
    parser.add_argument("--workers", type=int, default=2)
    arguments = parser.parse_args()

    try:
        if not 1 <= arguments.workers <= 4:
            raise StudyError(f"--workers {arguments.workers}: the study runs 1 to 4 ngspice runs at once")
        if not arguments.netlist.is_file():
            raise StudyError(f"no netlist {arguments.netlist}")
        kit = blocks.kit_path("sky130")
        jobs = []
        for name in CORNERS:
            header = corners.header(corners.select(LIMITS, name), kit)
            for level in LEVELS:
                case = Case(name, level, arguments.folder / f"{name}_{level}")
                jobs.append((case, deck(case, header, arguments.netlist)))
        run = provenance(arguments.netlist)

        if arguments.workers == 1:
            simulated = [simulate(job) for job in jobs]
        else:
            with ProcessPoolExecutor(arguments.workers) as pool:
                simulated = list(pool.map(simulate, jobs))
        results = [(case, figures(f"{case.corner} {case.level}", vectors)) for case, vectors in simulated]
    except (StudyError, corners.CornerError, blocks.BlockError, ngspice.SpiceError) as error:
        sys.exit(f"hold_drift: {error}")

    command = shlex.join(["python", str(STUDY), *sys.argv[1:]])
    print(f"Hold drift over {HOLD * 1e3:g} ms on {arguments.netlist} ({command} {run})")
    for line in table(results):
        print(f"  {line}")


if __name__ == "__main__":
    main()
