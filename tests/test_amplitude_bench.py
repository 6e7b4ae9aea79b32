import re
from pathlib import Path

import numpy as np
import pytest

from quill_sizer import block, corners, netlist, ngspice

ROOT = Path(__file__).resolve().parents[1]
BENCH = ROOT / "benches" / "amplitude.sp"

# The bench's fine step and the spacing of its breakpoints before the fine part (s)
STEP = 19.1e-9
BOUND = 250e-9
FIGURES = ("cg_mv_per_db", "avc_min_v", "flatness_mv", "flatness_200m_mv", "ripple_mv", "idd_ua")


def parameters(bench=BENCH):
    found = {}
    for line in bench.read_text().splitlines():
        if line.startswith(".param "):
            found.update((name, netlist.value(text)) for name, text in re.findall(r"(\w+)=(\S+)", line))
    return found


# The bench runs on the schematic at tt_room, about 3 s, and writes its time points. The
# stepping of its two parts rests on ngspice reading nostepsizelimit again when the run resumes,
# which its manual does not promise, so a later ngspice is held to it here.
@pytest.fixture(scope="module")
def bench(tmp_path_factory):
    detector = block.load("detector", ROOT)
    corner = corners.read(detector.limits)["tt_room"]
    lines = BENCH.read_text().splitlines()
    end = max(index for index, line in enumerate(lines) if line.strip() == ".endc")
    lines[end:end] = ["write amplitude.raw v(avc_out)"]
    deck = "\n".join(["* Amplitude bench at tt_room on the schematic", corners.header(corner, detector.pdk),
                      f".include {detector.netlist.resolve()}", *lines[1:]]) + "\n"
    folder = tmp_path_factory.mktemp("amplitude")
    log = ngspice.run(deck, folder, "amplitude.sp", outputs=["amplitude.raw"])
    (plot,) = ngspice.read_raw(folder / "amplitude.raw")
    return np.real(plot.vectors["time"]), log


def steps_between(time, start, end):
    """The steps that lie wholly between two times."""
    inside = (time[:-1] >= start) & (time[1:] <= end)
    return np.diff(time)[inside]


def test_the_fine_part_steps_at_the_tran_step(bench):
    time, _ = bench
    found = parameters()
    steps = steps_between(time, found["fine"], found["t7"])
    assert len(steps) >= (found["t7"] - found["fine"]) / STEP
    assert steps.max() <= STEP * (1 + 1e-6)


def test_the_tones_before_the_fine_part_are_bound_by_the_breakpoints(bench):
    time, _ = bench
    found = parameters()
    steps = steps_between(time, found["t1"] - found["window"], found["fine"])
    assert steps.max() <= BOUND * (1 + 1e-6)
    assert np.median(steps) > 2 * STEP


def test_the_power_up_takes_few_points(bench):
    time, _ = bench
    found = parameters()
    assert len(steps_between(time, 0.0, found["t1"] - found["window"])) < 0.1 * len(time)


def test_the_bench_prints_each_figure(bench):
    _, log = bench
    printed = re.findall(r"^(\w+) = (\S+)\s*$", log, re.MULTILINE)
    names = [name for name, _ in printed]
    assert sorted(set(names)) == sorted(FIGURES)
    assert names.count("idd_ua") == 2 and all(names.count(name) == 1 for name in FIGURES if name != "idd_ua")
    assert all(np.isfinite(float(value)) for _, value in printed)
