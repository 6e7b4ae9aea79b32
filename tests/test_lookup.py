import math

import numpy as np
import pytest

from quill_sizer import tables
from quill_sizer.lookup import FINGER_WINDOW_NM, Lookup
from quill_sizer.tables import Table, TableError

THERMAL = 0.02585
SLOPE = 1.3
THRESHOLD = 0.45


def ekv_current(vgs, length, leakage=0.0):
    """Current per um of an EKV device with a threshold that falls with length, and a leakage floor."""
    threshold = THRESHOLD + 0.02 / length
    return 1e-6 / length * math.log1p(math.exp((vgs - threshold) / (2 * SLOPE * THERMAL))) ** 2 + leakage


def synthetic_table(device_name="nfet_01v8_lvt", lengths=(0.5, 1.0, 2.0), leakage=0.0, corner="tt_room", finger=1.0):
    """A table whose current follows the EKV model, with gm from its exact derivative."""
    grid = {"vgs": [-0.2, 1.2, 0.025], "vds": [0.0, 1.2, 0.1], "vsb": [0.0, 0.4]}
    vgs = np.round(np.arange(-0.2, 1.2001, 0.025), 9)
    vds = np.round(np.arange(0.0, 1.2001, 0.1), 9)
    vsb = np.array([0.0, 0.4])
    shape = (len(lengths), len(vgs), len(vds), len(vsb))
    arrays = {f"{device_name}.{quantity}": np.zeros(shape, dtype=np.float32) for quantity in tables.QUANTITIES}
    for l_index, length in enumerate(lengths):
        for g_index, gate in enumerate(vgs):
            current = ekv_current(gate, length, leakage)
            step = 1e-6
            gm = (ekv_current(gate + step, length) - ekv_current(gate - step, length)) / (2 * step)
            arrays[f"{device_name}.id"][l_index, g_index] = current
            arrays[f"{device_name}.gm"][l_index, g_index] = gm
            arrays[f"{device_name}.gds"][l_index, g_index] = current / 10
            arrays[f"{device_name}.cgg"][l_index, g_index] = 1e-15 * length
            arrays[f"{device_name}.vth"][l_index, g_index] = THRESHOLD + 0.02 / length
    record = {"format": tables.FORMAT, "corner": {"name": corner},
              "grid": dict(grid, lengths={device_name: list(lengths)}),
              "devices": {device_name: {"model": f"sky130_fd_pr__{device_name}", "width_um": finger}}}
    return Table(record, arrays, None)


def exact_vgs(gm_id, length):
    """VGS of the EKV device at a gm/ID, by hand: gm/ID = 2 / (2 n Ut) * s / ((1 + e^x) ln(1 + e^x))."""
    low, high = -0.1, 1.2
    for _ in range(80):
        middle = (low + high) / 2
        x = (middle - THRESHOLD - 0.02 / length) / (2 * SLOPE * THERMAL)
        ratio = 1 / (SLOPE * THERMAL) * math.exp(x) / ((1 + math.exp(x)) * math.log1p(math.exp(x)))
        low, high = (middle, high) if ratio > gm_id else (low, middle)
    return (low + high) / 2


# INTERPOLATION
def test_grid_point_is_returned_exactly():
    lookup = Lookup(synthetic_table(), "nfet_01v8_lvt")
    assert lookup.look_up("id", 1.0, 0.6, vgs=0.6) == pytest.approx(ekv_current(0.6, 1.0), rel=1e-6)


def test_between_grid_points_in_vgs_and_length():
    lookup = Lookup(synthetic_table(), "nfet_01v8_lvt")
    value = lookup.look_up("id", 1.0, 0.65, vsb=0.13, vgs=0.512)
    assert value == pytest.approx(ekv_current(0.512, 1.0), rel=0.002)


def test_vth_is_interpolated_in_length():
    lookup = Lookup(synthetic_table(), "nfet_01v8_lvt")
    assert lookup.look_up("vth", 1.0, 0.6, vgs=0.3) == pytest.approx(THRESHOLD + 0.02, abs=1e-6)


def test_width_scales_per_finger():
    lookup = Lookup(synthetic_table(), "nfet_01v8_lvt")
    one = lookup.look_up("gm", 1.0, 0.6, vgs=0.6)
    assert lookup.for_width("gm", 3.0, 1.0, 0.6, vgs=0.6, fingers=3) == pytest.approx(3 * one)
    assert lookup.for_width("gm_id", 3.0, 1.0, 0.6, vgs=0.6, fingers=3) == pytest.approx(
        lookup.look_up("gm_id", 1.0, 0.6, vgs=0.6))


# GM/ID AGAINST A HAND CALCULATION
@pytest.mark.parametrize("gm_id", [5.0, 12.0, 20.0])
def test_vgs_at_gm_id_matches_the_ekv_model(gm_id):
    lookup = Lookup(synthetic_table(), "nfet_01v8_lvt")
    assert lookup.vgs(gm_id, 1.0, 0.6) == pytest.approx(exact_vgs(gm_id, 1.0), abs=1e-3)


def test_density_at_gm_id_matches_the_ekv_model():
    lookup = Lookup(synthetic_table(), "nfet_01v8_lvt")
    expected = ekv_current(exact_vgs(12.0, 1.0), 1.0)
    assert lookup.look_up("id", 1.0, 0.6, gm_id=12.0) == pytest.approx(expected, rel=0.01)


def test_the_strong_inversion_crossing_is_taken():
    # A leakage floor makes gm/ID rise from zero, so 10 /V is crossed below and above the peak
    lookup = Lookup(synthetic_table(leakage=2e-9), "nfet_01v8_lvt")
    vgs, ratio = lookup.gm_id_curve(1.0, 0.6)
    peak = vgs[np.argmax(ratio)]
    rising = vgs[:np.argmax(ratio)][ratio[:np.argmax(ratio)] < 10]
    assert rising.size and rising[-1] < peak
    assert lookup.vgs(10.0, 1.0, 0.6) > peak


def test_the_peak_is_found_wherever_it_lies():
    low = Lookup(synthetic_table(leakage=1e-12), "nfet_01v8_lvt")
    high = Lookup(synthetic_table(leakage=1e-8), "nfet_01v8_lvt")
    low_vgs, low_ratio = low.gm_id_curve(1.0, 0.6)
    high_vgs, high_ratio = high.gm_id_curve(1.0, 0.6)
    assert low_vgs[np.argmax(low_ratio)] < high_vgs[np.argmax(high_ratio)]
    for lookup, ratio in ((low, low_ratio), (high, high_ratio)):
        with pytest.raises(TableError, match="is above the largest"):
            lookup.vgs(ratio.max() * 1.01, 1.0, 0.6)
        assert lookup.vgs(ratio.max() * 0.99, 1.0, 0.6) > 0


def test_gm_id_above_the_peak():
    lookup = Lookup(synthetic_table(), "nfet_01v8_lvt")
    with pytest.raises(TableError, match=r"gm/ID 40 /V is above the largest, 29\.\d /V"):
        lookup.vgs(40.0, 1.0, 0.6)


def test_gm_id_below_the_highest_vgs():
    lookup = Lookup(synthetic_table(), "nfet_01v8_lvt")
    with pytest.raises(TableError, match="highest VGS, 1.2 V"):
        lookup.vgs(0.5, 1.0, 0.6)


# LIMITS
@pytest.mark.parametrize("arguments, words", [
    ({"length": 25.0, "vds": 0.6, "vgs": 0.6}, "length 25 um of nfet_01v8_lvt is outside its range"),
    ({"length": 0.1, "vds": 0.6, "vgs": 0.6}, "binned from 0.15 um to 20 um"),
    ({"length": 2.5, "vds": 0.6, "vgs": 0.6}, r"length 2.5 um is outside the table .* \(0.5 um to 2 um\)"),
    ({"length": 1.0, "vds": 1.25, "vgs": 0.6}, r"VDS 1.25 V is outside the table .* \(0 V to 1.2 V\)"),
    ({"length": 1.0, "vds": 0.6, "vgs": -0.3}, r"VGS -0.3 V is outside the table .* \(-0.2 V to 1.2 V\)"),
    ({"length": 1.0, "vds": 0.6, "vsb": 0.41, "vgs": 0.6}, r"VSB 0.41 V is outside the table"),
])
def test_query_outside_the_grid(arguments, words):
    lookup = Lookup(synthetic_table(), "nfet_01v8_lvt")
    with pytest.raises(TableError, match=words):
        lookup.look_up("id", **arguments)


def test_query_just_inside_the_grid():
    lookup = Lookup(synthetic_table(), "nfet_01v8_lvt")
    assert lookup.look_up("id", 2.0, 1.2, vsb=0.4, vgs=1.2) > 0
    assert lookup.look_up("id", 0.5, 0.0, vsb=0.0, vgs=-0.2) > 0


def test_native_length_outside_its_bins():
    lookup = Lookup(synthetic_table("nfet_03v3_nvt", lengths=(0.5, 0.6, 0.61, 0.9)), "nfet_03v3_nvt")
    with pytest.raises(TableError, match="no model bin outside 0.5 um to 0.9 um"):
        lookup.look_up("id", 0.95, 0.6, vgs=0.3)


def test_length_across_a_model_jump():
    lookup = Lookup(synthetic_table("nfet_03v3_nvt", lengths=(0.5, 0.6, 0.61, 0.9)), "nfet_03v3_nvt")
    with pytest.raises(TableError, match="across the model's jump at 0.6 um"):
        lookup.look_up("id", 0.605, 0.6, vgs=0.3)
    assert lookup.look_up("id", 0.6, 0.6, vgs=0.3) > lookup.look_up("id", 0.61, 0.6, vgs=0.3)


# FINGER WINDOW
# Device, table's finger, a length inside the device's bins, and the narrowest and widest fingers
WINDOWS = [
    ("nfet_01v8_lvt", 1.0, 1.0, 0.99, 1.0),
    ("pfet_01v8_lvt", 1.0, 1.0, 0.995, 1.0),
    ("nfet_03v3_nvt", 2.0, 0.7, 1.96, 2.04),
]


def window_lookup(device_name, finger):
    lengths = (0.5, 0.6, 0.61, 0.9) if device_name == "nfet_03v3_nvt" else (0.5, 1.0, 2.0)
    return Lookup(synthetic_table(device_name, lengths=lengths, finger=finger), device_name)


@pytest.mark.parametrize("device_name, finger, length, narrowest, widest", WINDOWS, ids=[row[0] for row in WINDOWS])
def test_finger_just_inside_the_window(device_name, finger, length, narrowest, widest):
    lookup = window_lookup(device_name, finger)
    one = lookup.look_up("id", length, 0.6, vgs=0.6)
    for width in (narrowest, widest):
        assert lookup.for_width("id", width, length, 0.6, vgs=0.6) == pytest.approx(width * one)
        assert lookup.for_width("id", 3 * width, length, 0.6, vgs=0.6, fingers=3) == pytest.approx(3 * width * one)


@pytest.mark.parametrize("device_name, finger, length, narrowest, widest", WINDOWS, ids=[row[0] for row in WINDOWS])
def test_finger_just_outside_the_window(device_name, finger, length, narrowest, widest):
    lookup = window_lookup(device_name, finger)
    for width in (round(narrowest - 0.005, 3), round(widest + 0.005, 3)):
        with pytest.raises(TableError) as refused:
            lookup.for_width("id", width, length, 0.6, vgs=0.6)
        assert str(refused.value) == (f"finger width {width:g} um of {device_name} is outside {narrowest:g} um to "
                                      f"{widest:g} um, the window within 1 percent of the table's {finger:g} um finger")
        with pytest.raises(TableError, match=f"finger width {width:g} um"):
            lookup.for_width("id", 3 * width, length, 0.6, vgs=0.6, fingers=3)


@pytest.mark.parametrize("width, fingers, words", [
    (1.11, 1, "finger width 1.11 um of nfet_01v8_lvt is outside 0.99 um to 1 um"),
    (1.09, 1, "finger width 1.09 um of nfet_01v8_lvt is outside 0.99 um to 1 um"),
    (2.73, 3, "finger width 0.91 um"),
    (2.69, 3, "finger width 0.896667 um"),
])
def test_finger_of_the_old_ten_percent_window(width, fingers, words):
    lookup = Lookup(synthetic_table(), "nfet_01v8_lvt")
    with pytest.raises(TableError, match=words):
        lookup.for_width("id", width, 1.0, 0.6, vgs=0.6, fingers=fingers)


def test_finger_below_the_least_width():
    lookup = Lookup(synthetic_table(), "nfet_01v8_lvt")
    with pytest.raises(TableError, match="finger width 0.4 um of nfet_01v8_lvt is below its least, 0.42 um"):
        lookup.for_width("id", 1.2, 1.0, 0.6, vgs=0.6, fingers=3)


def test_every_device_has_a_window_on_the_grid():
    assert set(FINGER_WINDOW_NM) == set(tables.DEVICES)
    for narrower, wider in FINGER_WINDOW_NM.values():
        assert narrower >= 0 and wider >= 0 and narrower % 5 == 0 and wider % 5 == 0


def test_unknown_device():
    with pytest.raises(TableError, match="unknown device 'nfet_01v8'"):
        Lookup(synthetic_table(), "nfet_01v8")


def test_device_missing_from_the_table():
    with pytest.raises(TableError, match="the table of tt_room has no pfet_01v8_lvt"):
        Lookup(synthetic_table(), "pfet_01v8_lvt")


def test_unknown_output():
    with pytest.raises(TableError, match="unknown output 'beta'"):
        Lookup(synthetic_table(), "nfet_01v8_lvt").look_up("beta", 1.0, 0.6, vgs=0.6)


def test_vgs_and_gm_id_together():
    with pytest.raises(TableError, match="either vgs or gm_id"):
        Lookup(synthetic_table(), "nfet_01v8_lvt").look_up("id", 1.0, 0.6, vgs=0.6, gm_id=10.0)


def test_lengths_at_both_ends_of_a_jump():
    lookup = Lookup(synthetic_table("nfet_01v8_lvt", lengths=(0.45, 0.5, 0.51, 1.0)), "nfet_01v8_lvt")
    for length in (0.5, 0.51, 1.0):
        assert lookup.look_up("id", length, 0.6, vgs=0.6) == pytest.approx(ekv_current(0.6, length), rel=1e-6)
