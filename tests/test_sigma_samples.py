import importlib.util
import math
import statistics
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "sigma_samples"
FIXTURE = ROOT / "tests" / "fixtures" / "signoff_values.csv"


def study():
    spec = importlib.util.spec_from_file_location("sigma_samples", ROOT / "studies" / "sigma_samples.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def run(monkeypatch, capsys, *arguments):
    monkeypatch.chdir(ROOT)
    monkeypatch.setattr(sys, "argv", ["sigma_samples.py", *map(str, arguments)])
    with pytest.raises(SystemExit) as stopped:
        study().main()
    return str(stopped.value.code), capsys.readouterr()


# CONFIDENCE INTERVAL
# For many samples the chi-square interval of a sigma tends to sigma * (1 +- z / sqrt(2 (n - 1)))
def test_interval_against_the_normal_approximation():
    values = [math.sin(index * 1.7) for index in range(2000)]
    sigma = statistics.stdev(values)
    low, high = study().interval(values)
    spread = 1.6449 / math.sqrt(2 * 1999)
    assert low == pytest.approx(sigma * (1 - spread), rel=2e-3)
    assert high == pytest.approx(sigma * (1 + spread), rel=2e-3)


def test_interval_of_few_samples_is_wider_above_than_below():
    values = [1.0, 2.0, 4.0, 3.5, 2.2]
    sigma = statistics.stdev(values)
    low, high = study().interval(values)
    assert low < sigma < high
    assert high - sigma > sigma - low


# BAD TABLES
@pytest.mark.parametrize("case, words", [
    ("one_sample.csv", "1 samples of conversion_gain_mismatch, and a sigma needs two or more"),
    ("garbled_value.csv", "'19.8x' is not a number"),
    ("no_gain_samples.csv", "0 samples of conversion_gain_mismatch, and a sigma needs two or more"),
    ("absent.csv", "no readable sample table"),
])
def test_a_bad_table_stops_the_study(monkeypatch, capsys, case, words):
    message, printed = run(monkeypatch, capsys, CASES / case)
    assert message.startswith("sigma_samples: ") and words in message
    assert printed.out == ""


@pytest.mark.parametrize("first", [1, 41])
def test_first_outside_the_samples_stops_the_study(monkeypatch, capsys, first):
    message, printed = run(monkeypatch, capsys, FIXTURE, "--first", first)
    assert f"--first {first} must lie between 2 and the 40 samples" in message
    assert printed.out == ""


# GOOD TABLE
def test_the_study_prints_the_sigma_of_each_row(monkeypatch, capsys):
    monkeypatch.chdir(ROOT)
    monkeypatch.setattr(sys, "argv", ["sigma_samples.py", str(FIXTURE), "--jobs", "2"])
    study().main()
    lines = capsys.readouterr().out.splitlines()
    values = {}
    for line in FIXTURE.read_text().splitlines()[1:]:
        row, where, value, *_ = line.split(",")
        if " sample " in where:
            values.setdefault(row, []).append(float(value))
    for figure, row in (("cg_mv_per_db", "conversion_gain_mismatch"), ("avc_min_v", "avc_headroom_mismatch")):
        fields = next(line for line in lines if line.startswith(figure)).split()
        assert int(fields[1]) == 40
        assert float(fields[3]) == pytest.approx(statistics.stdev(values[row]), rel=1e-3)
        assert float(fields[7]) == pytest.approx(float(fields[6]) / float(fields[3]), rel=2e-3)
