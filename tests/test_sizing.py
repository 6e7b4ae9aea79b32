import math

import pytest

from quill_sizer import avc, sizing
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


# MISMATCH STAGE
SAMPLED = {
    "conversion_gain_mismatch": Row("conversion_gain_mismatch", "amplitude.cg_mv_per_db", 15.0, math.inf, 40),
    "avc_headroom_mismatch": Row("avc_headroom_mismatch", "amplitude.avc_min_v", 0.6, math.inf, 40),
}


def sampled_specification():
    spec = specification(["tt_room"])
    spec.sampled = SAMPLED
    return spec


def spread(gain, floor, gain_sigma, floor_sigma, parts=None):
    return avc.Spread({"cg_mv_per_db": gain, "avc_min_v": floor},
                      {"cg_mv_per_db": gain_sigma, "avc_min_v": floor_sigma}, parts or {})


def test_mismatch_margin_takes_the_nominal_less_two_and_a_half_sigma():
    margins = sizing.mismatch_margins(spread(20.0, 0.75, 1.0, 0.03), sampled_specification())
    assert margins["conversion_gain_mismatch"] == pytest.approx((20.0 - 2.5) / 15 - 1)
    assert margins["avc_headroom_mismatch"] == pytest.approx((0.75 - 0.075) / 0.6 - 1)


@pytest.mark.parametrize("floor, reached", [(0.66 + 2.5 * 0.03 + 1e-4, True), (0.66 + 2.5 * 0.03 - 1e-4, False)])
def test_the_target_margin_is_reached_just_inside_and_missed_just_past(floor, reached):
    margins = sizing.mismatch_margins(spread(25.0, floor, 1.0, 0.03), sampled_specification())
    assert (min(margins.values()) >= sizing.MISMATCH_MARGIN) is reached


def design():
    return avc.Design(unit_length=1.0, reference_ratio=8, reference_length=160.0, mirror_length=8.0,
                      mirror_fingers=2, output_fingers=1, leak_length=20.0, sense_fingers=12, sense_length=1.0,
                      kick_length=1.0, m1_length=2.4, m1_fingers=4, replica_fingers=1, bias_cap_side=16.0,
                      bias_resistor_length=350.0, couple_side=25.0, couple_count=2, load_length=55.0,
                      drain_cap_side=22.0, drain_cap_count=2, filter_length=410.0, filter_cap_side=18.0)


def test_moves_enlarge_each_group_one_step():
    moves = sizing.upsizing_moves(design())
    assert moves["reference pair"].unit_length == 2.0
    assert moves["mirror"].mirror_length == 12.0
    assert (moves["replica"].replica_fingers, moves["replica"].output_fingers) == (2, 2)


def test_no_move_past_the_longest_lengths_or_an_output_wider_than_its_diode():
    moves = sizing.upsizing_moves(design().but(unit_length=4.0, mirror_length=12.0, output_fingers=2))
    assert moves == {}


def parts(replica, unit):
    roles = dict.fromkeys(avc.ROLES, {"cg_mv_per_db": 0.0, "avc_min_v": 0.0})
    roles["replica"] = {"cg_mv_per_db": 0.0, "avc_min_v": replica}
    roles["unit"] = {"cg_mv_per_db": 0.0, "avc_min_v": unit}
    return roles


# Doubling the replica halves its variance for 2.4 um2, and a 2 um unit halves the unit's and the wide
# device's for 9 um2, so the replica wins when its part is the larger and loses when it is much smaller.
@pytest.mark.parametrize("replica, unit, best", [(0.03, 0.01, "replica"), (0.005, 0.03, "reference pair")])
def test_the_move_with_the_most_margin_per_area_is_chosen(replica, unit, best):
    start = spread(25.0, 0.70, 0.5, math.hypot(replica, unit), parts(replica, unit))
    moves = sizing.upsizing_moves(design())
    gains = {group: sizing.expected_gain(start, design(), moved, sampled_specification())
             for group, moved in moves.items()}
    assert max(gains, key=gains.get) == best


def test_a_move_scales_each_part_by_the_inverse_root_of_its_area():
    start = spread(25.0, 0.70, 0.5, 0.03, parts(0.03, 0.0))
    moved = sizing.scaled_spread(start, design(), sizing.upsizing_moves(design())["replica"])
    assert moved.sigma["avc_min_v"] == pytest.approx(0.03 / math.sqrt(2))
