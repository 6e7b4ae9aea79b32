import re
from pathlib import Path

import pytest

from quill_sizer import block, corners, ngspice

ROOT = Path(__file__).resolve().parents[1]
LIMITS = ROOT / "signoff" / "detector.limits.toml"
CASES = ROOT / "tests" / "cases" / "limits"


@pytest.fixture(scope="module")
def pdk():
    return block.kit_path("sky130")


def sheet_resistance(header, name):
    for path in re.findall(r"^\.include (\S+parameters_res_\w+\.spice)$", header, re.M):
        for line in Path(path).read_text().splitlines():
            match = re.match(rf"\.param sw_sky130_fd_pr__{name}_rs = \{{([\d.]+)\+corner_factor\*(-?[\d.]+)\}}", line)
            if match:
                return float(match.group(1)) + float(match.group(2))
    raise AssertionError(f"no sheet resistance for {name}")


# PASSIVES OF THE LOCKED CORNERS
def test_ss_cold_takes_high_resistors(pdk):
    corner = corners.select(LIMITS, "ss_cold")
    assert sheet_resistance(corners.header(corner, pdk), "res_xhigh_po") == 2300


def test_ff_hot_takes_low_resistors(pdk):
    corner = corners.select(LIMITS, "ff_hot")
    assert sheet_resistance(corners.header(corner, pdk), "res_xhigh_po") == 1700


def test_sf_takes_nominal_passives(pdk):
    header = corners.header(corners.read(LIMITS)["sf_cold"], pdk)
    assert sheet_resistance(header, "res_xhigh_po") == 2000
    assert "parameters_fet_sf.spice" in header and "parameters_cap_nom.spice" in header


def test_header_order_and_temperature(pdk):
    header = corners.header(corners.read(LIMITS)["ss_cold"], pdk)
    includes = re.findall(r"^\.include \S+/(\w+)\.spice$", header, re.M)
    assert includes[:3] == ["parameters_fet_ss", "parameters_res_high", "parameters_cap_high"]
    assert includes[3] == "models_global"
    assert ".temp -40" in header and ".param vdd=1.2" in header


def test_every_locked_corner_has_a_header(pdk):
    table = corners.read(LIMITS)
    assert len(table) == 15
    for corner in table.values():
        assert all(path.is_file() for path in corners.files(corner, pdk))


# MISMATCH HEADER
def test_the_default_header_draws_no_mismatch(pdk):
    corner = corners.read(LIMITS)["tt_room"]
    header = corners.header(corner, pdk)
    assert header == corners.header(corner, pdk, mismatch=False)
    assert ".param MC_MM_SWITCH=0" in header.splitlines()
    assert "seed" not in header


def test_a_mismatch_header_is_the_sign_offs(pdk):
    corner = corners.read(LIMITS)["tt_room"]
    nominal = corners.header(corner, pdk).splitlines()
    drawn = corners.header(corner, pdk, mismatch=True, seed=7).splitlines()
    assert ".param MC_MM_SWITCH=1" in drawn and ".param MC_MM_SWITCH=0" not in drawn
    # The seed follows the model files and comes before the temperature, as in the sign-off's samples
    seed = drawn.index(".option seed=7")
    assert drawn[seed - 1].startswith(".include") and drawn[seed + 1] == ".temp 27"
    assert [line for line in drawn if line.startswith(".include")] == \
        [line for line in nominal if line.startswith(".include")]
    assert corners.files(corner, pdk) == [Path(line.split()[1]) for line in drawn if line.startswith(".include")]


@pytest.mark.parametrize("mismatch, seed", [(True, None), (True, 0), (True, "1"), (True, True), (False, 3)])
def test_a_mismatch_header_needs_a_seed_and_only_it(pdk, mismatch, seed):
    corner = corners.read(LIMITS)["tt_room"]
    with pytest.raises(corners.CornerError, match="seed"):
        corners.header(corner, pdk, mismatch=mismatch, seed=seed)


# SECOND SIMULATION
def resistance(header, folder):
    output = ngspice.run("* sheet\n" + header + "vr a 0 1\nxr a 0 0 sky130_fd_pr__res_xhigh_po w=0.69 l=69\n"
                         ".control\nop\nlet r = 1 / abs(i(vr))\necho \"r = $&r\"\n.endc\n.end\n", folder, "r.sp")
    match = re.search(r"^r = ([\d.e+-]+)$", output, re.M)
    assert match, output[-500:]
    return float(match.group(1))


def test_ss_cold_resistor_is_high_in_ngspice(pdk, tmp_path):
    table = corners.read(LIMITS)
    room = dict(vars(table["ss_cold"]), name="ss_warm", temp=27.0)
    high = resistance(corners.header(corners.Corner(**room), pdk), tmp_path)
    typical = resistance(corners.header(table["tt_room"], pdk), tmp_path)
    assert high / typical == pytest.approx(2300 / 2000, rel=0.01)


# BAD INPUT
def test_corner_not_in_the_limits_file():
    with pytest.raises(corners.CornerError, match="no corner tt_warm"):
        corners.select(LIMITS, "tt_warm")


def test_missing_limits_file(tmp_path):
    with pytest.raises(corners.CornerError, match="no limits file"):
        corners.read(tmp_path / "absent.toml")


def test_garbled_limits_file():
    with pytest.raises(corners.CornerError, match="garbled.toml"):
        corners.read(CASES / "garbled.toml")


def test_corner_without_process():
    with pytest.raises(corners.CornerError, match="has no process"):
        corners.read(CASES / "no_process.toml")


def test_unknown_process():
    with pytest.raises(corners.CornerError, match="unknown process 'xx'"):
        corners.read(CASES / "bad_process.toml")


def test_missing_model_file(tmp_path):
    corner = corners.read(LIMITS)["tt_room"]
    with pytest.raises(corners.CornerError, match="does not exist"):
        corners.header(corner, tmp_path)
