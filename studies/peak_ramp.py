import argparse
import re
import shlex
import subprocess
import sys
import tomllib
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from quill_sizer import block as blocks
from quill_sizer import corners, ngspice

LIMITS = Path("signoff/detector.limits.toml")
NETLIST = Path("netlists/detector.spice")
BENCH = Path("benches/peak.sp")
FOLDER = Path("build/studies/peak_ramp")
STUDY = Path("studies/peak_ramp.py")

# The slowest sweep slope in V/s, which is mV/ms, held for RAMP up to the output at the smallest amplitude
SLOPE = 300.0
RAMP = 1e-3
FREQUENCY = 1e6

# A run whose output rose more than this fraction off SLOPE did not test the slowest slope.
SLOPE_TOLERANCE = 0.1

# The AVC's static curve, from the smallest amplitude up, each held for STEP from STAIRCASE_START and read
# over its last READ
AMPLITUDES = (0.02, 0.04, 0.06, 0.08, 0.1, 0.12, 0.14, 0.16, 0.18, 0.2)
STEP = 60e-6
READ = 5e-6
STAIRCASE_RELEASE = 20e-6
STAIRCASE_START = 40e-6

# Envelope points along the ramp
POINTS = 101

VECTORS = ("time", "v(avc_out)", "v(hold)", "v(peak)", "v(vdd)")


class StudyError(Exception):
    pass


@dataclass
class Schedule:
    release: float = 40e-6
    ramp: float = 140e-6
    top: float = 140e-6 + RAMP
    top_end: float = 170e-6 + RAMP
    fall_end: float = 180e-6 + RAMP
    end: float = 220e-6 + RAMP


# INPUTS

def seconds(text):
    match = re.fullmatch(r"([\d.]+(?:e[-+]?\d+)?)(u|n|m)?", text)
    if not match:
        raise StudyError(f"'{text}' is not a time such as 20u")
    return float(match[1]) * {"u": 1e-6, "n": 1e-9, "m": 1e-3, None: 1.0}[match[2]]


def bench_times(bench):
    """The peak bench's lag of the AVC and its window for the last falling edge, so that both are given once."""
    try:
        text = bench.read_text()
    except FileNotFoundError:
        raise StudyError(f"no bench {bench}") from None
    found = {}
    for name in ("lag", "window"):
        values = re.findall(rf"^\.param .*\b{name}=(\S+)", text, re.M)
        if len(values) != 1:
            raise StudyError(f"{bench}: {len(values)} .param lines set {name}, not one")
        found[name] = seconds(values[0])
    return found["lag"], found["window"]


def tracking_limit(limits):
    try:
        rows = tomllib.loads(limits.read_text()).get("spec", [])
    except FileNotFoundError:
        raise StudyError(f"no limits file {limits}") from None
    except tomllib.TOMLDecodeError as error:
        raise StudyError(f"{limits}: {error}") from None
    found = [row["max"] for row in rows if row.get("name") == "tracking_error" and "max" in row]
    if len(found) != 1:
        raise StudyError(f"{limits}: {len(found)} tracking_error rows with a max, not one")
    return float(found[0])


# DECKS

def deck(title, header, netlist, release, power, end):
    """The detector from a supply ramp with uic, rst high until release, and a 1 MHz tone whose power
    follows the (time, power) points."""
    corners_text = " ".join(f"{time:.9g} {value:.6g}" for time, value in power)
    return "\n".join([
        f"* {title}",
        header.rstrip(),
        f".include {Path(netlist).resolve()}",
        ".options reltol=1e-4",
        "vdd vdd 0 pwl(0 0 10u {vdd})",
        f"vrst rst 0 pwl(0 0 10u {{vdd}} {release:.9g} {{vdd}} {release + 100e-9:.9g} 0)",
        "xdut vdd 0 in rst avc_out hold peak detector",
        f"venv power 0 pwl({corners_text})",
        f"bin in 0 v = v(vdd)/2 + (time < 10u ? 0 : sqrt(max(v(power), 0))*sin(2*pi*{FREQUENCY:g}*(time-10u)))",
        ".control",
        "set filetype=binary",
        f"tran 50n {end:.9g} 0 150n uic",
        "write wave.raw v(avc_out) v(hold) v(peak) v(vdd)",
        ".endc",
        ".end",
        "",
    ])


def staircase():
    """Power points that hold each amplitude for STEP, from the smallest up, and the run's end."""
    points = [(0.0, AMPLITUDES[0] ** 2)]
    for index, amplitude in enumerate(AMPLITUDES):
        start = STAIRCASE_START + index * STEP
        points += [(start + 1e-6 if index else start, amplitude ** 2), (start + STEP, amplitude ** 2)]
    return points, STAIRCASE_START + len(AMPLITUDES) * STEP


def simulate(text, folder):
    ngspice.run(text, folder, "run.sp", outputs=("wave.raw",))
    return ngspice.read_raw(Path(folder) / "wave.raw")[-1].vectors


# WAVEFORMS

def checked(vectors):
    missing = [name for name in VECTORS if name not in vectors]
    if missing:
        raise StudyError(f"the run wrote no {', '.join(missing)}")
    arrays = {name: np.asarray(vectors[name], dtype=float) for name in VECTORS}
    time = arrays["time"]
    if len(time) < 2 or not all(np.all(np.isfinite(values)) for values in arrays.values()):
        raise StudyError("the run's vectors are empty or hold a value that is not a number")
    if np.any(np.diff(time) <= 0):
        raise StudyError("the run's time does not rise")
    return arrays


def mean(time, values, start, stop):
    inside = (time >= start) & (time <= stop)
    if np.count_nonzero(inside) < 2:
        raise StudyError(f"fewer than two points from {start * 1e6:g} us to {stop * 1e6:g} us")
    return float(np.trapezoid(values[inside], time[inside]) / (time[inside][-1] - time[inside][0]))


def static_curve(vectors, amplitudes=AMPLITUDES):
    """The settled output at each step of the staircase, which must fall as the amplitude grows."""
    arrays = checked(vectors)
    levels = []
    for index in range(len(amplitudes)):
        stop = STAIRCASE_START + (index + 1) * STEP
        if arrays["time"][-1] < stop:
            raise StudyError(f"the staircase run ends at {arrays['time'][-1] * 1e6:g} us, before {stop * 1e6:g} us")
        levels.append(mean(arrays["time"], arrays["v(avc_out)"], stop - READ, stop))
    if any(later >= earlier for earlier, later in zip(levels, levels[1:])):
        raise StudyError("the AVC output does not fall at each step of amplitude: "
                         + ", ".join(f"{level:.4f}" for level in levels))
    return np.array(levels)


def envelope(levels, amplitudes=AMPLITUDES, schedule=Schedule()):
    """Power points for an output that rises at SLOPE for RAMP up to its level at the smallest amplitude, from
    the static curve read backwards, then holds, falls back and stays."""
    top = levels[0]
    bottom = top - SLOPE * RAMP
    if bottom < levels[-1]:
        raise StudyError(f"the ramp starts at {bottom:.4f} V, below the output at the largest amplitude, "
                         f"{levels[-1]:.4f} V")
    powers = np.array(amplitudes) ** 2
    times = schedule.ramp + np.linspace(0, RAMP, POINTS)
    targets = bottom + SLOPE * (times - schedule.ramp)
    ramp = np.interp(targets, levels[::-1], powers[::-1])
    start = float(ramp[0])
    points = [(0.0, start)] + list(zip(times.tolist(), ramp.tolist()))
    points += [(schedule.top_end, float(powers[0])), (schedule.fall_end, start)]
    return points


def figures(vectors, schedule, lag, window):
    arrays = checked(vectors)
    time, avc, hold, peak = (arrays[name] for name in ("time", "v(avc_out)", "v(hold)", "v(peak)"))
    if time[-1] < schedule.end * (1 - 1e-9):
        raise StudyError(f"the ramp run ends at {time[-1] * 1e6:g} us, before {schedule.end * 1e6:g} us")

    steady = (time >= schedule.ramp + lag) & (time <= schedule.top)
    slope = float(np.polyfit(time[steady], avc[steady], 1)[0])
    if abs(slope / SLOPE - 1) > SLOPE_TOLERANCE:
        raise StudyError(f"the output rose at {slope:.1f} mV/ms, more than {SLOPE_TOLERANCE:.0%} off {SLOPE:g}")

    # Low spans of peak in the steady ramp, each to the next high point
    high = peak > arrays["v(vdd)"].max() / 2
    spans, start = [], None
    indices = np.flatnonzero(steady)
    for index in indices:
        if not high[index] and start is None:
            start = time[index]
        elif high[index] and start is not None:
            spans.append(time[index] - start)
            start = None
    if start is not None:
        spans.append(time[indices[-1]] - start)

    widths = np.diff(time)[steady[:-1]]
    high_fraction = float(np.sum(widths * high[:-1][steady[:-1]]) / np.sum(widths))

    span = (time >= schedule.release) & (time <= schedule.top_end)
    highest = float(avc[span].max())
    top_time = float(time[span][np.argmax(avc[span])])
    after = (time >= schedule.ramp) & high
    last_high = float(time[after][-1]) if after.any() else None
    held = mean(time, hold, schedule.top_end - 1e-6, schedule.top_end)
    return {
        "slope": slope,
        "high_fraction": high_fraction,
        "low_spans": len(spans),
        "longest_low": max(spans, default=0.0),
        "highest": highest,
        "held": held,
        "tracking": abs(held - highest) * 1e3,
        "lag": None if last_high is None else last_high - top_time,
        "fell": last_high is not None and 0 <= last_high - top_time <= window,
    }


# REPORT

def provenance(netlist):
    try:
        commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], capture_output=True, text=True,
                                check=True).stdout.strip()
        status = subprocess.run(["git", "status", "--porcelain", "--", str(STUDY), str(BENCH), str(netlist)],
                                capture_output=True, text=True, check=True).stdout
    except (FileNotFoundError, subprocess.CalledProcessError) as error:
        raise StudyError(f"git cannot name the commit: {error}") from None
    changed = [line[3:] for line in status.splitlines()]
    return f"at commit {commit}" + (f", with uncommitted changes to {', '.join(changed)}" if changed else "")


def report(found, limit, window):
    lines = [f"slope {found['slope']:.1f} mV/ms over the ramp, within {SLOPE_TOLERANCE:.0%} of {SLOPE:g}"]
    if found["low_spans"]:
        lines.append(f"peak high for {found['high_fraction']:.0%} of the ramp, low {found['low_spans']} times, "
                     f"the longest for {found['longest_low'] * 1e6:.2f} us: did not stay high")
    else:
        lines.append("peak high through the ramp")
    if found["lag"] is None:
        lines.append("peak never high after the ramp began: did not fall at the maximum")
    else:
        verdict = "fell at the maximum" if found["fell"] else "did not fall at the maximum"
        lines.append(f"last falling edge {found['lag'] * 1e6:.2f} us after the highest output "
                     f"(window 0 us to {window * 1e6:g} us): {verdict}")
    verdict = "met" if found["tracking"] <= limit else "missed"
    lines.append(f"highest output {found['highest']:.4f} V, held {found['held']:.4f} V, tracking error "
                 f"{found['tracking']:.2f} mV (at most {limit:g}): {verdict}")
    return lines


def main():
    parser = argparse.ArgumentParser(description="the peak detector on a full ramp at the slowest sweep slope")
    parser.add_argument("--corner", default="tt_room")
    parser.add_argument("--netlist", type=Path, default=NETLIST)
    parser.add_argument("--folder", type=Path, default=FOLDER)
    arguments = parser.parse_args()

    try:
        lag, window = bench_times(BENCH)
        limit = tracking_limit(LIMITS)
        if not arguments.netlist.is_file():
            raise StudyError(f"no netlist {arguments.netlist}")
        corner = corners.select(LIMITS, arguments.corner)
        header = corners.header(corner, blocks.kit_path("sky130"))
        run = provenance(arguments.netlist)
        folder = arguments.folder / corner.name

        points, end = staircase()
        levels = static_curve(simulate(deck(f"AVC staircase at {corner.name}", header, arguments.netlist,
                                            STAIRCASE_RELEASE, points, end), folder / "staircase"))
        schedule = Schedule()
        ramp = deck(f"peak ramp at {corner.name}", header, arguments.netlist, schedule.release,
                    envelope(levels, schedule=schedule), schedule.end)
        found = figures(simulate(ramp, folder / "ramp"), schedule, lag, window)
    except (StudyError, corners.CornerError, blocks.BlockError, ngspice.SpiceError) as error:
        sys.exit(f"peak_ramp: {error}")

    command = shlex.join(["python", str(STUDY), *sys.argv[1:]])
    print(f"Peak ramp at {corner.name} on {arguments.netlist} ({command} {run})")
    for line in report(found, limit, window):
        print(f"  {line}")


if __name__ == "__main__":
    main()
