import dataclasses
import math
from pathlib import Path
from types import SimpleNamespace

import pytest

from quill_sizer import block, check, mismatch, specification, tables
from quill_sizer.circuits import peak, peak_records, peak_sizing
from quill_sizer.devices import ModelError
from quill_sizer.sizing import SizingError

ROOT = Path(__file__).resolve().parents[1]
DETECTOR = block.layer_module("detector", ROOT)
BUDGETS = {"ceiling_gap_v": 0.05, "overdrive_v": 0.15, "hold_leakage_pa": 20.0, "peak_ua": 1.5, "turn_share": 0.6,
           "fold_share": 0.15}
CONTEXTS = {name: SimpleNamespace(vdd=1.2) for name in ("tt_room", "fs_hot", "sf_hot", "ff_hot")}


# Rz Cs is 10 us, so that the turn-round budget is 6 us
def figures(ceiling=1.30, vin=1.15, overdrive=0.40, leakage=5e-12, current=0.4e-6, turn=3e-6, steered=0.3):
    return peak.Figures(SimpleNamespace(vin=vin), ceiling, steered, 0.05, overdrive,
                        peak.Charging(0.50, 0.05, 0.45, 0.75, 40e-15, turn), 10e-6, {"stack": leakage, "reset": 0.0},
                        1e-12, 1e-3, 10e-9, {"i_ota_ua": current, "i_output_ua": 0.0, "i_follower_ua": 0.0})


def problem(**changed):
    found = {name: figures() for name in CONTEXTS}
    for key, value in changed.items():
        name, field = key.split("__")
        found[name] = figures(**{field: value})
    return DETECTOR.peak_problem(found, BUDGETS, "ff_hot")


# BUDGETS AT EVERY CORNER
def test_a_design_within_every_budget_has_no_problem():
    assert problem() == ""


@pytest.mark.parametrize("ceiling, missed", [(1.2001, False), (1.1999, True)])
def test_the_ceiling_is_held_50_mv_above_the_highest_output(ceiling, missed):
    assert bool(problem(tt_room__ceiling=ceiling)) == missed


@pytest.mark.parametrize("overdrive, missed", [(0.1501, False), (0.1499, True)])
def test_the_stack_needs_its_overdrive(overdrive, missed):
    assert bool(problem(fs_hot__overdrive=overdrive)) == missed


@pytest.mark.parametrize("turn, missed", [(5.99e-6, False), (6.01e-6, True)])
def test_the_loop_turns_round_within_its_share_of_rz_cs(turn, missed):
    assert bool(problem(sf_hot__turn=turn)) == missed


@pytest.mark.parametrize("steered, missed", [(0.1501, False), (0.1499, True)])
def test_the_fold_keeps_its_share_of_the_tail(steered, missed):
    assert bool(problem(sf_hot__steered=steered)) == missed


@pytest.mark.parametrize("short", ["tt_room", "ff_hot"])
def test_the_corner_whose_fold_starves_is_named_in_either_order(short):
    found = {name: figures(steered=-0.1 if name == short else 0.3) for name in CONTEXTS}
    assert DETECTOR.peak_problem(found, BUDGETS, "ff_hot") == \
        f"the fold keeps -10 % of the tail at {short} with the pair steered, below 15 %"


# tt_room comes first in the figures and ff_hot last
@pytest.mark.parametrize("late", ["tt_room", "ff_hot"])
def test_the_corner_that_turns_round_late_is_named_in_either_order(late):
    found = {name: figures(turn=7e-6 if name == late else 3e-6) for name in CONTEXTS}
    assert DETECTOR.peak_problem(found, BUDGETS, "ff_hot") == \
        f"the loop's turn-round 7.00 us at {late} exceeds 0.6 of Rz Cs (10.00 us)"


@pytest.mark.parametrize("leakage, missed", [(19.9e-12, False), (20.1e-12, True), (-20.1e-12, True)])
def test_the_hold_leakage_is_held_in_both_senses(leakage, missed):
    assert bool(problem(sf_hot__leakage=leakage)) == missed


def test_leakage_at_a_corner_other_than_the_leakage_corners_is_not_budgeted():
    assert problem(tt_room__leakage=50e-12) == ""


@pytest.mark.parametrize("current, missed", [(1.499e-6, False), (1.501e-6, True)])
def test_the_current_is_held_at_its_corner(current, missed):
    assert bool(problem(ff_hot__current=current)) == missed


@pytest.mark.parametrize("first, second", [("fs_hot", "sf_hot"), ("sf_hot", "fs_hot")])
def test_the_corner_that_misses_is_named_in_either_order(first, second):
    found = {first: figures(leakage=30e-12), second: figures()}
    found.update({name: figures() for name in CONTEXTS if name not in found})
    assert first in DETECTOR.peak_problem(found, BUDGETS, "ff_hot")


# HOLD LEAKAGE
class Flat:
    """A lookup whose current does not depend on the bias, so that the leakage formula shows alone."""

    axes = {"vsb": [0.0, 0.8]}

    def __init__(self, per_um):
        self.per_um = per_um

    def curve(self, quantity, length, vgs, vds, vsb=0.0):
        return [self.per_um for _ in vgs]


def leakage_corner():
    return SimpleNamespace(vdd=1.2, nfet=Flat(3e-12), pfet=Flat(10e-12))


DESIGN = SimpleNamespace(lower_length=16.0, reset_length=8.0)


def test_no_error_leaves_only_the_reset_device():
    found = peak.hold_leakage(leakage_corner(), DESIGN, 1.1, 0.0, None)
    assert found == {"stack": 0.0, "reset": -3e-12}


@pytest.mark.parametrize("error, sense", [(0.005, 1), (-0.005, -1)])
def test_the_stack_leaks_towards_the_lower_side(error, sense):
    found = peak.hold_leakage(leakage_corner(), DESIGN, 1.1, error, 85.0)
    thermal = peak.BOLTZMANN_OVER_Q * (85.0 + 273.15)
    assert found["stack"] == pytest.approx(sense * 10e-12 * (1 - math.exp(-0.005 / thermal)))


def test_the_worse_sense_of_the_error_is_taken():
    found = peak.worst_leakage(leakage_corner(), DESIGN, 1.1, -0.002, 0.004, 85.0)
    other = peak.hold_leakage(leakage_corner(), DESIGN, 1.1, 0.002, 85.0)
    assert abs(sum(found.values())) > abs(sum(other.values()))
    assert found["stack"] < 0


def test_droop_is_the_leakage_over_the_capacitor_for_the_droop_time():
    found = figures(leakage=20e-12)
    passives = SimpleNamespace(capacitor=lambda side, count: 2e-12)
    assert peak.droop(found, SimpleNamespace(hold_side=22.0, hold_count=2), passives) == pytest.approx(2e-3)


# OFFSET BY HAND
def test_each_nfet_pair_gives_its_pelgrom_sigma_at_equal_gm():
    coefficients = {"nfet_01v8_lvt": mismatch.Coefficients(8.0, 0.0), "pfet_01v8_lvt": mismatch.Coefficients(0.0, 0.0)}
    design = SimpleNamespace(pair_fingers=8, pair_length=4.0, source_fingers=2, fold_fingers=2, fold_length=20.0)
    stage = SimpleNamespace(gm={"pair": 1.0, "sources": 1.0, "fold mirror": 1.0},
                            gm_id={"pair": 25.0, "sources": 12.0, "fold mirror": 20.0})
    sigma, parts = peak.offset_sigma(stage, design, coefficients)
    assert parts["pair"] == pytest.approx(8.0e-3 / math.sqrt(8 * 4.0))
    assert parts["fold mirror"] == pytest.approx(8.0e-3 / math.sqrt(2 * 20.0))
    assert parts["sources"] == 0.0
    assert sigma == pytest.approx(math.hypot(parts["pair"], parts["fold mirror"]))


def test_a_mirror_at_the_pairs_gm_adds_its_own_sigma_in_quadrature():
    coefficients = {"nfet_01v8_lvt": mismatch.Coefficients(8.0, 0.0), "pfet_01v8_lvt": mismatch.Coefficients(0.0, 0.0)}
    design = SimpleNamespace(pair_fingers=8, pair_length=4.0, source_fingers=2, fold_fingers=8, fold_length=4.0)
    stage = SimpleNamespace(gm={"pair": 1.0, "sources": 1.0, "fold mirror": 1.0},
                            gm_id={"pair": 25.0, "sources": 12.0, "fold mirror": 25.0})
    sigma, parts = peak.offset_sigma(stage, design, coefficients)
    assert sigma == pytest.approx(math.sqrt(2) * parts["pair"])


# STEERING TIME
# A current rising at 0.1 A/s reaches a 100 nA tail after 1 us, having delivered 50 fC
@pytest.mark.parametrize("charge, time", [
    (8e-15, 0.4e-6),
    (49.9e-15, 0.998999e-6),
    (50.1e-15, 1.001e-6),
    (150e-15, 2.0e-6),
], ids=["rising", "just short of the tail", "just past the tail", "at the tail"])
def test_the_steering_time_by_hand(charge, time):
    assert peak.steering_time(charge, 0.1, 100e-9) == pytest.approx(time, rel=1e-5)


# CHARGING BY HAND
# The second stage's pfet carries 1 uA per volt of gate above 0.3 V, the clamp 60 nA at 0.45 V rising
# e-fold every 50 mV, and each of the two sink fingers 100 nA at any drain.
NFET = SimpleNamespace(kind="nfet", axes={"vsb": [0.0, 0.8]})
PFET = SimpleNamespace(kind="pfet", axes={"vsb": [0.0, 0.8]})
SECOND_STAGE = SimpleNamespace(drive_length=2.0, clamp_length=0.5, comparator_length=8.0, limit_fingers=8,
                               source_fingers=6, diode_fingers=4, hold_side=20.0, hold_count=2)


def law(lookup, length, vgs, vds, vsb=0.0, fingers=1):
    if lookup.kind == "pfet":
        return 1e-6 * max(vgs - 0.3, 0.0)
    return 60e-9 * math.exp((vgs - 0.45) / 0.05)


def clamp_drop(lookup, current, width, length, vsb=0.0):
    return 0.45 + 0.05 * math.log(current / 60e-9)


@pytest.fixture
def synthetic(monkeypatch):
    monkeypatch.setattr(peak, "current", law)
    monkeypatch.setattr(peak, "diode_vgs", clamp_drop)
    monkeypatch.setattr(peak, "sink_current", lambda corner, design, vb, vds, fingers=1, length=None: 100e-9 * fingers)
    return SimpleNamespace(name="tt_room", vdd=1.2, nfet=NFET, pfet=PFET)


# The pfet takes what the tail leaves of the 200 nA sink, which sets out1; vopa sits the clamp's drop below
@pytest.mark.parametrize("tail, out1, vopa", [(60e-9, 0.76, 0.31), (120e-9, 0.82, 0.82 - 0.45 - 0.05 * math.log(2))])
def test_the_clamp_holds_out1_a_diode_drop_above_vopa(synthetic, tail, out1, vopa):
    found = peak.charging(synthetic, SECOND_STAGE, 0.4, SimpleNamespace(tail_current=tail, fold=1.05))
    assert found == pytest.approx((out1, vopa), abs=1e-4)
    assert law(PFET, 2.0, 1.2 - found[0], 1.2 - found[1]) + tail == pytest.approx(200e-9, rel=1e-3)


# With out1 at the top the pfet carries 160 nA, so that the clamp carries 40 nA of the 60 nA tail
def test_out1_stops_at_the_first_stages_top(synthetic):
    out1, vopa = peak.charging(synthetic, SECOND_STAGE, 0.4, SimpleNamespace(tail_current=60e-9, fold=0.74))
    assert out1 == 0.74
    assert vopa == pytest.approx(0.29 - 0.05 * math.log(40 / 60), abs=1e-4)
    assert law(NFET, 0.5, out1 - vopa, out1 - vopa) == pytest.approx(40e-9, rel=1e-3)


@pytest.mark.parametrize("tail", [200e-9, 250e-9])
def test_a_tail_at_or_above_the_sink_is_refused(synthetic, tail):
    with pytest.raises(ModelError, match="not below the second stage's sink"):
        peak.charging(synthetic, SECOND_STAGE, 0.4, SimpleNamespace(tail_current=tail, fold=1.05))


def test_a_tail_just_below_the_sink_is_accepted(synthetic):
    out1, vopa = peak.charging(synthetic, SECOND_STAGE, 0.4, SimpleNamespace(tail_current=199e-9, fold=1.05))
    assert out1 == pytest.approx(0.899, abs=1e-4)


# TURN-ROUND BY HAND
# Each gate loads 1 fF per um of length and a MIM square 2 fF/um2, so that 210.5 fF on out1 falls 60 mV
# to where the pfet carries the sink, and the Miller capacitor and the clamp's gate, 50.5 fF, take vopa
# up 450 mV: 35.355 fC. The 60 nA limit charges 1.6 pF at 37.5 kV/s, and the pair's 0.5 uA/V turns
# that into 18.75 mA/s, short of its 40 nA tail.
def turning(monkeypatch, sink):
    monkeypatch.setattr(peak, "sink_current", sink)
    monkeypatch.setattr(peak, "gate_for", lambda lookup, length, target, vds, vsb=0.0, fingers=1, what="":
                        0.3 + target / 1e-6)
    monkeypatch.setattr(peak, "gate_load", lambda lookup, length, vgs, vds, vsb=0.0, fingers=1: length * 1e-15)
    corner = SimpleNamespace(name="tt_room", vdd=1.2, nfet=NFET, pfet=PFET,
                             passives=SimpleNamespace(capacitor=lambda side, count=1: count * side * side * 2e-15))
    stage = SimpleNamespace(vin=1.15, unit=30e-9, tail_current=40e-9, gm={"pair": 0.5e-6})
    return peak.turn_round(corner, SECOND_STAGE, 0.4, stage, (0.76, 0.30), 0.40, 150e-15)


def test_the_turn_round_by_hand(monkeypatch):
    found = turning(monkeypatch, lambda corner, design, vb, vds, fingers=1, length=None: 100e-9 * fingers)
    assert (found.switch, found.off) == pytest.approx((0.70, 0.75))
    assert found.charge * 1e15 == pytest.approx(35.355)
    assert found.time * 1e6 == pytest.approx(math.sqrt(2 * 35.355e-15 / 18.75e-3) * 1e6)


# Each sink finger carries 50 nA and 50 nA more per volt of drain. With vopa lifted to 0.75 V, where the
# stack turns off, the sink carries 175 nA, which the pfet carries with out1 at 0.725 V.
def test_the_turn_round_reads_the_sink_where_vopa_turns_the_stack_off(monkeypatch):
    found = turning(monkeypatch, lambda corner, design, vb, vds, fingers=1, length=None: 50e-9 * (1 + vds) * fingers)
    assert found.switch == pytest.approx(0.725)


# SIZING PICKS
def test_the_zero_resistor_takes_the_longest_need_in_either_order(monkeypatch):
    stages = {"a": SimpleNamespace(gm_id={"pair": 20.0}, unit=30e-9), "b": SimpleNamespace(gm_id={"pair": 25.0},
                                                                                          unit=20e-9)}
    monkeypatch.setattr(peak_sizing, "first_stage", lambda corner, design, vb, vin: stages[corner.name])
    design = SimpleNamespace(limit_fingers=3, source_fingers=3, diode_fingers=2)
    inputs = {name: SimpleNamespace(vb=0.4, highest=1.15) for name in stages}
    for order in (("a", "b"), ("b", "a")):
        contexts = {name: SimpleNamespace(name=name, passives=SimpleNamespace(resistor_length=lambda ohms: ohms / 1e4))
                    for name in order}
        _, _, _, corner = peak_sizing.zero_step(contexts, design, inputs)
        assert corner == "b"


# At drive 1/1 um no clamp gives the overdrive; at 1/2 um the 1/0.5 um clamp has no operating point, and
# the 1/4 um one leaves the least charge but misses the overdrive at sf_cold
def second_stages(charges):
    table = {(1.0, clamp): {"tt_room": (0.10, 10e-15), "sf_cold": (0.10, 10e-15)}
             for clamp in peak_sizing.CLAMP_LENGTHS}
    table[(2.0, 4.0)] = {"tt_room": (0.30, 5e-15), "sf_cold": (0.14, 5e-15)}
    table[(2.0, 8.0)] = {"tt_room": (0.30, 60e-15), "sf_cold": (0.30, 60e-15)}
    for clamp, found in charges.items():
        table[(2.0, clamp)] = {name: (0.30, charge) for name, charge in found.items()}

    def second_stage(contexts, design, inputs, wiring):
        key = (design.drive_length, design.clamp_length)
        if key not in table:
            raise ModelError(f"no operating point at {key}")
        return {name: table[key][name] for name in contexts}
    return second_stage


# The better clamp's worst charge is the lesser, though the other leaves less at tt_room
@pytest.mark.parametrize("better, other", [(1.0, 2.0), (2.0, 1.0)])
@pytest.mark.parametrize("order", [("tt_room", "sf_cold"), ("sf_cold", "tt_room")])
def test_the_clamp_with_the_least_worst_charge_is_picked(monkeypatch, better, other, order):
    charges = {better: {"tt_room": 45e-15, "sf_cold": 40e-15}, other: {"tt_room": 30e-15, "sf_cold": 50e-15}}
    monkeypatch.setattr(peak_sizing, "second_stage", second_stages(charges))
    contexts = {name: None for name in order}
    length, clamp, scores = peak_sizing.drive_step(contexts, peak_sizing.first_cut(), None, 0.15, 150e-15)
    assert (length, clamp) == (2.0, better)
    assert scores[(2.0, better)] == (0.30, 45e-15, "")
    assert scores[(2.0, 0.5)][2] == "no operating point at (2.0, 0.5)"


def test_clamps_of_equal_charge_go_to_the_shorter(monkeypatch):
    charges = {clamp: {"tt_room": 45e-15, "sf_cold": 40e-15} for clamp in (1.0, 2.0)}
    monkeypatch.setattr(peak_sizing, "second_stage", second_stages(charges))
    contexts = {"tt_room": None, "sf_cold": None}
    assert peak_sizing.drive_step(contexts, peak_sizing.first_cut(), None, 0.15, 150e-15)[:2] == (2.0, 1.0)


# The best margin is 300 mV, at drive 1/2 um, and drives 1/4 and 1/8 um have no operating point
def test_a_budget_at_the_best_margin_is_met(monkeypatch):
    monkeypatch.setattr(peak_sizing, "second_stage", second_stages({}))
    contexts = {"tt_room": None, "sf_cold": None}
    assert peak_sizing.drive_step(contexts, peak_sizing.first_cut(), None, 0.30, 150e-15)[:2] == (2.0, 8.0)


def test_a_budget_just_past_the_best_margin_is_refused(monkeypatch):
    monkeypatch.setattr(peak_sizing, "second_stage", second_stages({}))
    contexts = {"tt_room": None, "sf_cold": None}
    with pytest.raises(SizingError, match="no second-stage length and clamp give the charging pfet 300.1 mV"):
        peak_sizing.drive_step(contexts, peak_sizing.first_cut(), None, 0.3001, 150e-15)


def test_a_second_stage_without_an_operating_point_is_refused(monkeypatch):
    def nowhere(contexts, design, inputs, wiring):
        raise ModelError("no operating point")
    monkeypatch.setattr(peak_sizing, "second_stage", nowhere)
    with pytest.raises(SizingError, match="no second-stage length and clamp"):
        peak_sizing.drive_step({"tt_room": None}, peak_sizing.first_cut(), None, 0.15, 150e-15)


def test_a_hold_capacitor_above_its_range_is_refused():
    budgets = {"hold_cap_least_pf": 2.0, "hold_cap_most_pf": 4.0, "drift_mv": 45.0}
    with pytest.raises(SizingError, match="above its range"):
        peak_sizing.hold_step(None, 50e-12, budgets)


# RECORDS
def test_the_budget_table_has_a_row_a_corner_and_every_column():
    rows = peak_records.budget_rows({name: figures() for name in CONTEXTS})
    assert [row[0] for row in rows] == list(CONTEXTS)
    assert all(len(row) == len(peak_records.BUDGET_COLUMNS) for row in rows)


# PREDICTION CHECK TOLERANCES
@pytest.fixture(scope="module")
def tolerances():
    return specification.read(block.load("detector", ROOT), ROOT).tolerances


@pytest.mark.parametrize("figure", ["i_ota_ua", "i_output_ua", "i_follower_ua"])
@pytest.mark.parametrize("factor, passed", [(1.099, True), (1.101, False), (0.901, True), (0.899, False), (2.0, False)])
def test_each_branch_current_is_held_within_its_tolerance(tolerances, figure, factor, passed):
    results, missing = check.compare("ff_hot", {figure: 0.2 * factor}, {figure: 0.2}, {figure: tolerances[figure]})
    assert not missing and results[0].passed is passed


@pytest.mark.parametrize("measured, passed", [(-17.99, True), (-18.01, False), (-7.99, False), (-26.0, False)])
def test_the_leakage_is_held_within_5_pa_which_catches_a_factor_of_2_at_ff_hot(tolerances, measured, passed):
    results, _ = check.compare("ff_hot", {"leak_pa": -13.0}, {"leak_pa": measured}, {"leak_pa": tolerances["leak_pa"]})
    assert results[0].passed is passed


# 0.760 V predicted, and measured 11.9 or 12.1 mV to either side
@pytest.mark.parametrize("figure", ["out1_charging_v", "vopa_charging_v"])
@pytest.mark.parametrize("measured, passed", [(0.7481, True), (0.7479, False), (0.7719, True), (0.7721, False)])
def test_the_charging_levels_are_held_within_12_mv(tolerances, figure, measured, passed):
    results, missing = check.compare("tt_room", {figure: 0.760}, {figure: measured}, {figure: tolerances[figure]})
    assert not missing and results[0].passed is passed


# CHARGING AT TT_ROOM FROM THE TABLES
@pytest.fixture(scope="module")
def typical(tmp_path_factory):
    found = block.load("detector", ROOT)
    spec = specification.read(found, ROOT)
    folder = ROOT / "build" / "tables"
    tables.ensure(spec.corners["tt_room"], found.pdk, folder)
    corner = DETECTOR.context_of(spec, found.pdk, folder, tmp_path_factory.mktemp("passives"), "tt_room")
    design = DETECTOR.read(ROOT / "netlists" / "detector.spice")
    figures, detail = DETECTOR.predict(corner, design, DETECTOR.conditions_of(spec))
    stage = peak.first_stage(corner, design, detail["bias"].vb, figures["out_idle_v"])
    return corner, design, detail["bias"].vb, stage, figures


def test_the_check_predicts_the_charging_levels_at_the_idle_output(typical):
    corner, design, vb, stage, figures = typical
    assert (figures["out1_charging_v"], figures["vopa_charging_v"]) == peak.charging(corner, design, vb, stage)


# The tables read afresh at the model's levels: the clamp carries the tail, and the pfet what the tail
# leaves of the sink
def test_the_charging_levels_balance_the_second_stage_in_the_tables(typical):
    corner, design, vb, stage, _ = typical
    out1, vopa = peak.charging(corner, design, vb, stage)
    n, p, vdd = corner.nfet, corner.pfet, corner.vdd
    clamp = peak.FINGER * n.curve("id", design.clamp_length, [out1 - vopa], out1 - vopa,
                                  min(vopa, n.axes["vsb"][-1]))[0]
    drive = peak.FINGER * p.curve("id", design.drive_length, [vdd - out1], vdd - vopa)[0]
    sink = peak.SINK_FINGERS * peak.FINGER * n.curve("id", design.m1_length, [vb], vopa)[0]
    assert clamp / stage.tail_current == pytest.approx(1.0, abs=0.01)
    assert (drive + stage.tail_current) / sink == pytest.approx(1.0, abs=0.01)


# Half the tail moves out1 33 mV at tt_room, and twice the tail 255 mV, to the first stage's top
@pytest.mark.parametrize("factor", [0.5, 2.0])
def test_a_factor_of_2_in_the_tail_moves_out1_past_its_tolerance(typical, tolerances, factor):
    corner, design, vb, stage, _ = typical
    out1, _ = peak.charging(corner, design, vb, stage)
    moved, _ = peak.charging(corner, design, vb, dataclasses.replace(stage, tail_current=factor * stage.tail_current))
    assert abs(moved - out1) > tolerances["out1_charging_v"][1]


# FOLD SOURCES
def test_the_steered_share_by_hand():
    stage = SimpleNamespace(source_current=40e-9, tail_current=32e-9)
    assert peak.steered_share(stage) == pytest.approx(0.25)


def test_the_limit_copies_the_sources_diode_finger_by_finger():
    stage = SimpleNamespace(unit=30e-9)
    design = SimpleNamespace(limit_fingers=10, source_fingers=8, diode_fingers=6)
    assert peak.limit_current(stage, design) == pytest.approx(50e-9)


# Each trial's sources carry their fingers over the diode's of a 30 nA unit, against a 30 nA tail at tt_room
# and a tail that the corner scales at sf_cold
def source_stages(monkeypatch, order, cold_tail):
    tails = {"tt_room": 30e-9, "sf_cold": cold_tail}

    def stage(corner, design, vb, vin):
        if design.source_fingers == 1 and design.diode_fingers == 8:
            raise ModelError(f"{corner.name}: the OTA's sources carry less than half its tail")
        return SimpleNamespace(source_current=30e-9 * design.source_fingers / design.diode_fingers,
                               tail_current=tails[corner.name])

    monkeypatch.setattr(peak_sizing, "first_stage", stage)
    contexts = {name: SimpleNamespace(name=name) for name in order}
    inputs = {name: SimpleNamespace(vb=0.4, highest=1.15) for name in order}
    return contexts, inputs


# 4 over 3 carries 40 nA, a third to spare at tt_room, and 15.3 % or 14.9 % at sf_cold with a tail of 34.7 nA
# or 34.8 nA
@pytest.mark.parametrize("order", [("tt_room", "sf_cold"), ("sf_cold", "tt_room")])
@pytest.mark.parametrize("cold_tail, kept", [(34.7e-9, True), (34.8e-9, False)])
def test_sources_just_either_side_of_the_share_at_the_worst_corner(monkeypatch, order, cold_tail, kept):
    contexts, inputs = source_stages(monkeypatch, order, cold_tail)
    found, short = peak_sizing.source_options(contexts, peak_sizing.first_cut(), inputs, 0.15)
    assert ((4, 3) in found) == kept
    if not kept:
        assert short[(4, 3)] == (pytest.approx(40e-9 / 34.8e-9 - 1), "sf_cold")


def test_sources_without_an_operating_point_are_listed_short(monkeypatch):
    contexts, inputs = source_stages(monkeypatch, ("tt_room", "sf_cold"), 30e-9)
    found, short = peak_sizing.source_options(contexts, peak_sizing.first_cut(), inputs, 0.15)
    assert (1, 8) not in found
    assert short[(1, 8)] == (-math.inf, "tt_room: the OTA's sources carry less than half its tail")


def test_no_sources_that_keep_the_share_are_refused(monkeypatch):
    contexts, inputs = source_stages(monkeypatch, ("tt_room", "sf_cold"), 30e-9)
    with pytest.raises(SizingError, match="no sources in the search keep 800 % of the tail in the fold at every "
                                          "corner: the best keeps 700 % at tt_room"):
        peak_sizing.offset_step(contexts, peak_sizing.first_cut(), inputs, None, 3e-3, 8.0)
