import math
from pathlib import Path
from types import SimpleNamespace

import numpy as np
import pytest

from quill_sizer import mismatch_stage, sizing, tables
from quill_sizer import block as blocks
from quill_sizer.circuits import avc, bias, peak_sizing
from quill_sizer import specification as specifications
from quill_sizer.corners import Corner
from quill_sizer.passives import Passives
from quill_sizer.specification import Row, Specification

ROOT = Path(__file__).resolve().parents[1]
DETECTOR = blocks.layer_module("detector", ROOT)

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
    assert bias.mirror_ratio(40e-9, 100e-9) == (5, 2)


def test_mirror_ratio_of_equal_currents_is_one_to_one():
    assert bias.mirror_ratio(50e-9, 50e-9) == (1, 1)


def test_mirror_output_is_never_wider_than_its_diode():
    diode, output = bias.mirror_ratio(300e-9, 100e-9)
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
    assert DETECTOR.recentre(figures, specification(order)) > 1


def test_recentre_shortens_rl_when_the_headroom_is_worse():
    figures = {"a": {"cg_mv_per_db": 18.0, "avc_min_v": 0.61}}
    assert DETECTOR.recentre(figures, specification(["a"])) < 1


def test_recentre_equalises_the_two_margins():
    figures = {"a": {"cg_mv_per_db": 16.0, "avc_min_v": 0.66}}
    factor = DETECTOR.recentre(figures, specification(["a"]))
    gain = 16.0 * factor / 15 - 1
    headroom = (1.2 - factor * (1.2 - 0.66)) / 0.6 - 1
    assert gain == pytest.approx(headroom, abs=2e-3)


# MIM SQUARES
def test_squares_reach_the_capacitance_with_the_fewest_squares():
    passives = Passives("tt_room", 0.0, 7000.0, 2e-15, 0.15)
    count, side = sizing.squares(passives, 3.5e-12)
    assert count == 2
    assert side <= sizing.LARGEST_SIDE
    assert passives.capacitor(side, count) >= 3.5e-12
    assert passives.capacitor(side - sizing.SIDE_STEP, count) < 3.5e-12


# RESISTOR LENGTH
# The measured fixed part is negative at tt_room (about -215 ohm), so both signs are tried
@pytest.mark.parametrize("fixed", [-215.0, 1500.0])
def test_resistor_length_undoes_the_resistor_with_a_fixed_part(fixed):
    passives = Passives("tt_room", fixed, 7376.0, 2e-15, 0.15)
    assert passives.resistor(100.0) == pytest.approx(fixed + 737600.0)
    assert passives.resistor_length(fixed + 737600.0) == pytest.approx(100.0)
    assert passives.resistor_length(passives.resistor(352.7)) == pytest.approx(352.7)


# REFERENCE TARGET
# A reference of 0.5 V over its current at both corners, and resistors 7376 ohm/um at tt_room and
# 6500 ohm/um at ff_hot: the current wanted at ff_hot is met at tt_room by 6500 / 7376 of it.
def reference_and_contexts():
    curves = {name: 0.5 / bias.REFERENCE_CURRENTS for name in ("tt_room", "ff_hot")}
    contexts = {name: SimpleNamespace(passives=Passives(name, 0.0, per_um, 2e-15, 0.15))
                for name, per_um in (("tt_room", 7376.0), ("ff_hot", 6500.0))}
    return bias.Reference(2.0, 8.0, 5, curves), contexts


def test_the_reference_takes_what_the_chain_leaves_of_half_the_budget():
    reference, contexts = reference_and_contexts()
    chain = 0.5 * 0.8e-6 - 2 * 20e-9
    target = bias.reference_target(reference, contexts, chain, {"reference_ua": 0.8}, "ff_hot")
    assert target == pytest.approx(20e-9 * 6500 / 7376, rel=1e-6)


@pytest.mark.parametrize("past", [0.0, 1e-12], ids=["exactly half", "just past half"])
def test_a_chain_of_half_the_reference_budget_is_refused(past):
    reference, contexts = reference_and_contexts()
    chain = 0.5 * 0.8 * 1e-6 + past
    message = "^the start-up stack alone takes half the reference budget or more$"
    with pytest.raises(sizing.SizingError, match=message):
        bias.reference_target(reference, contexts, chain, {"reference_ua": 0.8}, "ff_hot")


# BIAS NETWORK
@pytest.fixture(scope="module")
def detector(tmp_path_factory):
    """Every corner's tables and passives, with the committed netlist (about 4 s on two cores)."""
    block = blocks.load("detector", ROOT)
    spec = specifications.read(block, ROOT)
    folder = ROOT / "build" / "tables"
    for corner in spec.corners.values():
        tables.ensure(corner, block.pdk, folder)
    contexts = DETECTOR.contexts_of(spec, block.pdk, folder, tmp_path_factory.mktemp("contexts"), 2)
    return contexts, DETECTOR.read(ROOT / "netlists" / "detector.spice"), spec


# The areas are recomputed here from the passives, since the options' own first field is what a
# wrong area formula would corrupt.
def test_bias_network_takes_the_pair_of_least_area(detector):
    contexts, design, spec = detector
    typical = contexts["tt_room"]
    state = DETECTOR.operating(typical, design)
    options, least_length = avc.bias_network(contexts, design, state, spec)

    def area(length, side):
        return sizing.RESISTOR_AREA * typical.passives.resistor(length) + \
            sizing.CAPACITOR_AREA * typical.passives.capacitor(side)

    gate_load = avc.gate_capacitance(typical, design, state.vb, typical.vdd - 0.05)
    amplitude, frequency = spec.conditions["ripple_amplitude"], min(spec.conditions["headroom_frequencies"])

    def tone(length, side):
        trial = design.but(bias_resistor_length=length, bias_cap_side=side)
        return avc.tones(typical, trial, state, amplitude, frequency, 0.0, gate_load)[1]

    # Chosen pair
    _, length, side = options[0]
    least = area(length, side)
    assert least == min(area(other_length, other_side) for _, other_length, other_side in options)
    assert tone(length, side) <= spec.budgets["replica_tone_mv"] * 1e-3
    assert length >= least_length

    # Smaller pairs missed
    # One side step less at any length kept misses the tone, as does the largest side at each shorter
    # length searched, and a resistor shorter than least_length puts the high-pass corner above its
    # budget at the worst corner.
    smaller = [(other_length, round(other_side - sizing.SIDE_STEP, 6)) for _, other_length, other_side in options]
    smaller = [pair for pair in smaller if area(*pair) < least]
    assert smaller
    for pair in smaller:
        assert tone(*pair) > spec.budgets["replica_tone_mv"] * 1e-3, pair
    shortest = min(other_length for _, other_length, _ in options)
    for other_length in np.arange(shortest - 20.0, least_length, -20.0):
        assert tone(float(other_length), sizing.LARGEST_SIDE) > spec.budgets["replica_tone_mv"] * 1e-3
    corners = [1 / (2 * math.pi * context.passives.resistor(least_length)
                    * context.passives.capacitor(design.couple_side, design.couple_count))
               for context in contexts.values()]
    assert max(corners) == pytest.approx(spec.budgets["highpass_khz"] * 1e3, rel=1e-9)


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
    return mismatch_stage.Spread({"cg_mv_per_db": gain, "avc_min_v": floor},
                      {"cg_mv_per_db": gain_sigma, "avc_min_v": floor_sigma}, parts or {})


def test_mismatch_margin_takes_the_nominal_less_two_and_a_half_sigma():
    margins = mismatch_stage.mismatch_margins(spread(20.0, 0.75, 1.0, 0.03), sampled_specification())
    assert margins["conversion_gain_mismatch"] == pytest.approx((20.0 - 2.5) / 15 - 1)
    assert margins["avc_headroom_mismatch"] == pytest.approx((0.75 - 0.075) / 0.6 - 1)


@pytest.mark.parametrize("floor, reached", [(0.66 + 2.5 * 0.03 + 1e-4, True), (0.66 + 2.5 * 0.03 - 1e-4, False)])
def test_the_target_margin_is_reached_just_inside_and_missed_just_past(floor, reached):
    margins = mismatch_stage.mismatch_margins(spread(25.0, floor, 1.0, 0.03), sampled_specification())
    assert (min(margins.values()) >= mismatch_stage.MISMATCH_MARGIN) is reached


def design():
    return DETECTOR.Design(unit_length=1.0, reference_ratio=8, reference_length=160.0, mirror_length=8.0,
                           mirror_fingers=2, output_fingers=1, leak_length=20.0, sense_fingers=12, sense_length=1.0,
                           kick_length=1.0, m1_length=2.4, m1_fingers=4, replica_fingers=1, bias_cap_side=16.0,
                           bias_resistor_length=350.0, couple_side=25.0, couple_count=2, load_length=55.0,
                           drain_cap_side=22.0, drain_cap_count=2, filter_length=410.0, filter_cap_side=18.0,
                           **vars(peak_sizing.first_cut()))


def test_moves_enlarge_each_group_one_step():
    moves = DETECTOR.upsizing_moves(design())
    assert moves["reference pair"].unit_length == 2.0
    assert moves["mirror"].mirror_length == 12.0
    assert (moves["replica"].replica_fingers, moves["replica"].output_fingers) == (2, 2)


def test_no_move_past_the_longest_lengths_or_an_output_wider_than_its_diode():
    moves = DETECTOR.upsizing_moves(design().but(unit_length=4.0, mirror_length=12.0, output_fingers=2))
    assert moves == {}


def parts(replica, unit):
    roles = dict.fromkeys(DETECTOR.ROLES, {"cg_mv_per_db": 0.0, "avc_min_v": 0.0})
    roles["replica"] = {"cg_mv_per_db": 0.0, "avc_min_v": replica}
    roles["unit"] = {"cg_mv_per_db": 0.0, "avc_min_v": unit}
    return roles


# Doubling the replica halves its variance for 2.4 um2, and a 2 um unit halves the unit's and the wide
# device's for 9 um2, so the replica wins when its part is the larger and loses when it is much smaller.
@pytest.mark.parametrize("replica, unit, best", [(0.03, 0.01, "replica"), (0.005, 0.03, "reference pair")])
def test_the_move_with_the_most_margin_per_area_is_chosen(replica, unit, best):
    start = spread(25.0, 0.70, 0.5, math.hypot(replica, unit), parts(replica, unit))
    moves = DETECTOR.upsizing_moves(design())
    gains = {group: mismatch_stage.expected_gain(start, DETECTOR.matched(design()), DETECTOR.matched(moved),
                                            sampled_specification())
             for group, moved in moves.items()}
    assert max(gains, key=gains.get) == best


def test_a_move_scales_each_part_by_the_inverse_root_of_its_area():
    start = spread(25.0, 0.70, 0.5, 0.03, parts(0.03, 0.0))
    moved = mismatch_stage.scaled_spread(start, DETECTOR.matched(design()),
                                         DETECTOR.matched(DETECTOR.upsizing_moves(design())["replica"]))
    assert moved.sigma["avc_min_v"] == pytest.approx(0.03 / math.sqrt(2))
