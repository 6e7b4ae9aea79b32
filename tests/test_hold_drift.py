import importlib.util
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
STEP = 1e-7


def study():
    spec = importlib.util.spec_from_file_location("hold_drift", ROOT / "studies" / "hold_drift.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


HOLD_DRIFT = study()
SCHEDULE = HOLD_DRIFT.Schedule()


def run(held=1.13, settle=-1e-3, drift=10e-3, below=0.3):
    """A hold that charges to held, moves by settle after the fall and then drifts linearly by drift over the
    4.5 ms hold, with the output below it by below through the hold. The study averages each end over one
    period, so it reads 4.499 ms of the drift."""
    time = np.arange(0, SCHEDULE.end + STEP / 2, STEP)
    start = held + settle
    hold = np.where(time < SCHEDULE.fall, held,
                    np.where(time < SCHEDULE.hold, start, start + drift * (time - SCHEDULE.hold) / HOLD_DRIFT.HOLD))
    avc = np.where(time < SCHEDULE.fall, held + 2e-3, min(start, start + drift) - below)
    return {"time": time, "v(avc_out)": avc, "v(hold)": hold}


# FIGURES
def test_the_figures_of_a_hold_that_drifts_down():
    found = HOLD_DRIFT.figures("fs_hot top", run(drift=-12e-3))
    assert found["held"] == pytest.approx(1.13)
    assert found["after_fall"] == pytest.approx(-1, abs=0.01)
    assert found["drift"] == pytest.approx(-12, abs=0.01)
    assert found["drift_200u"] == pytest.approx(-12 * 200e-6 / HOLD_DRIFT.HOLD, abs=0.01)


@pytest.mark.parametrize("drift, verdict", [(45.1e-3, "missed"), (-45.1e-3, "missed"), (44.9e-3, "met"),
                                            (-44.9e-3, "met")])
def test_a_drift_either_side_of_the_budget(drift, verdict):
    case = HOLD_DRIFT.Case("fs_hot", "top", Path("unused"))
    lines = HOLD_DRIFT.table([(case, HOLD_DRIFT.figures("fs_hot top", run(drift=drift)))])
    assert lines[1].endswith(f"45  {verdict}")


@pytest.mark.parametrize("order", [1, -1])
def test_the_largest_drift_is_taken_in_either_order(order):
    results = [(HOLD_DRIFT.Case("fs_hot", "top", Path("unused")), {"held": 1.13, "after_fall": 0.0,
                                                                    "drift_200u": 0.1, "drift": 10.0}),
               (HOLD_DRIFT.Case("sf_hot", "low", Path("unused")), {"held": 0.7, "after_fall": 0.0,
                                                                   "drift_200u": -0.2, "drift": -20.0})]
    lines = HOLD_DRIFT.table(results[::order])
    assert lines[-1] == "largest drift -20.00 mV over 4.5 ms, at sf_hot, low level"


# AN OUTPUT THAT DOES NOT STAY BELOW
@pytest.mark.parametrize("below, stops", [(49.9e-3, True), (50.1e-3, False)])
def test_an_output_near_the_held_level_stops_the_study(below, stops):
    if stops:
        with pytest.raises(HOLD_DRIFT.StudyError, match="within 50 mV of the held level"):
            HOLD_DRIFT.figures("sf_hot low", run(below=below))
    else:
        assert HOLD_DRIFT.figures("sf_hot low", run(below=below))["drift"] == pytest.approx(10, abs=0.01)


# BAD RUNS
def test_a_missing_vector_stops_the_study():
    vectors = run()
    del vectors["v(hold)"]
    with pytest.raises(HOLD_DRIFT.StudyError, match=r"sf_hot top: the run wrote no v\(hold\)"):
        HOLD_DRIFT.figures("sf_hot top", vectors)


def test_a_value_that_is_not_a_number_stops_the_study():
    vectors = run()
    vectors["v(hold)"][-5] = np.inf
    with pytest.raises(HOLD_DRIFT.StudyError, match="not a number"):
        HOLD_DRIFT.figures("sf_hot top", vectors)


def test_a_run_that_ends_early_stops_the_study():
    vectors = {name: values[:-100] for name, values in run().items()}
    with pytest.raises(HOLD_DRIFT.StudyError, match="before 4.73 ms"):
        HOLD_DRIFT.figures("sf_hot top", vectors)


# DECK
def test_the_deck_charges_at_one_amplitude_and_holds_at_the_other():
    case = HOLD_DRIFT.Case("sf_hot", "low", Path("unused"))
    text = HOLD_DRIFT.deck(case, "* header\n", ROOT / "netlists" / "detector.spice")
    assert "venv amplitude 0 pwl(0 0.22 0.0002 0.22 0.00021 0.3)" in text
    assert "tran 50n 0.00473 0 150n uic" in text
    assert "xdut vdd 0 in rst avc_out hold peak detector" in text


# WHOLE STUDY WITH A STUBBED RUNNER
def test_the_study_prints_a_row_for_each_corner_and_level(monkeypatch, capsys):
    module = study()
    drifts = {("fs_hot", "top"): 3e-3, ("fs_hot", "low"): 30e-3, ("sf_hot", "top"): -5e-3, ("sf_hot", "low"): -2e-3}
    monkeypatch.chdir(ROOT)
    monkeypatch.setattr(module, "simulate", lambda job: (job[0], run(drift=drifts[(job[0].corner, job[0].level)])))
    monkeypatch.setattr(module.corners, "header", lambda corner, pdk: "* header\n")
    monkeypatch.setattr(module.blocks, "kit_path", lambda kit: Path("/nokit"))
    monkeypatch.setattr(sys, "argv", ["hold_drift.py", "--workers", "1"])
    module.main()
    lines = capsys.readouterr().out.splitlines()
    assert lines[0].startswith("Hold drift over 4.5 ms on netlists/detector.spice (python studies/hold_drift.py")
    assert [line.split()[:2] for line in lines[2:6]] == [["fs_hot", "top"], ["fs_hot", "low"], ["sf_hot", "top"],
                                                         ["sf_hot", "low"]]
    assert lines[-1] == "  largest drift +29.99 mV over 4.5 ms, at fs_hot, low level"


@pytest.mark.parametrize("workers", [0, 5])
def test_a_worker_count_outside_its_range_stops_the_study(monkeypatch, capsys, workers):
    module = study()
    monkeypatch.chdir(ROOT)
    monkeypatch.setattr(sys, "argv", ["hold_drift.py", "--workers", str(workers)])
    with pytest.raises(SystemExit) as stopped:
        module.main()
    assert str(stopped.value.code) == f"hold_drift: --workers {workers}: the study runs 1 to 4 ngspice runs at once"
    assert capsys.readouterr().out == ""


def test_a_missing_netlist_stops_the_study(monkeypatch, tmp_path):
    module = study()
    monkeypatch.chdir(ROOT)
    monkeypatch.setattr(sys, "argv", ["hold_drift.py", "--netlist", str(tmp_path / "absent.spice")])
    with pytest.raises(SystemExit) as stopped:
        module.main()
    assert str(stopped.value.code).startswith("hold_drift: no netlist")
