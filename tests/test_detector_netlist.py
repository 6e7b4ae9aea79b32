import shutil
from pathlib import Path

import pytest
from test_cli import fails_cleanly, project  # noqa: F401

from quill_sizer import block, sized_netlist

ROOT = Path(__file__).resolve().parents[1]
DETECTOR = block.layer_module("detector", ROOT)
Design = DETECTOR.Design
NETLIST = ROOT / "netlists" / "detector.spice"
CASES = ROOT / "tests" / "cases" / "detector_netlist"

# Every length, side and count differs from every other, so that two swapped fields show
DISTINCT = Design(unit_length=1.1, reference_ratio=7, reference_length=123.4, mirror_length=8.5,
                  mirror_fingers=6, output_fingers=3, leak_length=19.5, sense_fingers=9, sense_length=0.9, kick_length=1.3,
                  m1_length=2.2, m1_fingers=5, replica_fingers=2, bias_cap_side=16.1, bias_resistor_length=371.5,
                  couple_side=24.7, couple_count=4, load_length=58.3, drain_cap_side=22.9, drain_cap_count=8,
                  filter_length=401.2, filter_cap_side=18.2, pair_length=3.7, pair_fingers=10, source_fingers=11,
                  diode_fingers=16, cascode_length=1.7, fold_length=14.5, fold_fingers=12, drive_length=3.3,
                  clamp_length=0.8, upper_length=2.7, lower_length=12.5, limit_fingers=13, follower_length=4.7,
                  follower_fingers=14, follower_mirror_length=7.7, follower_tail_length=15.5, zero_length=411.3,
                  hold_side=21.7, hold_count=15, comparator_length=13.5, reset_length=2.9, quiet_length=317.7)
SINGLE = DISTINCT.but(reference_ratio=1, mirror_fingers=1, output_fingers=1, sense_fingers=1, m1_fingers=1,
                      replica_fingers=1, couple_count=1, drain_cap_count=1, pair_fingers=1, source_fingers=1,
                      diode_fingers=1, fold_fingers=1, limit_fingers=1, follower_fingers=1, hold_count=1)


def written(tmp_path, design):
    path = tmp_path / "detector.spice"
    path.write_text(DETECTOR.text(design, "blocks/detector.toml"))
    return path


# ROUND TRIP
def test_detector_netlist_reads_back_as_the_same_design(tmp_path):
    design = DETECTOR.read(NETLIST)
    assert DETECTOR.read(written(tmp_path, design)) == design


def test_detector_netlist_is_as_the_tool_writes_it():
    assert DETECTOR.text(DETECTOR.read(NETLIST), "blocks/detector.toml") == NETLIST.read_text()


@pytest.mark.parametrize("design", [DISTINCT, SINGLE], ids=["distinct", "single"])
def test_written_design_reads_back_unchanged(tmp_path, design):
    assert DETECTOR.read(written(tmp_path, design)) == design


# BAD NETLISTS
BAD = {
    "no_m1": "avc has no xm1",
    "m1_half_width": "avc xm1 has w=0.5",
    "replica_longer": "avc xreplica differs in length from xm1",
    "filter_output_longer": "the two filter sections differ",
    "filter_input_longer": "the two filter sections differ",
    "non_square_mim": "avc xcouple is not square",
    "garbled_line": "garbled parameter 'l=' on xload",
    "extra_device": ":32: avc xextra is not a device that the tool predicts",
    "unknown_parameter": ":31: avc xm1 sets foo, which the tool does not write",
    "m1_gate_and_drain_swapped": ":31: avc xm1 connects gate drain vss vss, where the tool writes drain gate",
    "extra_subcircuit": ":42: subcircuit spare is not one that the tool writes",
    "top_without_avc_out": "subcircuit detector has ports vdd vss in rst out hold peak, where the tool writes vdd vss "
                           "in rst avc_out hold peak",
    "pair_fingers_differ": "peak_detector xinb and xina differ in fingers",
    "no_hold_capacitor": "peak_detector has no xcs",
    "no_clamp": "peak_detector has no xclamp",
    "clamp_reversed": ":66: peak_detector xclamp connects vopa vopa out1 vss, where the tool writes out1 out1 vopa vss",
}


@pytest.mark.parametrize("case, words", BAD.items(), ids=BAD)
def test_bad_netlist_is_refused(case, words):
    path = CASES / f"{case}.spice"
    with pytest.raises(sized_netlist.DesignError) as error:
        DETECTOR.read(path)
    assert words in str(error.value)
    assert path.name in str(error.value)


def test_netlist_with_m1_on_another_model_is_refused():
    with pytest.raises(sized_netlist.DesignError, match="xm1"):
        DETECTOR.read(CASES / "m1_pfet.spice")


def test_absent_netlist_is_refused(tmp_path):
    with pytest.raises(sized_netlist.DesignError, match="absent.spice"):
        DETECTOR.read(tmp_path / "absent.spice")


# COMMAND LINE
def test_check_of_a_bad_netlist_fails_before_simulating(project, capsys):
    shutil.copy(CASES / "non_square_mim.spice", project / "netlists" / "detector.spice")
    fails_cleanly(project, capsys, ["check", "detector"], ["detector.spice", "xcouple is not square"])


@pytest.mark.parametrize("case", ["extra_device", "unknown_parameter"])
def test_check_of_a_netlist_the_tool_does_not_write_fails_before_simulating(project, capsys, case):
    shutil.copy(CASES / f"{case}.spice", project / "netlists" / "detector.spice")
    fails_cleanly(project, capsys, ["check", "detector"], ["detector.spice:3", "the tool"])
