import math
from pathlib import Path
from types import SimpleNamespace

import pytest

from quill_sizer import block, mismatch
from quill_sizer.circuits import peak, peak_records, peak_sizing
from quill_sizer.sizing import SizingError

ROOT = Path(__file__).resolve().parents[1]
DETECTOR = block.layer_module("detector", ROOT)
BUDGETS = {"ceiling_gap_v": 0.05, "overdrive_v": 0.15, "hold_leakage_pa": 20.0, "peak_ua": 1.5}
CONTEXTS = {name: SimpleNamespace(vdd=1.2) for name in ("tt_room", "fs_hot", "sf_hot", "ff_hot")}


def figures(ceiling=1.30, vin=1.15, overdrive=0.40, leakage=5e-12, current=0.4e-6):
    return peak.Figures(SimpleNamespace(vin=vin), ceiling, 0.05, overdrive, {"stack": leakage, "reset": 0.0},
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


# SIZING PICKS
def test_the_zero_resistor_takes_the_longest_need_in_either_order(monkeypatch):
    stages = {"a": SimpleNamespace(gm_id={"pair": 20.0}, unit=30e-9), "b": SimpleNamespace(gm_id={"pair": 25.0},
                                                                                          unit=20e-9)}
    monkeypatch.setattr(peak_sizing, "first_stage", lambda corner, design, vb, vin: stages[corner.name])
    design = SimpleNamespace(limit_fingers=3, source_fingers=2)
    inputs = {name: SimpleNamespace(vb=0.4, highest=1.15) for name in stages}
    for order in (("a", "b"), ("b", "a")):
        contexts = {name: SimpleNamespace(name=name, passives=SimpleNamespace(resistor_length=lambda ohms: ohms / 1e4))
                    for name in order}
        _, _, _, corner = peak_sizing.zero_step(contexts, design, inputs)
        assert corner == "b"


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
    from quill_sizer import specification
    return specification.read(block.load("detector", ROOT), ROOT).tolerances


@pytest.mark.parametrize("figure", ["i_ota_ua", "i_output_ua", "i_follower_ua"])
@pytest.mark.parametrize("factor, passed", [(1.099, True), (1.101, False), (0.901, True), (0.899, False), (2.0, False)])
def test_each_branch_current_is_held_within_its_tolerance(tolerances, figure, factor, passed):
    from quill_sizer import check
    results, missing = check.compare("ff_hot", {figure: 0.2 * factor}, {figure: 0.2}, {figure: tolerances[figure]})
    assert not missing and results[0].passed is passed


@pytest.mark.parametrize("measured, passed", [(-17.99, True), (-18.01, False), (-7.99, False), (-26.0, False)])
def test_the_leakage_is_held_within_5_pa_which_catches_a_factor_of_2_at_ff_hot(tolerances, measured, passed):
    from quill_sizer import check
    results, _ = check.compare("ff_hot", {"leak_pa": -13.0}, {"leak_pa": measured}, {"leak_pa": tolerances["leak_pa"]})
    assert results[0].passed is passed
