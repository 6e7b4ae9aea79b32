import math
import re
import shutil
from pathlib import Path

import numpy as np
import pytest

from quill_sizer import block, corners, mismatch, ngspice, tables
from quill_sizer.mismatch import Coefficients, MismatchError, Settings

ROOT = Path(__file__).resolve().parents[1]
LIMITS = ROOT / "signoff" / "detector.limits.toml"
CASES = ROOT / "tests" / "cases" / "mismatch"
TINY = Settings(pairs=6, decks=2, areas=((1.0, 1.0),))


@pytest.fixture(scope="module")
def pdk():
    return block.kit_path("sky130")


@pytest.fixture(scope="module")
def measured(pdk):
    """The coefficients beside the tables, measured again only when stale (about 6 s on two cores)."""
    folder = ROOT / "build" / "tables"
    mismatch.ensure(pdk, folder, corners.select(LIMITS, mismatch.ROOM.name), report=lambda line: None)
    return mismatch.results_of(folder)


def case(name, folder):
    shutil.copy(CASES / f"{name}.toml", Path(folder) / mismatch.FILE)
    return folder


# FIT BY HAND
def test_fit_of_synthetic_pairs_against_a_hand_calculation():
    samples = [
        # 1/1 um: sigma of 2, -2, 4, -4 mV is sqrt(40 / 3) = 3.6515 mV, so A_VT = 3.6515 mV um;
        # sigma of 1, -1, -1, 1 percent is sqrt(4 / 3) = 1.1547 percent, so A_beta = 1.1547 percent um
        (1.0, 1.0, np.array([2.0, -2.0, 4.0, -4.0]) * 1e-3, np.array([1.0, -1.0, -1.0, 1.0]) * 1e-2),
        # 2/2 um: sigma of 3, -3, 0, 0 mV is sqrt(18 / 3) = 2.4495 mV, so A_VT = 2 * 2.4495 = 4.8990 mV um;
        # sigma of 0.5, -0.5, 0.5, -0.5 percent is sqrt(1 / 3) = 0.57735 percent, so A_beta = 1.1547
        (2.0, 2.0, np.array([3.0, -3.0, 0.0, 0.0]) * 1e-3, np.array([0.5, -0.5, 0.5, -0.5]) * 1e-2),
    ]
    result = mismatch.fit(samples)
    small, large = result["areas"]
    assert small["sigma_vt_mv"] == pytest.approx(3.6515, abs=1e-4)
    assert small["a_vt_mv_um"] == pytest.approx(3.6515, abs=1e-4)
    assert large["sigma_vt_mv"] == pytest.approx(2.4495, abs=1e-4)
    assert large["a_vt_mv_um"] == pytest.approx(4.8990, abs=1e-4)
    assert small["a_beta_percent_um"] == pytest.approx(1.1547, abs=1e-4)
    assert large["a_beta_percent_um"] == pytest.approx(1.1547, abs=1e-4)
    # Pooled with three degrees of freedom each: sqrt((3 * 40/3 + 3 * 24) / 6) = sqrt(112 / 6) = 4.3205
    assert result["a_vt_mv_um"] == pytest.approx(4.3205, abs=1e-4)
    assert result["a_beta_percent_um"] == pytest.approx(1.1547, abs=1e-4)
    # sigma falls from 3.6515 to 2.4495 mV over four times the area: ln(0.67082) / ln(4) = -0.2880
    assert result["area_exponent_vt"] == pytest.approx(-0.2880, abs=1e-4)
    assert result["area_exponent_beta"] == pytest.approx(-0.5, abs=1e-9)
    # 1/1 um: the sum of the products is 2 + 2 - 4 - 4 = -4 (mV percent), over sqrt(40 * 4): -0.3162
    assert small["correlation"] == pytest.approx(-0.3162, abs=1e-4)


def test_pair_differences_by_hand():
    # VT 0.50 and 0.49 V, 10 and 11 uA, gm/ID 5 and 4.8 /V: ln(10 / 11) + 4.9 * 0.01 = -0.04631
    delta_vt, delta_beta = mismatch.pair_differences([0.50, 0.49], [10e-6, 11e-6], [50e-6, 52.8e-6])
    assert delta_vt[0] == pytest.approx(0.01)
    assert delta_beta[0] == pytest.approx(math.log(10 / 11) + 4.9 * 0.01, abs=1e-12)


def test_pair_differences_recover_the_current_factor_of_square_law_devices():
    gate, beta, vt = 0.9, np.array([1.0, 1.0, 1.0, 1.02]) * 1e-4, np.array([0.50, 0.51, 0.50, 0.50])
    current = beta / 2 * (gate - vt) ** 2
    delta_vt, delta_beta = mismatch.pair_differences(vt, current, beta * (gate - vt))
    assert delta_vt == pytest.approx([-0.01, 0.0])
    # The first pair differs in VT only; the gm/ID correction leaves a third-order 5e-6
    assert delta_beta[0] == pytest.approx(0.0, abs=1e-5)
    assert delta_beta[1] == pytest.approx(math.log(1 / 1.02), abs=1e-12)


def test_an_odd_device_is_not_a_pair():
    with pytest.raises(MismatchError, match="even number"):
        mismatch.pair_differences([0.5, 0.5, 0.5], [1e-6] * 3, [1e-5] * 3)


# AREA SCALING
def test_pelgrom_pairs_give_one_coefficient_at_every_area():
    draws = np.random.default_rng(5).standard_normal((2, 300))
    coefficient = 7.0e-3  # V um
    samples = [(width, length, draws[0] * coefficient / math.sqrt(width * length),
                draws[1] * 0.01 / math.sqrt(width * length)) for width, length in ((1.0, 1.0), (4.0, 4.0))]
    result = mismatch.fit(samples)
    expected = float(np.std(draws[0], ddof=1)) * coefficient * 1e3
    for area in result["areas"]:
        assert area["a_vt_mv_um"] == pytest.approx(expected, rel=1e-12)
    assert result["areas"][0]["sigma_vt_mv"] / result["areas"][1]["sigma_vt_mv"] == pytest.approx(4.0)
    assert result["a_vt_mv_um"] == pytest.approx(expected, rel=1e-12)
    assert result["area_exponent_vt"] == pytest.approx(-0.5, abs=1e-12)


def test_device_sigma_by_hand():
    coefficients = Coefficients(7.716, 2.0, 1.0)
    # 4 fingers of 1/2.4 um: W L m = 9.6 um2, sqrt(2 * 9.6) = 4.3818
    sigma = mismatch.device_sigma(coefficients, 1.0, 2.4, 4)
    assert sigma.vt_v == pytest.approx(7.716e-3 / 4.3818, rel=1e-4)  # 1.7609 mV
    assert sigma.beta == pytest.approx(0.02 / 4.3818, rel=1e-4)  # 0.4564 percent
    # At gm/ID 20 /V the two follow one draw: 20 * 1.7609 mV - 0.4564 percent = 3.0654 percent
    assert sigma.current(20.0) == pytest.approx(20 * 7.716e-3 / 4.3818 - 0.02 / 4.3818, rel=1e-4)
    # A schematic instance of m = 4 draws once, as one finger: sqrt(2 * 2.4) = 2.1909
    schematic = mismatch.device_sigma(coefficients, 1.0, 2.4, 4, separate_fingers=False)
    assert schematic.vt_v == pytest.approx(7.716e-3 / 2.1909, rel=1e-4)
    assert schematic.vt_v / sigma.vt_v == pytest.approx(2.0)


@pytest.mark.parametrize("width, length, fingers, words", [
    (0.0, 1.0, 1, "width must be positive"), (1.0, -1.0, 1, "length must be positive"),
    (1.0, 1.0, 0, "whole number of fingers"), (1.0, 1.0, 1.5, "whole number of fingers")])
def test_device_sigma_of_an_impossible_device(width, length, fingers, words):
    with pytest.raises(MismatchError, match=words):
        mismatch.device_sigma(Coefficients(7.7, 0.2), width, length, fingers)


# THE FILE
def test_a_file_reads_back(tmp_path):
    coefficients = mismatch.read(case("valid", tmp_path))
    assert coefficients == {"nfet_01v8_lvt": Coefficients(7.5, 0.25, -1.0),
                            "pfet_01v8_lvt": Coefficients(15.0, 2.0, 1.0)}


def test_written_results_read_back(tmp_path):
    record = {"format": mismatch.FORMAT, "kit": "sky130A", "settings": TINY.as_record()}
    results = {name: {"a_vt_mv_um": 7.0 + index, "a_beta_percent_um": 0.5, "correlation": 0.25,
                      "areas": [{"width_um": 1.0, "pairs": 6}]}
               for index, name in enumerate(mismatch.DEVICES)}
    mismatch.write(mismatch.path_of(tmp_path), record, results)
    assert mismatch.read(tmp_path)["pfet_01v8_lvt"] == Coefficients(8.0, 0.5, 0.25)
    assert mismatch.results_of(tmp_path)["nfet_01v8_lvt"]["areas"] == [{"width_um": 1.0, "pairs": 6}]
    assert mismatch.is_current(tmp_path, record)


def test_missing_file(tmp_path):
    with pytest.raises(MismatchError, match="no mismatch coefficients .*mismatch.toml: run quill-sizer tables"):
        mismatch.read(tmp_path)


@pytest.mark.parametrize("name, words", [
    ("garbled", "not a readable coefficient file"), ("other_format", "not a coefficient file of format 1"),
    ("no_pfet", "no coefficients of pfet_01v8_lvt"), ("zero", "nfet_01v8_lvt.a_vt_mv_um is zero"),
    ("text_coefficient", "pfet_01v8_lvt.a_beta_percent_um is not a coefficient")])
def test_a_bad_file_fails(tmp_path, name, words):
    with pytest.raises(MismatchError, match=words):
        mismatch.read(case(name, tmp_path))
    assert not mismatch.is_current(tmp_path, {"format": mismatch.FORMAT})


def test_a_stale_file_fails(tmp_path, pdk):
    with pytest.raises(MismatchError, match="are stale: run quill-sizer tables"):
        mismatch.read(case("valid", tmp_path), pdk)


def test_a_mismatch_error_is_a_table_error():
    assert issubclass(MismatchError, tables.TableError)


def test_the_room_corner_is_the_specifications():
    assert corners.select(LIMITS, "tt_room") == mismatch.ROOM


# THE KIT'S FORMULA
def test_the_kits_constants(pdk):
    # models_global.spice, one device: 5.456 mV um and 10.89 mV um
    assert mismatch.kit_constant(pdk, "nfet_01v8_lvt") == pytest.approx(5.456e-3)
    assert mismatch.kit_constant(pdk, "pfet_01v8_lvt") == pytest.approx(10.89e-3)
    assert mismatch.kit_pair_sigma(pdk, "nfet_01v8_lvt", 4.0, 4.0) == pytest.approx(math.sqrt(2) * 5.456e-3 / 4)


# SECOND SIMULATION
def thresholds(pdk, folder, instances, mismatch_seed=None):
    corner = corners.select(LIMITS, "tt_room")
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "header.sp").write_text(corners.header(corner, pdk, mismatch=mismatch_seed is not None,
                                                     seed=mismatch_seed))
    lines = ["* draws", ".include header.sp", "vg g 0 0.9", "vd d 0 0.6"]
    lines += [f"x{index} d g 0 0 sky130_fd_pr__nfet_01v8_lvt w=1 l=1 {extra}" for index, extra in enumerate(instances)]
    lines += [".control", "op"]
    lines += [f"print @m.x{index}.msky130_fd_pr__nfet_01v8_lvt[vth]" for index in range(len(instances))]
    lines += [".endc", ".end", ""]
    log = ngspice.run("\n".join(lines), folder, "draws.sp")
    return np.array([float(value) for value in re.findall(r"\[vth\] = (\S+)$", log, re.MULTILINE)])


def test_each_instance_draws_its_own_threshold_and_m_does_not_divide_it(pdk, tmp_path):
    nominal = thresholds(pdk, tmp_path / "nominal", [""] * 8)
    plain = thresholds(pdk, tmp_path / "plain", [""] * 8, 3)
    again = thresholds(pdk, tmp_path / "again", [""] * 8, 3)
    fingers = thresholds(pdk, tmp_path / "fingers", ["m=4"] * 8, 3)
    mult = thresholds(pdk, tmp_path / "mult", ["mult=4"] * 8, 3)
    assert len(nominal) == 8 and np.ptp(nominal) == 0
    assert len(set(np.round(plain, 9))) == 8  # a draw of its own for each instance
    assert np.array_equal(plain, again)  # the seed draws the same numbers again
    assert np.allclose(fingers - nominal, plain - nominal, rtol=0, atol=1e-9)  # m = 4 shifts as one finger
    assert np.allclose(mult - nominal, (plain - nominal) / 2, rtol=1e-3, atol=1e-8)  # the kit's mult divides


def test_a_tiny_measurement_is_written_and_then_current(pdk, tmp_path):
    corner = corners.select(LIMITS, "tt_room")
    folder = tmp_path / "tables"
    lines = []
    first = mismatch.ensure(pdk, folder, corner, TINY, report=lines.append)
    second = mismatch.ensure(pdk, folder, corner, TINY, report=lines.append)
    assert first == second and set(first) == set(mismatch.DEVICES)
    assert "built in" in lines[0] and lines[1].endswith("is current")
    assert mismatch.is_current(folder, mismatch.record(corner, pdk, ngspice.version(), TINY))
    assert not mismatch.is_current(folder, mismatch.record(corner, pdk, "ngspice-44", TINY))
    assert sorted(path.name for path in (folder / "run" / "mismatch").iterdir()) == ["deck_1", "deck_2"]
    # The operating point's VT difference is the kit's drawn difference, pair by pair
    for name, result in mismatch.results_of(folder).items():
        (area,) = result["areas"]
        assert area["pairs"] == 6
        assert area["largest_vt_error_mv"] < 0.01 * area["sigma_vt_mv"]
        assert area["sigma_drawn_mv"] == pytest.approx(area["sigma_vt_mv"], rel=0.01)


def test_a_failed_run_leaves_no_file(pdk, tmp_path, monkeypatch):
    folder = case("valid", tmp_path)

    def fails(*arguments, **keywords):
        raise ngspice.SpiceError("planted")

    monkeypatch.setattr(ngspice, "run", fails)
    with pytest.raises(MismatchError, match="mismatch deck 1: planted"):
        mismatch.build(pdk, folder, settings=TINY)
    assert not mismatch.path_of(folder).exists()


def test_an_area_outside_the_bins_is_refused(pdk, tmp_path):
    with pytest.raises(MismatchError, match="outside the bins of pfet_01v8_lvt"):
        mismatch.measure(pdk, tmp_path, settings=Settings(pairs=6, decks=2, areas=((1.0, 0.3),)))


@pytest.mark.parametrize("name", mismatch.DEVICES)
def test_measured_threshold_coefficient_against_the_kits_formula(measured, pdk, name):
    """Each area's A_VT within 15 percent of the kit's sqrt(2) * sw_mm_vth0, 200 pairs each (a sampling
    error of 5 percent), and the fit within 10 percent; a per-device figure would be 29 percent low."""
    result = measured[name]
    for area in result["areas"]:
        hand = mismatch.kit_pair_sigma(pdk, name, area["width_um"], area["length_um"]) * 1e3
        assert area["pairs"] == 200
        assert area["sigma_vt_mv"] == pytest.approx(hand, rel=0.15)
        assert area["sigma_drawn_mv"] == pytest.approx(area["sigma_vt_mv"], rel=0.01)
    assert result["a_vt_mv_um"] == pytest.approx(math.sqrt(2) * mismatch.kit_constant(pdk, name) * 1e3, rel=0.10)
    assert abs(result["area_exponent_vt"] + 0.5) < 0.1
