import math

import pytest

from quill_sizer import sizing
from quill_sizer.corners import Corner
from quill_sizer.passives import Passives
from quill_sizer.specification import Row, Specification

ROWS = {
    "conversion_gain": Row("conversion_gain", "amplitude.cg_mv_per_db", 15.0, math.inf),
    "avc_headroom": Row("avc_headroom", "amplitude.avc_min_v", 0.6, math.inf),
    "ripple": Row("ripple", "amplitude.ripple_mv", -math.inf, 5.0),
}


def specification(names):
    corners = {name: Corner(name, "tt", 1.2, 27.0, "nom", "nom") for name in names}
    return Specification(ROWS, corners, {}, {}, {})


# MIRROR RATIO
def test_mirror_ratio_picks_the_closest_ratio():
    assert sizing.mirror_ratio(40e-9, 100e-9) == (5, 2)


def test_mirror_ratio_of_equal_currents_is_one_to_one():
    assert sizing.mirror_ratio(50e-9, 50e-9) == (1, 1)


def test_mirror_output_is_never_wider_than_its_diode():
    diode, output = sizing.mirror_ratio(300e-9, 100e-9)
    assert output <= diode


# WORST CORNER OF A ROW
@pytest.mark.parametrize("order", [("a", "b"), ("b", "a")])
def test_row_margin_takes_the_worst_corner_in_either_order(order):
    values = {"a": {"cg_mv_per_db": 16.0, "avc_min_v": 0.70, "ripple_mv": 2.0},
              "b": {"cg_mv_per_db": 18.0, "avc_min_v": 0.65, "ripple_mv": 4.5}}
    figures = {name: values[name] for name in order}
    margins = sizing.row_margins(figures, specification(order))
    assert margins["conversion_gain"][1] == "a"
    assert margins["avc_headroom"][1] == "b"
    assert margins["ripple"][1] == "b"
    assert margins["ripple"][0] == pytest.approx(1 - 4.5 / 5)


def test_a_row_just_past_its_limit_has_a_negative_margin():
    figures = {"a": {"cg_mv_per_db": 14.99, "avc_min_v": 0.601, "ripple_mv": 5.01}}
    margins = sizing.row_margins(figures, specification(["a"]))
    assert margins["conversion_gain"][0] < 0
    assert margins["avc_headroom"][0] > 0
    assert margins["ripple"][0] < 0


# RL RE-CENTRED
@pytest.mark.parametrize("order", [("gain", "headroom"), ("headroom", "gain")])
def test_recentre_lengthens_rl_when_the_gain_is_worse(order):
    values = {"gain": {"cg_mv_per_db": 15.3, "avc_min_v": 0.75},
              "headroom": {"cg_mv_per_db": 20.0, "avc_min_v": 0.70}}
    figures = {name: values[name] for name in order}
    assert sizing.recentre(figures, specification(order)) > 1


def test_recentre_shortens_rl_when_the_headroom_is_worse():
    figures = {"a": {"cg_mv_per_db": 18.0, "avc_min_v": 0.61}}
    assert sizing.recentre(figures, specification(["a"])) < 1


def test_recentre_equalises_the_two_margins():
    figures = {"a": {"cg_mv_per_db": 16.0, "avc_min_v": 0.66}}
    factor = sizing.recentre(figures, specification(["a"]))
    gain = 16.0 * factor / 15 - 1
    headroom = (1.2 - factor * (1.2 - 0.66)) / 0.6 - 1
    assert gain == pytest.approx(headroom, abs=2e-3)


# MIM SQUARES
def test_squares_reach_the_capacitance_with_the_fewest_squares():
    passives = Passives("tt_room", 0.0, 7000.0, 2e-15, 0.15)
    count, side = sizing._squares(passives, 3.5e-12)
    assert count == 2
    assert side <= sizing.LARGEST_SIDE
    assert passives.capacitor(side, count) >= 3.5e-12
    assert passives.capacitor(side - sizing.SIDE_STEP, count) < 3.5e-12
