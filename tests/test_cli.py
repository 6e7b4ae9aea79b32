import re
import shutil
from pathlib import Path

import pytest

from quill_sizer import cli

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "blocks"


@pytest.fixture
def project(tmp_path, monkeypatch):
    for folder in ("blocks", "netlists", "signoff"):
        shutil.copytree(ROOT / folder, tmp_path / folder)
    for case in CASES.glob("*.toml"):
        shutil.copy(case, tmp_path / "blocks" / case.name)
    monkeypatch.chdir(tmp_path)
    return tmp_path


def files(root):
    return sorted(str(path.relative_to(root)) for path in root.rglob("*"))


def fails_cleanly(project, capsys, argv, words):
    before = files(project)
    assert cli.main(argv) == 1
    error = capsys.readouterr().err
    assert error.count("\n") == 1 and error.startswith("quill-sizer: ")
    for word in words:
        assert word in error
    assert files(project) == before


# BAD BLOCK FILES
def test_missing_block_file(project, capsys):
    fails_cleanly(project, capsys, ["layout", "absent"], ["no block file", "absent.toml"])


def test_garbled_block_file(project, capsys):
    fails_cleanly(project, capsys, ["layout", "garbled"], ["garbled.toml", "line 2"])


def test_unknown_kit(project, capsys):
    fails_cleanly(project, capsys, ["layout", "nokit"], ["kit 'nokit' is not known"])


def test_missing_key(project, capsys):
    fails_cleanly(project, capsys, ["layout", "missing_netlist_key"], ["missing key 'netlist'"])


def test_unknown_key(project, capsys):
    fails_cleanly(project, capsys, ["layout", "unknown_key"], ["unknown key 'corner'"])


def test_absent_netlist(project, capsys):
    fails_cleanly(project, capsys, ["layout", "absent_netlist"], ["netlists/absent.spice"])


def test_kit_not_installed(project, capsys, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(project / "nowhere"))
    fails_cleanly(project, capsys, ["layout", "detector"], ["kit 'sky130' is not installed"])


def test_limits_of_another_kit(project, capsys):
    limits = project / "signoff" / "detector.limits.toml"
    limits.write_text(limits.read_text().replace('kit = "sky130"', 'kit = "nokit"'))
    fails_cleanly(project, capsys, ["layout", "detector"], ["limits file's kit 'nokit'"])


def test_top_without_layout_generator(project, capsys):
    fails_cleanly(project, capsys, ["layout", "no_generator"], ["no layout generator", "'amplifier'"])


def test_garbled_netlist_leaves_no_layout(project, capsys):
    netlist = project / "netlists" / "detector.spice"
    line = next(line for line in netlist.read_text().splitlines() if line.startswith("xm1 "))
    netlist.write_text(netlist.read_text().replace(line, re.sub(r" l=(\S+)", r" l=\1q", line)))
    fails_cleanly(project, capsys, ["layout", "detector"], ["detector.spice"])


# GOOD BLOCK FILE
def test_layout_of_detector(project, capsys):
    assert cli.main(["layout", "detector"]) == 0
    assert [path.name for path in (project / "build" / "gds").iterdir()] == ["detector.gds"]
    assert (project / "build" / "gds" / "detector.gds").stat().st_size > 0


def test_derive_reports_the_difference(capsys):
    assert cli.main(["derive"]) == 0
    assert "2 times the derived one" in capsys.readouterr().out


# BLOCKS THE TOOL DOES NOT SIZE
@pytest.mark.parametrize("command", ["size", "check"])
def test_top_that_the_tool_does_not_size(project, capsys, command):
    fails_cleanly(project, capsys, [command, "myamp"], ["blocks/myamp.toml", "top 'myamp'", "sizes detector"])


# OPTIONS
@pytest.mark.parametrize("jobs", ["0", "-1"])
@pytest.mark.parametrize("command", ["tables", "size", "check"])
def test_jobs_below_one(project, capsys, command, jobs):
    fails_cleanly(project, capsys, [command, "detector", "--jobs", jobs], [f"--jobs {jobs}", "at least 1"])


@pytest.mark.parametrize("command", ["tables", "size", "check"])
def test_folder_that_is_a_file(project, capsys, command):
    (project / "taken").write_text("")
    fails_cleanly(project, capsys, [command, "detector", "--folder", "taken"], ["--folder taken", "is a file"])


def test_folder_below_a_file(project, capsys):
    (project / "taken").write_text("")
    fails_cleanly(project, capsys, ["size", "detector", "--folder", "taken/sizing"], ["taken is a file"])


def test_samples_that_name_a_folder(project, capsys):
    (project / "samples").mkdir()
    fails_cleanly(project, capsys, ["check", "detector", "--samples", "samples"],
                  ["no readable sample table samples"])


@pytest.mark.parametrize("output", ["build/gds/detector.txt", "build/gds/detector", "build"])
def test_layout_output_that_is_not_a_gds_file(project, capsys, output):
    (project / "build").mkdir()
    fails_cleanly(project, capsys, ["layout", "detector", "--output", output], [f"--output {output}", ".gds"])


def test_layout_output_below_a_file(project, capsys):
    (project / "taken").write_text("")
    fails_cleanly(project, capsys, ["layout", "detector", "--output", "taken/detector.gds"], ["taken is a file"])


# WRITTEN FILES
def test_written_files_are_named(tmp_path, capsys):
    outputs = {tmp_path / "sizing" / "detector.spice": "netlist\n", tmp_path / "sizing" / "records.txt": "records\n"}
    cli.write_outputs(outputs, "size")
    assert capsys.readouterr().out.splitlines() == [f"size: wrote {path}" for path in outputs]
    assert [path.read_text() for path in outputs] == ["netlist\n", "records\n"]
