from pathlib import Path

import pytest

from quill_sizer import block, sizing
from quill_sizer.circuits import bias

ROOT = Path(__file__).resolve().parents[1]
DETECTOR = block.layer_module("detector", ROOT)


# REJECTION REASONS
@pytest.mark.parametrize("margin, chosen, words", [
    (0.068, 0.069, "below the chosen 6.9 %"),
    (0.069, 0.069, "as good as the chosen, which has less gate area"),
])
def test_a_smaller_or_equal_margin_says_why_it_lost(margin, chosen, words):
    assert sizing.below(margin, chosen, "less gate area") == words


@pytest.mark.parametrize("length, error, gm_id, words", [
    (2.0, 0.138, 16.8, "its error is above 5 %"),
    (2.0, 0.0501, 16.8, "its error is above 5 %"),
    (4.0, 0.03, 17.01, "its gm/ID is above 17 /V"),
    (1.0, 0.2, 18.0, "its error is above 5 % and its gm/ID is above 17 /V"),
    (12.0, 0.01, 11.8, "longer than L 8 um, which meets both"),
    (2.0, float("inf"), float("inf"), "the bias does not solve at every corner"),
])
def test_mirror_rejection_gives_its_reason(length, error, gm_id, words):
    assert bias.mirror_rejection(length, error, gm_id, 8.0).endswith(words)


def test_mirror_at_its_limits_is_not_rejected_for_them():
    text = bias.mirror_rejection(12.0, bias.MIRROR_ERROR, bias.MIRROR_GM_ID, 8.0)
    assert "above" not in text and text.endswith("which meets both")


def test_committed_records_reject_nothing_without_a_reason():
    lines = [line for line in (ROOT / "doc" / "detector_sizing.rst").read_text().splitlines()
             if line.startswith("* Rejected: ")]
    assert lines
    assert not [line for line in lines if line.startswith("* Rejected: 0 ")]
    assert not [line for line in lines if "against" in line]


# FINAL DESIGN
def test_final_lines_give_the_netlist_as_written():
    design = DETECTOR.read(ROOT / "netlists" / "detector.spice")
    text = "\n".join(DETECTOR.final_lines(design))
    assert text.startswith("size: final design, after the mismatch stage")
    for words in ("M1 4 x 1/2.4 um, replica 2 x 1/2.4 um, RL 54.8 um", "mirror 2:2 at L 8 um", "Rref 160.4 um",
                  "Rb 370 um, Cb 15.2 um", "Cd 2 x 22.3 um, Rf 412.5 um, Cf 18.6 um", "sense 12 x 1/1 um",
                  "Cc 2 x 25.5 um"):
        assert words in text
