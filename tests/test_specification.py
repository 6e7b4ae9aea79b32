import re
import shutil
import tomllib
from pathlib import Path

import pytest
from test_cli import fails_cleanly, project  # noqa: F401

from quill_sizer import block, specification

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "specification"


def edit(path, pattern, replacement):
    text, count = re.subn(pattern, replacement, path.read_text(), flags=re.MULTILINE)
    assert count == 1, f"{pattern!r} matches {count} times in {path}"
    path.write_text(text)


def read():
    return specification.read(block.load("detector"))


# REAL BLOCK FILE
def test_block_file_of_the_detector_reads():
    spec = specification.read(block.load("detector", ROOT), ROOT)
    raw = tomllib.loads((ROOT / "blocks" / "detector.toml").read_text())["conditions"]
    low, high = raw["gain_amplitudes_mv"]
    assert spec.conditions["gain_amplitudes"] == pytest.approx([low * 1e-3, high * 1e-3])
    assert spec.conditions["gain_frequency"] == pytest.approx(raw["gain_frequency_mhz"] * 1e6)
    assert spec.conditions["settling_fraction"] == pytest.approx(raw["settling_percent"] / 100)
    assert set(spec.rows) == set(block.layer_module("detector", ROOT).ROWS)
    assert set(spec.conditions["check_corners"] + [spec.conditions["current_corner"]]) <= set(spec.corners)
    assert spec.tolerances
    assert {kind for kind, _ in spec.tolerances.values()} <= {"absolute", "relative"}
    assert all(tolerance > 0 for _, tolerance in spec.tolerances.values())


# BAD BLOCK FILES
BAD_BLOCKS = {
    "missing_table": (r"^\[budgets\]\n(?:(?!\[).*\n)*", "", "missing table 'budgets'"),
    "missing_key": (r"^gain_frequency_mhz = .*\n", "", "missing key 'conditions.gain_frequency_mhz'"),
    "string_for_number": (r"^gain_frequency_mhz = .*$", 'gain_frequency_mhz = "2"',
                          "key 'conditions.gain_frequency_mhz' must be a number"),
    "boolean_for_number": (r"^settling_percent = .*$", "settling_percent = true",
                           "key 'conditions.settling_percent' must be a number"),
    "number_for_string": (r"^current_corner = .*$", "current_corner = 3",
                          "key 'conditions.current_corner' must be a string"),
    "number_for_list": (r"^headroom_frequencies_mhz = .*$", "headroom_frequencies_mhz = 10",
                        "key 'conditions.headroom_frequencies_mhz' must be a list"),
    "list_for_budget": (r"^avc_ua = .*$", "avc_ua = [1.5]", "key 'budgets.avc_ua' must be a number"),
    "unknown_condition": (r"^(gain_frequency_mhz = .*)$", r"\1\ngain_frequency_khz = 2000",
                          "unknown key 'conditions.gain_frequency_khz'"),
    "three_flatness_frequencies": (r"^flatness_frequencies_mhz = .*$", "flatness_frequencies_mhz = [1, 5, 10]",
                                   "key 'conditions.flatness_frequencies_mhz' must hold two values"),
    "negative_frequency": (r"^headroom_frequencies_mhz = .*$", "headroom_frequencies_mhz = [1, -2, 10]",
                           "key 'conditions.headroom_frequencies_mhz' must hold positive numbers"),
    "zero_settling": (r"^settling_percent = .*$", "settling_percent = 0",
                      "key 'conditions.settling_percent' must be positive"),
    "falling_gain_amplitudes": (r"^gain_amplitudes_mv = .*$", "gain_amplitudes_mv = [200, 20]",
                                "key 'conditions.gain_amplitudes_mv' must rise"),
    "equal_gain_amplitudes": (r"^gain_amplitudes_mv = .*$", "gain_amplitudes_mv = [20, 20]",
                              "key 'conditions.gain_amplitudes_mv' must rise"),
    "absolute_then_relative": (r"^(\[tolerances\.absolute\])$", r"\1\ncg_mv_per_db = 0.5",
                               "figure 'cg_mv_per_db' has two tolerances"),
    "relative_then_absolute": (r"^(\[tolerances\.relative\])$", r"\1\nout_idle_v = 0.05",
                               "figure 'out_idle_v' has two tolerances"),
    "zero_absolute_tolerance": (r"^out_idle_v = .*$", "out_idle_v = 0",
                                "key 'tolerances.absolute.out_idle_v' must be positive"),
    "negative_absolute_tolerance": (r"^out_idle_v = .*$", "out_idle_v = -0.02",
                                    "key 'tolerances.absolute.out_idle_v' must be positive"),
    "zero_relative_tolerance": (r"^cg_mv_per_db = 0\.05$", "cg_mv_per_db = 0",
                                "key 'tolerances.relative.cg_mv_per_db' must be positive"),
    "string_tolerance": (r"^cg_mv_per_db = 0\.05$", 'cg_mv_per_db = "5 %"',
                         "key 'tolerances.relative.cg_mv_per_db' must be a number"),
    "unknown_tolerance_kind": (r"^\[tolerances\.relative\]$", "[tolerances.percent]",
                               "unknown key 'tolerances.percent'"),
    "check_corner_not_in_limits": (r"^check_corners = .*$", 'check_corners = ["tt_room", "tt_warm"]',
                                   "corner 'tt_warm' is not in"),
    "missing_sigma_table": (r"^\[tolerances\.sigma\]\n(?:(?!\[).*\n)*", "", "missing table 'tolerances.sigma'"),
    "missing_sigma_tolerance": (r"^avc_min_v = 0\.4\n", "",
                                "key 'tolerances.sigma' has no tolerance for 'avc_min_v'"),
    "zero_sigma_tolerance": (r"^cg_mv_per_db = 0\.4$", "cg_mv_per_db = 0",
                             "key 'tolerances.sigma.cg_mv_per_db' must be positive"),
    "sigma_of_a_figure_no_row_samples": (r"^(\[tolerances\.sigma\])$", r"\1\nripple_mv = 0.4",
                                         "names 'ripple_mv', which no mismatch row reads"),
    "current_corner_not_in_limits": (r"^current_corner = .*$", 'current_corner = "ff_warm"',
                                     "corner 'ff_warm' is not in"),
}


@pytest.mark.parametrize("pattern, replacement, words", BAD_BLOCKS.values(), ids=BAD_BLOCKS)
def test_bad_block_file_names_the_key(project, pattern, replacement, words):
    edit(project / "blocks" / "detector.toml", pattern, replacement)
    with pytest.raises(specification.SpecificationError) as error:
        read()
    assert words in str(error.value)
    assert "detector.toml" in str(error.value)


def test_tolerance_of_a_figure_never_predicted_is_refused(project):
    edit(project / "blocks" / "detector.toml", r"^(\[tolerances\.absolute\])$", r"\1\nout_idle_volts = 0.02")
    with pytest.raises(specification.SpecificationError, match="out_idle_volts"):
        read()


# BAD LIMITS FILES
BAD_LIMITS = {
    "no_ripple_row": (r'^\[\[spec\]\]\nname = "ripple"\n(?:(?!\[).*\n)*', ""),
    "ripple_row_only_over_samples": (r'^(name = "ripple")$', r"\1\nsamples = 40"),
}


@pytest.mark.parametrize("pattern, replacement", BAD_LIMITS.values(), ids=BAD_LIMITS)
def test_limits_file_without_the_ripple_row(project, pattern, replacement):
    edit(project / "signoff" / "detector.limits.toml", pattern, replacement)
    with pytest.raises(specification.SpecificationError, match="no row 'ripple'"):
        read()


BAD_SAMPLED_LIMITS = {
    "no_gain_mismatch_row": (r'^\[\[spec\]\]\nname = "conversion_gain_mismatch"\n(?:(?!\[).*\n)*', ""),
    "gain_mismatch_row_without_samples": (r'^(name = "conversion_gain_mismatch"\n(?:(?!samples).*\n)*)samples = 40\n',
                                          r"\1"),
}


@pytest.mark.parametrize("pattern, replacement", BAD_SAMPLED_LIMITS.values(), ids=BAD_SAMPLED_LIMITS)
def test_limits_file_without_the_gain_mismatch_row(project, pattern, replacement):
    edit(project / "signoff" / "detector.limits.toml", pattern, replacement)
    with pytest.raises(specification.SpecificationError, match="no row 'conversion_gain_mismatch'"):
        read()


def test_mismatch_rows_are_read_with_their_samples():
    spec = specification.read(block.load("detector", ROOT), ROOT)
    assert {name: row.samples for name, row in spec.sampled.items()} == {
        "conversion_gain_mismatch": 40, "avc_headroom_mismatch": 40, "tracking_error_mismatch": 40}
    assert set(spec.sigma_tolerances) == {"cg_mv_per_db", "avc_min_v", "tracking_mv"}


# COMMAND LINE
@pytest.mark.parametrize("command", ["check", "size"])
def test_garbled_conditions_fail_cleanly_and_write_nothing(project, capsys, command):
    shutil.copy(CASES / "garbled_conditions.toml", project / "blocks")
    fails_cleanly(project, capsys, [command, "garbled_conditions"],
                  ["garbled_conditions.toml", "key 'conditions.gain_frequency_mhz' must be a number"])
