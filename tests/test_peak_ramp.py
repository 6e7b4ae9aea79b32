import importlib.util
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
STEP = 1e-7


def study():
    spec = importlib.util.spec_from_file_location("peak_ramp", ROOT / "studies" / "peak_ramp.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


PEAK_RAMP = study()
SCHEDULE = PEAK_RAMP.Schedule()
TOP = 1.137


def ramp(slope=PEAK_RAMP.SLOPE, gap=2e-3, held_gap=2e-3, fall=10e-6, lows=(), bumps=()):
    """An output that rises at slope to TOP and falls after the top, a hold that follows it gap below and
    ends held_gap below its highest point, and a peak output high from release to fall after the top
    but for the low spans (start, length). Each bump (time, height) adds a narrow rise to the output."""
    time = np.arange(0, SCHEDULE.end + STEP / 2, STEP)
    bottom = TOP - slope * PEAK_RAMP.RAMP
    avc = np.where(time < SCHEDULE.ramp, bottom, bottom + slope * (time - SCHEDULE.ramp))
    avc = np.minimum(avc, TOP)
    avc = np.where(time > SCHEDULE.top_end, TOP - 0.3 * (time - SCHEDULE.top_end) / 10e-6, avc)
    avc = np.where(time < SCHEDULE.release, 0.0, avc)
    for at, height in bumps:
        avc = avc + height * (np.abs(time - at) < STEP / 2)
    highest = avc[(time >= SCHEDULE.release) & (time <= SCHEDULE.top_end)].max()
    top_time = time[(time >= SCHEDULE.release) & (time <= SCHEDULE.top_end)][
        np.argmax(avc[(time >= SCHEDULE.release) & (time <= SCHEDULE.top_end)])]
    hold = np.maximum(avc - gap, 0.0)
    hold = np.where(time >= SCHEDULE.top, highest - held_gap, hold)
    peak = np.where((time >= SCHEDULE.release) & (time <= top_time + fall), 1.2, 0.0)
    for start, length in lows:
        peak = np.where((time >= start) & (time < start + length), 0.0, peak)
    return {"time": time, "v(avc_out)": avc, "v(hold)": hold, "v(peak)": peak, "v(vdd)": np.full_like(time, 1.2)}


def figures(vectors):
    return PEAK_RAMP.figures(vectors, SCHEDULE, 20e-6, 20e-6)


# A RAMP THAT IS FOLLOWED
def test_a_followed_ramp_meets_every_figure():
    found = figures(ramp())
    assert found["slope"] == pytest.approx(300, rel=1e-6)
    assert found["low_spans"] == 0 and found["high_fraction"] == pytest.approx(1)
    assert found["tracking"] == pytest.approx(2, abs=1e-6)
    assert found["lag"] == pytest.approx(10e-6, abs=2 * STEP) and found["fell"]
    lines = PEAK_RAMP.report(found, 15, 20e-6)
    assert "peak high through the ramp" in lines[1]
    assert lines[2].endswith(": fell at the maximum") and lines[3].endswith(": met")


# LIMITS
@pytest.mark.parametrize("held_gap, verdict", [(15.1e-3, "missed"), (14.9e-3, "met")])
def test_tracking_either_side_of_its_limit(held_gap, verdict):
    found = figures(ramp(held_gap=held_gap))
    assert PEAK_RAMP.report(found, 15, 20e-6)[3].endswith(f"(at most 15): {verdict}")


@pytest.mark.parametrize("fall, fell", [(20.1e-6, False), (19.9e-6, True), (-0.1e-6, False)])
def test_the_last_falling_edge_either_side_of_its_window(fall, fell):
    assert figures(ramp(fall=fall))["fell"] is fell


def test_a_peak_output_never_high_after_the_ramp_began_did_not_fall_at_the_maximum():
    vectors = ramp()
    vectors["v(peak)"] = np.where(vectors["time"] >= SCHEDULE.ramp, 0.0, vectors["v(peak)"])
    found = figures(vectors)
    assert found["lag"] is None and not found["fell"]
    assert "did not fall at the maximum" in PEAK_RAMP.report(found, 15, 20e-6)[2]


@pytest.mark.parametrize("ratio", [1.101, 0.899])
def test_a_slope_just_off_its_tolerance_stops_the_study(ratio):
    with pytest.raises(PEAK_RAMP.StudyError, match="more than 10% off 300"):
        figures(ramp(slope=300 * ratio))


@pytest.mark.parametrize("ratio", [1.099, 0.901])
def test_a_slope_just_inside_its_tolerance_is_taken(ratio):
    assert figures(ramp(slope=300 * ratio))["slope"] == pytest.approx(300 * ratio, rel=1e-6)


# WORST AND GREATEST
@pytest.mark.parametrize("lows", [((400e-6, 3e-6), (700e-6, 5e-6)), ((400e-6, 5e-6), (700e-6, 3e-6))])
def test_the_longest_low_span_is_taken_in_either_order(lows):
    found = figures(ramp(lows=lows))
    assert found["low_spans"] == 2
    assert found["longest_low"] == pytest.approx(5e-6, abs=2 * STEP)
    assert "did not stay high" in PEAK_RAMP.report(found, 15, 20e-6)[1]


@pytest.mark.parametrize("bumps", [((1150e-6, 4e-3), (1160e-6, 6e-3)), ((1150e-6, 6e-3), (1160e-6, 4e-3))])
def test_the_highest_output_is_taken_in_either_order(bumps):
    vectors = ramp(bumps=bumps)
    found = figures(vectors)
    higher = max(bumps, key=lambda bump: bump[1])
    time = vectors["time"]
    assert found["highest"] == pytest.approx(TOP + higher[1])
    assert found["lag"] == pytest.approx(10e-6, abs=2 * STEP)
    assert vectors["v(avc_out)"][np.argmin(np.abs(time - higher[0]))] == pytest.approx(TOP + higher[1])


# BAD RUNS
@pytest.mark.parametrize("name", ["v(peak)", "v(hold)", "time"])
def test_a_missing_vector_stops_the_study(name):
    vectors = ramp()
    del vectors[name]
    with pytest.raises(PEAK_RAMP.StudyError, match=f"wrote no {name.replace('(', '.').replace(')', '.')}"):
        figures(vectors)


def test_a_value_that_is_not_a_number_stops_the_study():
    vectors = ramp()
    vectors["v(avc_out)"][500] = np.nan
    with pytest.raises(PEAK_RAMP.StudyError, match="not a number"):
        figures(vectors)


def test_a_run_that_ends_early_stops_the_study():
    vectors = {name: values[:-1000] for name, values in ramp().items()}
    with pytest.raises(PEAK_RAMP.StudyError, match="ends at"):
        figures(vectors)


def test_a_time_that_does_not_rise_stops_the_study():
    vectors = ramp()
    vectors["time"][100] = vectors["time"][99]
    with pytest.raises(PEAK_RAMP.StudyError, match="does not rise"):
        figures(vectors)


# STATIC CURVE AND ENVELOPE
def staircase(levels):
    time = np.arange(0, 40e-6 + len(levels) * PEAK_RAMP.STEP + 1e-6, STEP)
    index = np.clip(((time - 40e-6 - 1e-9) // PEAK_RAMP.STEP).astype(int), 0, len(levels) - 1)
    avc = np.asarray(levels)[index]
    return {"time": time, "v(avc_out)": avc, "v(hold)": avc, "v(peak)": np.zeros_like(time),
            "v(vdd)": np.full_like(time, 1.2)}


LEVELS = [1.137, 1.131, 1.12, 1.1, 1.06, 1.02, 0.97, 0.91, 0.84, 0.75]


def test_the_static_curve_reads_each_step():
    assert PEAK_RAMP.static_curve(staircase(LEVELS)) == pytest.approx(LEVELS)


def test_a_step_that_does_not_lower_the_output_stops_the_study():
    levels = LEVELS.copy()
    levels[4] = levels[3]
    with pytest.raises(PEAK_RAMP.StudyError, match="does not fall at each step"):
        PEAK_RAMP.static_curve(staircase(levels))


def test_a_staircase_that_ends_early_stops_the_study():
    vectors = {name: values[:-10] for name, values in staircase(LEVELS).items()}
    with pytest.raises(PEAK_RAMP.StudyError, match="staircase run ends at"):
        PEAK_RAMP.static_curve(vectors)


def test_the_envelope_runs_the_output_from_300_mv_below_its_top_up_to_it():
    points = PEAK_RAMP.envelope(np.array(LEVELS))
    times = [time for time, _ in points]
    powers = np.array([power for _, power in points])
    assert all(later > earlier for earlier, later in zip(times, times[1:]))
    ramp_powers = powers[1:1 + PEAK_RAMP.POINTS]
    assert np.all(np.diff(ramp_powers) < 0)
    amplitudes = np.array(PEAK_RAMP.AMPLITUDES)
    reached = np.interp(ramp_powers, amplitudes ** 2, LEVELS)
    assert reached[0] == pytest.approx(LEVELS[0] - 0.3) and reached[-1] == pytest.approx(LEVELS[0])
    assert np.diff(reached) == pytest.approx(np.full(PEAK_RAMP.POINTS - 1, 0.3 / (PEAK_RAMP.POINTS - 1)))


def test_a_ramp_below_the_static_curve_stops_the_study():
    levels = np.array(LEVELS)
    levels[-1] = LEVELS[0] - 0.299
    levels[-2] = LEVELS[0] - 0.2
    with pytest.raises(PEAK_RAMP.StudyError, match="below the output at the largest amplitude"):
        PEAK_RAMP.envelope(levels)


# INPUTS
def test_the_bench_gives_the_lag_and_the_window():
    assert PEAK_RAMP.bench_times(ROOT / "benches" / "peak.sp") == (pytest.approx(20e-6), pytest.approx(20e-6))


@pytest.mark.parametrize("text, words", [
    (".param lag=20u window=20u\n.param window=10u\n", "2 .param lines set window"),
    (".param lag=20u\n", "0 .param lines set window"),
    (".param lag=20u window=20x\n", "'20x' is not a time"),
])
def test_a_bad_bench_stops_the_study(tmp_path, text, words):
    bench = tmp_path / "peak.sp"
    bench.write_text("* bench\n" + text)
    with pytest.raises(PEAK_RAMP.StudyError, match=words.replace(".", r"\.").replace("(", r"\(")):
        PEAK_RAMP.bench_times(bench)


def test_a_missing_bench_stops_the_study(tmp_path):
    with pytest.raises(PEAK_RAMP.StudyError, match="no bench"):
        PEAK_RAMP.bench_times(tmp_path / "absent.sp")


def test_the_tracking_limit_is_the_specifications():
    assert PEAK_RAMP.tracking_limit(ROOT / "signoff" / "detector.limits.toml") == 15


@pytest.mark.parametrize("text, words", [
    ('[[spec]]\nname = "hold_droop"\nmax = 20\n', "0 tracking_error rows"),
    ('[[spec]\nname = "tracking_error"\n', "detector.limits.toml"),
])
def test_a_bad_limits_file_stops_the_study(tmp_path, text, words):
    limits = tmp_path / "detector.limits.toml"
    limits.write_text(text)
    with pytest.raises(PEAK_RAMP.StudyError, match=words):
        PEAK_RAMP.tracking_limit(limits)


# WHOLE STUDY WITH A STUBBED RUNNER
def test_the_study_reports_a_stubbed_run(monkeypatch, capsys):
    module = study()
    runs = []

    def simulate(text, folder):
        runs.append(text)
        return staircase(LEVELS) if len(runs) == 1 else ramp()

    monkeypatch.chdir(ROOT)
    monkeypatch.setattr(module, "simulate", simulate)
    monkeypatch.setattr(module.corners, "header", lambda corner, pdk: "* header\n")
    monkeypatch.setattr(module.blocks, "kit_path", lambda kit: Path("/nokit"))
    monkeypatch.setattr(sys, "argv", ["peak_ramp.py"])
    module.main()
    lines = capsys.readouterr().out.splitlines()
    assert lines[0].startswith("Peak ramp at tt_room on netlists/detector.spice (python studies/peak_ramp.py")
    assert lines[-1].endswith("(at most 15): met")
    assert len(runs) == 2 and "venv power 0 pwl(" in runs[1] and "xdut vdd 0 in rst avc_out hold peak detector" in runs[1]


def test_an_unknown_corner_stops_the_study(monkeypatch, capsys):
    module = study()
    monkeypatch.chdir(ROOT)
    monkeypatch.setattr(sys, "argv", ["peak_ramp.py", "--corner", "nokit_room"])
    with pytest.raises(SystemExit) as stopped:
        module.main()
    assert str(stopped.value.code).startswith("peak_ramp: ") and "no corner nokit_room" in str(stopped.value.code)
    assert capsys.readouterr().out == ""
