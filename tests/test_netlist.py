import re
from pathlib import Path

import pytest

from quill_sizer import netlist

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "netlist"


# READING

def test_continuations_comments_and_case_are_read_as_ngspice_does():
    pair, top, later = netlist.read(CASES / "good.spice")
    assert [pair.name, top.name, later.name] == ["pair", "top", "later"]
    assert pair.ports == ["a", "b", "vss"]
    fet, resistor, capacitor = pair.instances
    assert fet.name == "xm1"
    assert fet.nodes == ["a", "b", "vss", "vss"]
    assert fet.target == "sky130_fd_pr__nfet_01v8_lvt"
    assert fet.params == {"w": 0.5, "l": 1.48}
    assert fet.m == 4 and isinstance(fet.m, int)
    assert resistor.params == {"w": 0.35, "l": 135.6} and resistor.m == 1
    assert capacitor.m == 2
    assert [instance.target for instance in top.instances] == ["pair", "later"]
    assert fet.line == 4 and capacitor.line == 9


def test_the_detector_netlist_is_read_in_order():
    bias, avc, peak, detector = netlist.read(ROOT / "netlists" / "detector.spice")
    assert (bias.name, avc.name, peak.name, detector.name) == ("bias", "avc", "peak_detector", "detector")
    assert detector.ports == ["vdd", "vss", "in", "rst", "avc_out", "hold", "peak"]
    assert len(bias.instances) == 12 and len(avc.instances) == 11 and len(peak.instances) == 37
    assert avc.instance("xcouple").m == 2
    assert avc.instance("xrbias").params["w"] == 0.35
    assert bias.instance("xleak4").nodes == ["start", "vss", "leak3", "vdd"]


@pytest.mark.parametrize("text, expected", [
    ("1.48", 1.48),
    ("22", 22.0),
    (".5", 0.5),
    ("1e-3", 1e-3),
    ("2.5E2", 250.0),
    ("1.5u", 1.5e-6),
    ("10K", 1e4),
    ("1meg", 1e6),
    ("1M", 1e-3),
    ("3f", 3e-15),
    ("2mil", 50.8e-6),
    ("-4n", -4e-9),
])
def test_values_take_ngspice_scale_factors(text, expected):
    assert netlist.value(text) == pytest.approx(expected, rel=1e-12)


@pytest.mark.parametrize("text", ["20q", "20um", "1x", "", "u", "1.2.3", "{w}", "1e"])
def test_unknown_or_garbled_values_raise(text):
    with pytest.raises(ValueError):
        netlist.value(text)


# FAULTS

FAULTS = [
    ("unknown_suffix.spice", 2, "unknown unit suffix 'q'"),
    ("unit_word.spice", 2, "unknown unit suffix 'um'"),
    ("garbled_value.spice", 2, "not a number"),
    ("garbled_line.spice", 2, "garbled"),
    ("undefined_subckt.spice", 5, "undefined subcircuit nosuch"),
    ("port_count.spice", 2, "gives 2 nodes to two, which has 1 ports"),
    ("fractional_m.spice", 2, "m = 2.5 is not a whole number"),
    ("repeated_instance.spice", 3, "instance xc appears twice"),
    ("ideal_element.spice", 2, "unsupported or garbled line starting 'r1'"),
    ("include.spice", 1, "unsupported control line .include"),
    ("no_ends.spice", 1, "has no .ends"),
    ("orphan_continuation.spice", 1, "continuation line with no line to continue"),
    ("expression.spice", 2, "not a number"),
]


@pytest.mark.parametrize("name, line, message", FAULTS)
def test_a_fault_names_the_file_and_line(name, line, message):
    path = CASES / name
    with pytest.raises(ValueError, match=re.escape(f"{path}:{line}: ") + ".*" + re.escape(message)):
        netlist.read(path)


def test_a_missing_file_raises(tmp_path):
    path = tmp_path / "absent.spice"
    with pytest.raises(ValueError, match=re.escape(f"{path}:0: no such netlist")):
        netlist.read(path)


def test_a_directory_in_place_of_a_file_raises(tmp_path):
    with pytest.raises(ValueError, match=re.escape(str(tmp_path))):
        netlist.read(tmp_path)


def test_kit_devices_are_known_by_their_prefix():
    assert netlist.is_kit_device("sky130_fd_pr__pfet_01v8_lvt")
    assert not netlist.is_kit_device("nokit_fd_pr__pfet")
