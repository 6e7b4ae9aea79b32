import math
from pathlib import Path

import numpy as np
import pytest

from quill_sizer import block, devices, mismatch_stage, symbolic, tables
from quill_sizer.circuits import avc, bias, peak_sizing
from quill_sizer.lookup import Lookup
from quill_sizer.passives import Passives
from quill_sizer.tables import Table

TRANSCONDUCTANCE = 200e-6
THRESHOLD = 0.3
OVERDRIVE = 0.3
LENGTH = 2.0
FINGERS = 4
LOAD_OHMS = 25e3
VDD = 1.2

DETECTOR = block.layer_module("detector", Path(__file__).resolve().parents[1])


def square_law(vgs):
    """Current per um of an ideal square-law device of length LENGTH, with a small floor below threshold."""
    return TRANSCONDUCTANCE / 2 / LENGTH * max(vgs - THRESHOLD, 0.0) ** 2 + 1e-15


def square_law_table():
    vgs = np.round(np.arange(-0.2, 1.2001, 0.025), 9)
    vds = np.round(np.arange(0.0, 1.2001, 0.1), 9)
    vsb = np.array([0.0, 0.4])
    lengths = (1.0, LENGTH, 4.0)
    shape = (len(lengths), len(vgs), len(vds), len(vsb))
    arrays = {f"nfet_01v8_lvt.{quantity}": np.zeros(shape, dtype=np.float64) for quantity in tables.QUANTITIES}
    for index, length in enumerate(lengths):
        for row, gate in enumerate(vgs):
            scale = LENGTH / length
            arrays["nfet_01v8_lvt.id"][index, row] = square_law(gate) * scale
            arrays["nfet_01v8_lvt.gm"][index, row] = TRANSCONDUCTANCE / length * max(gate - THRESHOLD, 0.0) + 1e-15
            arrays["nfet_01v8_lvt.gds"][index, row] = 1e-15
            arrays["nfet_01v8_lvt.vth"][index, row] = THRESHOLD
    record = {"format": tables.FORMAT, "corner": {"name": "tt_room"},
              "grid": {"vgs": [-0.2, 1.2, 0.025], "vds": [0.0, 1.2, 0.1], "vsb": [0.0, 0.4],
                       "lengths": {"nfet_01v8_lvt": list(lengths)}},
              "devices": {"nfet_01v8_lvt": {"model": "sky130_fd_pr__nfet_01v8_lvt", "width_um": 1.0}}}
    return Table(record, arrays, None)


@pytest.fixture(scope="module")
def corner():
    # One ohm per um of resistor, so that a length in um is the resistance in ohms, and capacitors so
    # large that the whole tone reaches M1's gate and none reaches the replica.
    passives = Passives("tt_room", ohms_fixed=0.0, ohms_per_um=1.0, farads_per_um2=1e-9, side_growth=0.0)
    return devices.Corner("tt_room", VDD, Lookup(square_law_table(), "nfet_01v8_lvt"), None, passives, DETECTOR.ROLES)


@pytest.fixture(scope="module")
def design():
    return DETECTOR.Design(unit_length=1.0, reference_ratio=8, reference_length=1e6, mirror_length=8.0,
                           mirror_fingers=5, output_fingers=2, leak_length=20.0, sense_fingers=4, sense_length=1.0,
                           kick_length=1.0, m1_length=LENGTH, m1_fingers=FINGERS, replica_fingers=1,
                           bias_cap_side=100.0, bias_resistor_length=1e7, couple_side=100.0, couple_count=1,
                           load_length=LOAD_OHMS, drain_cap_side=1.0, drain_cap_count=1, filter_length=1.0,
                           filter_cap_side=1e-4, **vars(peak_sizing.first_cut()))


@pytest.fixture(scope="module")
def state():
    bias_current = TRANSCONDUCTANCE / 2 / LENGTH * OVERDRIVE ** 2
    return bias.Point(reference=bias_current, nodes={}, replica=bias_current, vb=THRESHOLD + OVERDRIVE)


def beta():
    return TRANSCONDUCTANCE * FINGERS / LENGTH


# HAND CHECK OF THE CONVERSION GAIN
def test_conversion_gain_matches_the_derivation_for_a_square_law(corner, design, state):
    low = avc.operating(corner, design, state, 0.02, 2e6)
    high = avc.operating(corner, design, state, 0.2, 2e6)
    predicted = (low.output - high.output) / 20 * 1e3
    by_hand = symbolic.conversion_gain_mv_per_db(beta() * LOAD_OHMS, 0.02, 0.2)
    assert predicted == pytest.approx(by_hand, rel=0.02)


def test_hand_gain_by_the_equation_itself(corner, design, state):
    # (1/2) * beta * rL * (Va_max^2 - Va_min^2) / 2 over 20 dB
    by_hand = 0.5 * beta() * LOAD_OHMS * (0.2 ** 2 - 0.02 ** 2) / 2 / 20 * 1e3
    assert symbolic.conversion_gain_mv_per_db(beta() * LOAD_OHMS, 0.02, 0.2) == pytest.approx(by_hand, rel=1e-9)


def test_output_level_matches_the_mean_of_the_square_law(corner, design, state):
    point = avc.operating(corner, design, state, 0.2, 2e6)
    by_hand = VDD - LOAD_OHMS * beta() / 2 * (OVERDRIVE ** 2 + 0.2 ** 2 / 2)
    assert point.output == pytest.approx(by_hand, abs=2e-3)


# SMALL-AMPLITUDE DROP
@pytest.mark.parametrize("amplitude", [0.02, 0.05])
def test_small_drop_matches_a_hand_calculation(corner, design, state, amplitude):
    idle = avc.operating(corner, design, state, 0.0, 2e6)
    predicted = avc.small_drop(corner, design, idle, amplitude)
    by_hand = 0.5 * beta() * LOAD_OHMS * amplitude ** 2 * 0.5
    assert predicted == pytest.approx(by_hand, rel=0.02)


def test_small_drop_uses_the_derived_mean_of_cos_squared(corner, design, state, monkeypatch):
    idle = avc.operating(corner, design, state, 0.0, 2e6)
    derived = avc.small_drop(corner, design, idle, 0.05)
    monkeypatch.setattr(symbolic, "cos_squared_mean", lambda: 1)
    assert avc.small_drop(corner, design, idle, 0.05) == pytest.approx(2 * derived, rel=1e-9)


def test_small_drop_agrees_with_the_full_average(corner, design, state):
    idle = avc.operating(corner, design, state, 0.0, 2e6)
    point = avc.operating(corner, design, state, 0.05, 2e6)
    assert idle.output - point.output == pytest.approx(avc.small_drop(corner, design, idle, 0.05), rel=0.02)


# FILTER
def test_single_pole_settling_matches_its_time_constant(corner, design):
    # With Rf and Cf negligible the ladder is RL with Cd, which settles to 1 % in ln(100) time constants
    constant = LOAD_OHMS * corner.passives.capacitor(design.drain_cap_side)
    assert avc.settling(corner, design, 0.01) == pytest.approx(math.log(100) * constant, rel=0.02)


def test_ripple_of_a_single_pole(corner, design):
    capacitance = corner.passives.capacitor(design.drain_cap_side)
    frequency = 1e4
    impedance = LOAD_OHMS / abs(1 + 2j * math.pi * frequency * LOAD_OHMS * capacitance)
    assert avc.ripple_of(corner, design, [1e-6], frequency) == pytest.approx(2 * 1e-6 * impedance, rel=0.01)


def test_settling_that_never_ends_fails(corner, design):
    slow = design.but(load_length=1e9)
    with pytest.raises(devices.ModelError, match="does not settle"):
        avc.settling(corner, slow, 0.01)


# MISMATCH OF M1
# A threshold shift dv of M1 with the square law moves the output at 200 mV by
# RL * beta * Vov * dv, since the tone's mean term does not depend on the threshold.
def test_a_threshold_shift_of_m1_moves_the_output_by_hand(corner, design, state):
    shift = 0.005
    moved = avc.operating(corner.but(m1=(shift, 1.0)), design, state, 0.2, 2e6).output
    plain = avc.operating(corner, design, state, 0.2, 2e6).output
    by_hand = LOAD_OHMS * beta() * OVERDRIVE * shift
    assert moved - plain == pytest.approx(by_hand - LOAD_OHMS * beta() / 2 * shift ** 2, rel=0.03)


# A current factor 1 + f of M1 scales the drop from vdd by the same factor
def test_a_current_factor_of_m1_scales_the_drop(corner, design, state):
    moved = avc.operating(corner.but(m1=(0.0, 1.1)), design, state, 0.2, 2e6).output
    plain = avc.operating(corner, design, state, 0.2, 2e6).output
    assert VDD - moved == pytest.approx(1.1 * (VDD - plain), rel=1e-3)


def test_a_shift_of_one_role_leaves_the_others_alone(corner):
    shifted = corner.but(m1=(0.01, 1.0))
    assert shifted.device("replica") is corner.nfet
    assert shifted.device("m1").threshold == 0.01
    assert corner.shifts == {}


def test_role_sigma_divides_by_the_root_of_all_fingers(design):
    class Coefficient:
        a_vt_mv_um, a_beta_percent_um, correlation = 8.0, 0.0, 0.0

    def device_sigma(coefficients, width, length, fingers):
        return coefficients.a_vt_mv_um * 1e-3 / math.sqrt(2 * width * length * fingers)

    coefficients = {"nfet_01v8_lvt": Coefficient, "pfet_01v8_lvt": Coefficient}
    sigmas = mismatch_stage.role_sigmas(DETECTOR.matched(design), coefficients, device_sigma)
    assert sigmas["m1"] == pytest.approx(8e-3 / math.sqrt(2 * LENGTH * FINGERS))
    assert sigmas["replica"] == pytest.approx(8e-3 / math.sqrt(2 * LENGTH))
