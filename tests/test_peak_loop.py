import importlib.util
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "peak_loop"
NETLIST = ROOT / "netlists" / "detector.spice"


def study():
    spec = importlib.util.spec_from_file_location("peak_loop", ROOT / "studies" / "peak_loop.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


LOOP = study()


def log(name="sized_tt_room"):
    return (CASES / f"{name}.txt").read_text()


def edited(line, old, new):
    assert old in line
    return line.replace(old, new)


def without(text, name):
    kept = [line for line in text.splitlines() if line.split()[:1] != [name]]
    assert len(kept) == len(text.splitlines()) - 1
    return "\n".join(kept) + "\n"


def run(monkeypatch, *arguments):
    monkeypatch.setattr(sys, "argv", ["peak_loop.py", *map(str, arguments)])
    with pytest.raises(SystemExit) as stopped:
        LOOP.main()
    return str(stopped.value.code)


# MEASURES
def test_the_stored_run_is_read():
    found = LOOP.figures(log())
    assert found["tracking"] == pytest.approx(1056.759 - 1059.864)
    assert found["overshoot"] == pytest.approx(2.852425)
    assert found["rises"] == 1 and found["caught"]


def test_a_run_that_charged_in_two_bursts_is_counted():
    found = LOOP.figures(log("no_miller_ss_cold"))
    assert found["rises"] == 2
    assert found["tracking"] == pytest.approx(1061.086 - 1059.854)


def test_a_hold_that_never_reached_avc_out_is_marked():
    found = LOOP.figures(log("sized_ss_cold"))
    assert found["overshoot"] == pytest.approx(-6.314763)
    assert not found["caught"]


def test_a_maximum_just_past_the_release_counts_as_caught():
    text = log("sized_ss_cold").replace("at=  6.000500e-05", "at=  6.110000e-05")
    assert LOOP.figures(text)["caught"]


@pytest.mark.parametrize("name", ["hold_top", "avc_top", "overshoot", "rises", "stop"])
def test_a_missing_measure_fails(name):
    text = "\n".join(line for line in log().splitlines() if not line.startswith(name))
    with pytest.raises(LOOP.StudyError, match=f"no measure {name}"):
        LOOP.figures(text)


def test_an_empty_log_fails():
    with pytest.raises(LOOP.StudyError, match="no measure hold_top, avc_top, overshoot, rises, stop"):
        LOOP.figures("")


@pytest.mark.parametrize("old, new, message", [
    ("1.056759e+00", "1.05o759e+00", "hold_top is not a number"),
    ("1.059864e+00", "nan", "avc_top is nan"),
    ("at=  1.455250e-04", "at=  1.4552x0e-04", "overshoot's time is not a number"),
    ("at=  1.455250e-04", "", "overshoot has no time"),
    ("rises = 1", "rises = 1.5", "rises is not a count"),
    ("rises = 1", "rises = -1", "rises is not a count"),
    ("stop = 0.0007", "stop = 0.00069", "stopped at"),
])
def test_a_garbled_measure_fails(old, new, message):
    with pytest.raises(LOOP.StudyError, match=message):
        LOOP.figures(edited(log(), old, new))


@pytest.mark.parametrize("old, new", [
    # ngspice's answer to a window past the run's end
    ("at=  4.376250e-04", "at=  0.000000e+00"),
    ("at=  4.304250e-04", "at=  5.000100e-04"),
    ("at=  1.455250e-04", "at=  5.990000e-05"),
    ("at=  1.455250e-04", "at=  2.401000e-04"),
])
def test_a_maximum_outside_its_window_fails(old, new):
    with pytest.raises(LOOP.StudyError, match="outside its window"):
        LOOP.figures(edited(log(), old, new))


def test_a_measure_printed_twice_fails():
    with pytest.raises(LOOP.StudyError, match="rises printed twice"):
        LOOP.figures(log() + "rises = 1\n")


# VARIANTS
def peak_lines():
    return LOOP.subcircuit(NETLIST.read_text(), "peak_detector")


def variant(name):
    lines = LOOP.cells(NETLIST.read_text(), name)
    bias = LOOP.subcircuit(NETLIST.read_text(), "bias")
    assert lines[:len(bias)] == bias and lines[len(bias)] == ""
    return lines[len(bias) + 1:]


def index(lines, name):
    return [line.split()[:1] for line in lines].index([name])


def test_the_sized_variant_is_the_netlist():
    assert variant("sized") == peak_lines()


def test_no_miller_removes_only_the_miller_capacitor():
    original = peak_lines()
    at = index(original, "xmiller")
    assert variant("no-miller") == original[:at] + original[at + 1:]


def test_miller_10um_changes_only_its_sides():
    original = peak_lines()
    at = index(original, "xmiller")
    changed = variant("miller-10um")
    assert changed[:at] + changed[at + 1:] == original[:at] + original[at + 1:]
    assert changed[at] == "xmiller vopa out1 sky130_fd_pr__cap_mim_m3_1 w=10 l=10"


def test_rz_half_changes_only_its_length():
    original = peak_lines()
    at = index(original, "xzero")
    changed = variant("rz-half")
    assert changed[:at] + changed[at + 1:] == original[:at] + original[at + 1:]
    assert LOOP.parameter(changed[at], "l") == pytest.approx(LOOP.parameter(original[at], "l") / 2)
    assert changed[at].split()[:5] == original[at].split()[:5]
    assert LOOP.parameter(changed[at], "w") == LOOP.parameter(original[at], "w")


def test_rz_shorted_removes_rz_and_joins_charge_to_hold():
    original = peak_lines()
    at = index(original, "xzero")
    kept = original[:at] + original[at + 1:]
    changed = variant("rz-shorted")
    assert len(changed) == len(kept)
    differing = [(old, new) for old, new in zip(kept, changed) if old != new]
    assert sorted(old.split()[0] for old, _ in differing) == ["xch2", "xinb"]
    for old, new in differing:
        assert new.split() == ["hold" if token == "charge" else token for token in old.split()]
    assert not any("charge" in line.split() for line in changed)


@pytest.mark.parametrize("name", ["xmiller", "xzero"])
@pytest.mark.parametrize("chosen", ["sized", "no-miller", "miller-10um", "rz-half", "rz-shorted"])
def test_a_netlist_without_the_varied_devices_is_refused(name, chosen):
    with pytest.raises(LOOP.StudyError, match=f"0 instances {name}"):
        LOOP.cells(without(NETLIST.read_text(), name), chosen)


def test_a_netlist_with_two_zero_resistors_is_refused():
    text = NETLIST.read_text()
    line = next(line for line in text.splitlines() if line.startswith("xzero "))
    with pytest.raises(LOOP.StudyError, match="2 instances xzero"):
        LOOP.cells(text.replace(line, line + "\n" + line), "rz-half")


def test_a_zero_resistor_on_other_nodes_is_refused():
    text = NETLIST.read_text().replace("xzero charge hold", "xzero hold charge")
    with pytest.raises(LOOP.StudyError, match="does not join charge to hold"):
        LOOP.cells(text, "rz-shorted")


def test_a_continued_line_is_refused():
    text = NETLIST.read_text()
    line = next(line for line in text.splitlines() if line.startswith("xzero "))
    text = text.replace(line, line.replace(" l=", "\n+ l="))
    with pytest.raises(LOOP.StudyError, match="continued line"):
        LOOP.cells(text, "rz-half")


def test_a_netlist_without_the_bias_is_refused():
    text = NETLIST.read_text().replace(".subckt bias ", ".subckt reference ")
    with pytest.raises(LOOP.StudyError, match="0 subcircuits bias"):
        LOOP.cells(text, "sized")


# RUNS
def test_a_deck_is_written_with_the_corner_header(tmp_path):
    tables = tmp_path / "tables"
    (tables / "tt_room").mkdir(parents=True)
    (tables / "tt_room" / "header.sp").write_text("* tt_room\n")
    folder = tmp_path / "run"
    LOOP.write(folder, NETLIST.read_text(), "no-miller", "tt_room", tables)
    assert (folder / "header.sp").read_text() == "* tt_room\n"
    assert "xmiller" not in (folder / "cells.spice").read_text()
    deck = (folder / "tb.sp").read_text()
    assert "set num_threads=1" in deck and "xpeak vdd 0 avc_out rst nbias hold peak peak_detector" in deck


def test_a_missing_corner_header_fails(tmp_path):
    with pytest.raises(LOOP.StudyError, match="no corner header"):
        LOOP.write(tmp_path / "run", NETLIST.read_text(), "sized", "tt_room", tmp_path)


def test_a_refused_netlist_runs_nothing(tmp_path, monkeypatch):
    netlist = tmp_path / "detector.spice"
    netlist.write_text(without(NETLIST.read_text(), "xmiller"))

    def refused(*arguments, **options):
        raise AssertionError("ngspice was started")

    monkeypatch.setattr(subprocess, "run", refused)
    message = run(monkeypatch, "--netlist", netlist, "--folder", tmp_path / "runs", "--tables", tmp_path)
    assert message == "peak_loop: peak_detector has 0 instances xmiller"
    assert not (tmp_path / "runs").exists()


def test_a_missing_netlist_fails(tmp_path, monkeypatch):
    assert run(monkeypatch, "--netlist", tmp_path / "absent.spice").startswith("peak_loop: no netlist")


def test_no_jobs_fail(monkeypatch):
    assert "at least 1" in run(monkeypatch, "--jobs", 0)
