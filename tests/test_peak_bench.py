import re
from pathlib import Path

import pytest
from test_amplitude_bench import parameters as bench_parameters

from quill_sizer import ngspice

ROOT = Path(__file__).resolve().parents[1]
BENCH = ROOT / "benches" / "peak.sp"
TOP = 1.137
SETTLED = 1.09


def parameters():
    return bench_parameters(BENCH)


def pwl(points):
    return "pwl(" + " ".join(f"{time:.12g} {value:.9g}" for time, value in points) + ")"


def standin(top_delay=5e-6, gap=2e-3, droop=1e-3, rise=30e-6, lag=10e-6, glitch=False, bump=None,
            reset_gap=0.0, excursion=None, fall=0.0):
    """A detector of ideal sources: an output that settles at SETTLED after reset and peaks at TOP
    top_delay after ttop, a hold that settles reset_gap above SETTLED, ends gap below TOP and moves by
    droop over the 200 us from tfall, and a peak output high from rise after tslow to lag after the top. A
    glitch sets the peak output high in the hold, a bump (height) adds a maximum at tmid, an excursion
    (height) lifts the settled hold for 18 us ending 1 us before the bench's ten periods before tmid, and
    a fall (height) drops the hold between 5 us and 10 us after tfall."""
    found = parameters()
    top = found["ttop"] + top_delay
    avc = [(0, 0), (found["trel"], 0), (found["trel"] + 1e-6, SETTLED), (found["tmid"], SETTLED),
           (found["tslow"], 1.12), (top, TOP), (found["tfall"], TOP - 4.5e-3), (found["tlow"], 0.75)]
    if bump is not None:
        avc[3:4] = [(found["tmid"] - 1e-6, 1.1), (found["tmid"], TOP + bump), (found["tmid"] + 1e-6, 1.1)]
    held = TOP - gap
    level = SETTLED + reset_gap
    hold = [(0, 0), (found["trel"], 0), (found["trel"] + 20e-6, level), (found["tmid"], level),
            (found["tslow"], 1.115), (top, held), (found["tfall"], held), (found["tfall"] + 200e-6, held + droop)]
    if fall:
        start = found["tfall"] + 5e-6
        hold[-1:-1] = [(start, held + droop * 0.025), (start + 5e-6, held + droop * 0.05 - fall)]
        hold[-1] = (found["tfall"] + 200e-6, held + droop - fall)
    if excursion is not None:
        end = found["tmid"] - 10 / found["frequency"] - 1e-6
        hold[3:3] = [(end - 18e-6, level), (end - 17e-6, level + excursion), (end - 1e-6, level + excursion),
                     (end, level)]
    last = top + lag
    peak = [(0, 0), (found["tslow"] + rise, 0), (found["tslow"] + rise + 1e-9, 1.2), (last, 1.2),
            (last + 1e-9, 0)]
    if glitch:
        middle = found["tfall"] + 100e-6
        peak += [(middle, 0), (middle + 1e-9, 1.2), (middle + 1e-6, 1.2), (middle + 1e-6 + 1e-9, 0)]
    return "\n".join([
        ".subckt detector vdd vss in rst avc_out hold peak",
        f"vavc avc_out vss {pwl(avc)}",
        f"vhold hold vss {pwl(hold)}",
        f"vpeak peak vss {pwl(peak)}",
        ".ends",
    ])


def run(tmp_path, bench=None, **changes):
    lines = (bench or BENCH.read_text()).splitlines()
    deck = "\n".join(["* Peak bench on a stand-in", ".param vdd=1.2", standin(**changes), *lines[1:]]) + "\n"
    log = ngspice.run(deck, tmp_path, "peak.sp")
    return {name: float(value) for name, value in re.findall(r"^(\w+) +=  ?(\S+)", log, re.MULTILINE)}


# FIGURES
def test_a_detector_that_follows_meets_every_figure(tmp_path):
    found = run(tmp_path)
    assert found["avc_high_v"] == pytest.approx(TOP, abs=1e-6)
    assert found["tracking_mv"] == pytest.approx(2, abs=1e-3)
    assert found["droop_mv"] == pytest.approx(1, abs=0.01)
    assert found["peak_follows"] == 1
    assert found["peak_lag_us"] == pytest.approx(10, abs=0.01)


@pytest.mark.parametrize("gap", [3e-3, -3e-3])
def test_tracking_is_a_magnitude_either_side_of_the_top(tmp_path, gap):
    assert run(tmp_path, gap=gap)["tracking_mv"] == pytest.approx(3, abs=1e-3)


@pytest.mark.parametrize("droop", [2e-3, -2e-3])
def test_droop_is_a_magnitude_either_way(tmp_path, droop):
    # The start is the held level, and the end is averaged over the last period of the 200 us ramp
    assert run(tmp_path, droop=droop)["droop_mv"] == pytest.approx(2 * 199.5 / 200, abs=0.002)


def test_a_fall_at_the_start_of_the_hold_is_read(tmp_path):
    assert run(tmp_path, droop=0.0, fall=6e-3)["droop_mv"] == pytest.approx(6, abs=0.002)


@pytest.mark.parametrize("fall", [19.9e-3, 20.1e-3])
def test_a_fall_either_side_of_the_limit(tmp_path, fall):
    assert run(tmp_path, droop=0.0, fall=fall)["droop_mv"] == pytest.approx(fall * 1e3, abs=0.002)


# LEVEL AFTER RESET
@pytest.mark.parametrize("reset_gap", [4e-3, -4e-3])
def test_the_reset_level_is_a_magnitude_either_side_of_the_output(tmp_path, reset_gap):
    found = run(tmp_path, reset_gap=reset_gap)
    assert found["tracking_reset_mv"] == pytest.approx(4, abs=1e-3)
    assert found["tracking_mv"] == pytest.approx(2, abs=1e-3)


@pytest.mark.parametrize("gap, reset_gap", [(2e-3, 3.7e-3), (4.6e-3, -1.3e-3)])
def test_the_two_readings_are_kept_apart(tmp_path, gap, reset_gap):
    found = run(tmp_path, gap=gap, reset_gap=reset_gap)
    assert found["tracking_mv"] == pytest.approx(gap * 1e3, abs=1e-3)
    assert found["tracking_reset_mv"] == pytest.approx(abs(reset_gap) * 1e3, abs=1e-3)


@pytest.mark.parametrize("reset_gap", [14.9e-3, 15.1e-3])
def test_a_reset_gap_either_side_of_the_limit(tmp_path, reset_gap):
    found = run(tmp_path, reset_gap=reset_gap)
    assert found["tracking_reset_mv"] == pytest.approx(reset_gap * 1e3, abs=1e-3)


def test_a_hold_excursion_before_the_settled_window_is_not_read(tmp_path):
    found = run(tmp_path, reset_gap=5e-3, excursion=30e-3)
    assert found["tracking_reset_mv"] == pytest.approx(5, abs=1e-3)


# PEAK OUTPUT
@pytest.mark.parametrize("lag, follows", [(19.9e-6, 1), (20.1e-6, 0), (-0.1e-6, 0)])
def test_the_last_falling_edge_either_side_of_its_window(tmp_path, lag, follows):
    found = run(tmp_path, lag=lag)
    assert found["peak_follows"] == follows
    assert found["peak_lag_us"] == pytest.approx(lag * 1e6, abs=0.01)


def test_a_peak_output_low_while_the_output_rises_steadily_fails(tmp_path):
    found = parameters()
    assert run(tmp_path, rise=found["ttop"] - found["tslow"] + 1e-6)["peak_follows"] == 0


def test_a_peak_output_high_just_before_the_slope_ends_passes(tmp_path):
    found = parameters()
    assert run(tmp_path, rise=found["ttop"] - found["tslow"] - 1e-6)["peak_follows"] == 1


def test_a_peak_output_high_again_in_the_hold_fails(tmp_path):
    assert run(tmp_path, glitch=True)["peak_follows"] == 0


@pytest.mark.parametrize("bump, follows", [(1e-3, 0), (-1e-3, 1)])
def test_the_highest_output_is_taken_wherever_it_lies(tmp_path, bump, follows):
    found = run(tmp_path, bump=bump)
    assert found["avc_high_v"] == pytest.approx(max(TOP, TOP + bump), abs=1e-6)
    assert found["peak_follows"] == follows


# BAD RUNS
def test_a_run_too_short_for_the_hold_fails(tmp_path):
    found = parameters()
    end = f"tend={found['tend'] * 1e6:g}u"
    short = f"tend={found['tend'] * 1e6 - 10:g}u"
    bench = BENCH.read_text().replace(end, short)
    assert short in bench
    with pytest.raises(ngspice.SpiceError, match="exited with 1"):
        run(tmp_path, bench=bench)
    hold_end = found["tfall"] + 200e-6
    assert f"before the hold ends at {hold_end:g} s" in (tmp_path / "peak.log").read_text()
