import argparse
import math
import os
import re
import shutil
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
NETLIST = ROOT / "netlists" / "detector.spice"
TABLES = ROOT / "build" / "tables" / "run"
FOLDER = ROOT / "build" / "studies" / "peak_loop"

CORNERS = ("tt_room", "ss_cold", "ff_hot", "sf_cold", "sf_hot", "fs_hot")
BIAS = "bias"
PEAK = "peak_detector"

# STIMULUS
# The source sits at 0.9 V while reset holds avc_out low. After the release it rises at 1 mV/us to a
# first top, falls, and rises again at 1 mV/us to the last maximum, whose top climbs at 0.33 mV/us
# before it falls back to 0.9 V and holds.
SOURCE = "0 0 5u 0.9 100u 0.9 200u 1.0 240u 1.0 300u 0.95 400u 1.05 430u 1.06 460u 1.05 500u 0.9"
RELEASE = 60e-6
STOP = 700e-6
OVERSHOOT_WINDOW = (RELEASE, RELEASE + 180e-6)
LAST_RISE = (300e-6, 400e-6)
LAST_MAXIMUM = (300e-6, 500e-6)
PEAK_THRESHOLD = 0.6

# Where the overshoot's maximum lies this close to the release, the hold never came nearer avc_out
# than it was at the release, so the figure is no overshoot and is marked
CATCH_TIME = 1e-6

# Measures, each with the window that its maximum must fall in
MEASURES = {"hold_top": LAST_MAXIMUM, "avc_top": LAST_MAXIMUM, "overshoot": OVERSHOOT_WINDOW, "rises": None,
            "stop": None}
FIGURE = re.compile(r"^(\w+)\s*=\s*(\S+)(?:\s+at=\s*(\S+))?", re.MULTILINE)


class StudyError(Exception):
    pass


# NETLIST
def subcircuit(text, name):
    """The lines of one subcircuit, from its .subckt line to its .ends."""
    lines = text.splitlines()
    starts = [index for index, line in enumerate(lines) if line.split()[:2] == [".subckt", name]]
    if len(starts) != 1:
        raise StudyError(f"the netlist has {len(starts)} subcircuits {name}")
    start = starts[0]
    for end in range(start + 1, len(lines)):
        if lines[end].startswith("+"):
            raise StudyError(f"{name} has a continued line, which the variants cannot edit")
        if lines[end].split()[:1] == [".ends"]:
            return lines[start:end + 1]
    raise StudyError(f"{name} has no .ends")


def instance(lines, name):
    found = [index for index, line in enumerate(lines) if line.split()[:1] == [name]]
    if len(found) != 1:
        raise StudyError(f"{PEAK} has {len(found)} instances {name}")
    return found[0]


def parameter(line, key):
    match = re.search(rf"\b{key}=(\S+)", line)
    if not match:
        raise StudyError(f"no {key}= in '{line}'")
    try:
        return float(match.group(1))
    except ValueError:
        raise StudyError(f"{key}= is not a number in '{line}'") from None


def with_parameter(line, key, value):
    parameter(line, key)
    return re.sub(rf"\b{key}=\S+", f"{key}={value:g}", line)


# VARIANTS
def sized(lines):
    return list(lines)


def without_miller(lines):
    index = instance(lines, "xmiller")
    return lines[:index] + lines[index + 1:]


def miller_10um(lines):
    index = instance(lines, "xmiller")
    line = with_parameter(with_parameter(lines[index], "w", 10.0), "l", 10.0)
    return lines[:index] + [line] + lines[index + 1:]


def zero_half(lines):
    index = instance(lines, "xzero")
    line = with_parameter(lines[index], "l", parameter(lines[index], "l") / 2)
    return lines[:index] + [line] + lines[index + 1:]


def zero_shorted(lines):
    """Rz removed, with its node charge joined to hold."""
    index = instance(lines, "xzero")
    if lines[index].split()[1:3] != ["charge", "hold"]:
        raise StudyError(f"xzero does not join charge to hold: '{lines[index]}'")
    kept = lines[:index] + lines[index + 1:]
    return [joined(line) if "charge" in line.split() else line for line in kept]


def joined(line):
    return " ".join("hold" if token == "charge" else token for token in line.split())


VARIANTS = {
    "sized": sized,
    "no-miller": without_miller,
    "miller-10um": miller_10um,
    "rz-half": zero_half,
    "rz-shorted": zero_shorted,
}


def cells(text, variant):
    """The bias and the peak detector of a sized netlist, the latter edited for a variant."""
    bias = subcircuit(text, BIAS)
    peak = subcircuit(text, PEAK)
    for name in ("xmiller", "xzero"):
        instance(peak, name)
    return bias + [""] + VARIANTS[variant](peak)


# DECK
def deck():
    return "\n".join([
        "* peak detector loop",
        ".include header.sp",
        ".include cells.spice",
        "vsup vdd 0 pwl(0 0 5u 1.2)",
        f"xbias vdd 0 nbias {BIAS}",
        "",
        "* replica and AVC output filter stand-ins",
        "xrep nbias nbias 0 0 sky130_fd_pr__nfet_01v8_lvt w=1 l=2.4 m=2",
        f"va va 0 pwl({SOURCE})",
        "ra va avc_out 800k",
        "ca avc_out 0 0.7p",
        f"vrst rst 0 pwl(0 0 5u 1.2 {RELEASE * 1e6:g}u 1.2 {RELEASE * 1e6 + 0.1:g}u 0)",
        f"xpeak vdd 0 avc_out rst nbias hold peak {PEAK}",
        "",
        ".control",
        "set num_threads=1",
        "option klu",
        f"tran 50n {STOP * 1e6:g}u uic",
        f"meas tran hold_top max v(hold) from={LAST_MAXIMUM[0]:g} to={LAST_MAXIMUM[1]:g}",
        f"meas tran avc_top max v(avc_out) from={LAST_MAXIMUM[0]:g} to={LAST_MAXIMUM[1]:g}",
        "let gap = v(hold) - v(avc_out)",
        f"meas tran overshoot max gap from={OVERSHOOT_WINDOW[0]:g} to={OVERSHOOT_WINDOW[1]:g}",
        "",
        "* rising edges of peak",
        "let count = length(time)",
        f"let above = v(peak) gt {PEAK_THRESHOLD:g}",
        "let edges = above[1,count-1] gt above[0,count-2]",
        f"let window = (time[1,count-1] gt {LAST_RISE[0]:g}) and (time[1,count-1] le {LAST_RISE[1]:g})",
        "let rises = mean(edges * window) * (count - 1)",
        'echo "rises = $&rises"',
        "let stop = time[count-1]",
        'echo "stop = $&stop"',
        ".endc",
        ".end",
        "",
    ])


def write(folder, text, variant, corner, tables):
    lines = cells(text, variant)
    header = Path(tables) / corner / "header.sp"
    if not header.is_file():
        raise StudyError(f"no corner header {header}")
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    shutil.copy(header, folder / "header.sp")
    (folder / "cells.spice").write_text("\n".join(lines) + "\n")
    (folder / "tb.sp").write_text(deck())


# MEASURES
def number(name, text):
    try:
        value = float(text)
    except ValueError:
        raise StudyError(f"{name} is not a number: {text}") from None
    if not math.isfinite(value):
        raise StudyError(f"{name} is {text}")
    return value


def figures(log):
    """Tracking error and overshoot (mV), the number of rises of peak, and whether the hold reached avc_out
    within the overshoot's window, from a run's printed measures."""
    found, times = {}, {}
    for name, value, at in FIGURE.findall(log):
        if name not in MEASURES:
            continue
        if name in found:
            raise StudyError(f"{name} printed twice")
        found[name] = number(name, value)
        window = MEASURES[name]
        if window:
            # ngspice gives zero at time zero when a window lies outside the run
            if not at:
                raise StudyError(f"{name} has no time")
            times[name] = number(f"{name}'s time", at)
            if not window[0] <= times[name] <= window[1]:
                raise StudyError(f"{name} lies at {times[name]:g} s, outside its window")
    missing = [name for name in MEASURES if name not in found]
    if missing:
        raise StudyError(f"no measure {', '.join(missing)}")
    if found["stop"] < STOP * (1 - 1e-9):
        raise StudyError(f"the run stopped at {found['stop']:g} s")
    if found["rises"] != round(found["rises"]) or found["rises"] < 0:
        raise StudyError(f"rises is not a count: {found['rises']:g}")
    return {
        "tracking": (found["hold_top"] - found["avc_top"]) * 1e3,
        "overshoot": found["overshoot"] * 1e3,
        "rises": round(found["rises"]),
        "caught": times["overshoot"] > OVERSHOOT_WINDOW[0] + CATCH_TIME,
    }


def run(folder):
    environment = dict(os.environ, OMP_NUM_THREADS="1", SPICE_USERINIT_DIR=str(folder))
    result = subprocess.run(["ngspice", "-b", "tb.sp"], cwd=folder, env=environment, capture_output=True, text=True)
    (folder / "log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise StudyError(f"ngspice exited with {result.returncode} in {folder}")
    try:
        return figures(result.stdout)
    except StudyError as error:
        raise StudyError(f"{folder}: {error}") from None


def main():
    parser = argparse.ArgumentParser(description="the peak detector's loop with its Miller capacitor and Rz varied")
    parser.add_argument("--jobs", type=int, default=len(os.sched_getaffinity(0)))
    parser.add_argument("--netlist", default=str(NETLIST))
    parser.add_argument("--tables", default=str(TABLES), help="folder of corner headers, one folder a corner")
    parser.add_argument("--folder", default=str(FOLDER))
    arguments = parser.parse_args()
    if arguments.jobs < 1:
        sys.exit("peak_loop: --jobs must be at least 1")

    runs = [(variant, corner) for variant in VARIANTS for corner in CORNERS]
    start = time.perf_counter()
    try:
        if not Path(arguments.netlist).is_file():
            raise StudyError(f"no netlist {arguments.netlist}")
        text = Path(arguments.netlist).read_text()

        # Every variant is edited before any deck is written, so that a refused netlist leaves nothing to run
        for variant in VARIANTS:
            cells(text, variant)
        folders = [Path(arguments.folder) / variant / corner for variant, corner in runs]
        for folder, (variant, corner) in zip(folders, runs):
            write(folder, text, variant, corner, arguments.tables)
        with ThreadPoolExecutor(max_workers=arguments.jobs) as pool:
            results = list(pool.map(run, folders))
    except StudyError as error:
        sys.exit(f"peak_loop: {error}")
    wall = time.perf_counter() - start

    print(f"{'variant':<12} {'corner':<8} {'tracking mV':>11} {'overshoot mV':>12} {'rises':>5}")
    for (variant, corner), found in zip(runs, results):
        mark = " " if found["caught"] else "*"
        print(f"{variant:<12} {corner:<8} {found['tracking']:11.2f} {found['overshoot']:11.2f}{mark} {found['rises']:5d}")
    if not all(found["caught"] for found in results):
        print("* largest at the release, as the hold came no nearer avc_out within the window")
    print(f"{len(runs)} runs, {arguments.jobs} jobs, {wall:.0f} s")


if __name__ == "__main__":
    main()
