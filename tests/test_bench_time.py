import importlib.util
import os
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CORE = min(os.sched_getaffinity(0))

DIVIDER = """* Divider
v1 a 0 1
r1 a b 1k
r2 b 0 1k
.control
op
let half = v(b)
echo "half = $&half"
.endc
.end
"""


def study():
    spec = importlib.util.spec_from_file_location("bench_time", ROOT / "studies" / "bench_time.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def deck(tmp_path, text):
    path = tmp_path / "run.sp"
    path.write_text(text)
    return path


def run(monkeypatch, *arguments):
    monkeypatch.setattr(sys, "argv", ["bench_time.py", *map(str, arguments)])
    with pytest.raises(SystemExit) as stopped:
        study().main()
    return str(stopped.value.code)


# ONE RUN
def test_a_deck_is_timed_and_its_figures_read(tmp_path):
    wall, cpu, found = study().timed(deck(tmp_path, DIVIDER), CORE)
    assert [(name, float(value)) for name, value in found] == [("half", pytest.approx(0.5))]
    assert wall > 0 and 0 < cpu <= wall + 0.05


def test_the_times_are_printed_for_each_run(tmp_path, capsys, monkeypatch):
    path = deck(tmp_path, DIVIDER)
    monkeypatch.setattr(sys, "argv", ["bench_time.py", str(path), "--runs", "2", "--core", str(CORE)])
    study().main()
    lines = capsys.readouterr().out.splitlines()
    assert lines[0] == str(path)
    assert len(lines[1].split()) == 4 and len(lines[2].split()) == 4


# BAD RUNS
def test_a_deck_that_prints_no_figure_fails(tmp_path, monkeypatch):
    path = deck(tmp_path, DIVIDER.replace('echo "half = $&half"', ""))
    assert run(monkeypatch, path, "--runs", 1, "--core", CORE).endswith("printed no figures")


def test_a_deck_that_ngspice_refuses_fails(tmp_path, monkeypatch):
    path = deck(tmp_path, DIVIDER.replace("v1 a 0 1", f".include {tmp_path / 'absent.sp'}\nv1 a 0 1"))
    assert "ngspice exited" in run(monkeypatch, path, "--runs", 1, "--core", CORE)


def test_a_missing_deck_fails(tmp_path, monkeypatch):
    assert run(monkeypatch, tmp_path / "absent.sp", "--runs", 1).startswith("bench_time: no deck")


def test_no_runs_fail(tmp_path, monkeypatch):
    assert "at least 1" in run(monkeypatch, deck(tmp_path, DIVIDER), "--runs", 0)
