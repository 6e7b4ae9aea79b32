import importlib.util
import json
import re
import shutil
from pathlib import Path

import numpy as np
import pytest

from quill_sizer import block, cli, corners, ngspice, tables
from quill_sizer.lookup import Lookup
from quill_sizer.tables import Grid, TableError

ROOT = Path(__file__).resolve().parents[1]
LIMITS = ROOT / "signoff" / "detector.limits.toml"
POINTS = ROOT / "tests" / "cases" / "tables" / "points.json"
SMALL = Grid(lengths={"nfet_01v8_lvt": (0.5, 1.0), "pfet_01v8_lvt": (1.0,)},
             vgs=(0.0, 1.2, 0.3), vds=(0.0, 1.2, 0.6), vsb=(0.0, 0.4))


@pytest.fixture(scope="module")
def pdk():
    return block.kit_path("sky130")


@pytest.fixture
def copied_pdk(tmp_path, pdk):
    """A kit of our own whose model files a test may change."""
    models = Path("libs.tech") / "combined" / "continuous"
    (tmp_path / "sky130A" / models).mkdir(parents=True)
    for path in (pdk / models).glob("*.spice"):
        shutil.copy(path, tmp_path / "sky130A" / models / path.name)
    return tmp_path / "sky130A"


@pytest.fixture(scope="module")
def room(pdk):
    return tables.ensure(corners.select(LIMITS, "tt_room"), pdk, ROOT / "build" / "tables")


@pytest.fixture(scope="module")
def hot(pdk):
    return tables.ensure(corners.select(LIMITS, "ff_hot"), pdk, ROOT / "build" / "tables")


@pytest.fixture(scope="module")
def corner_table(pdk):
    loaded = {}

    def table(corner_name):
        if corner_name not in loaded:
            loaded[corner_name] = tables.ensure(corners.select(LIMITS, corner_name), pdk, ROOT / "build" / "tables")
        return loaded[corner_name]
    return table


def tt_room():
    return corners.select(LIMITS, "tt_room")


# SWEEP DECK
def test_deck_holds_one_instance_per_length_and_one_sweep_per_body_bias():
    deck = tables.sweep_deck(tt_room(), tables.GRID)
    for name, lengths in tables.GRID.lengths.items():
        found = re.findall(rf"^x{name}_\d+ .* sky130_fd_pr__{name} w=[\d.]+ l=([\d.]+)$", deck, re.M)
        assert [float(length) for length in found] == list(lengths)
    assert deck.count("\ndc vgs -0.6 1.2 0.025 vds 0 1.2 0.05\n") == len(tables.GRID.vsb)
    assert deck.count(".include") == 1


def test_every_grid_length_lies_in_its_bins():
    for name, lengths in tables.GRID.lengths.items():
        low, high = tables.device(name).length_range
        assert low <= min(lengths) and max(lengths) <= high


def test_every_jump_has_both_sides_in_the_grid():
    for name, lengths in tables.GRID.lengths.items():
        for jump in tables.device(name).jumps:
            assert jump in lengths and round(jump + 0.01, 9) in lengths


def test_a_length_outside_the_bins_is_refused():
    grid = Grid(lengths={"nfet_03v3_nvt": (0.5, 1.0)}, vgs=SMALL.vgs, vds=SMALL.vds, vsb=SMALL.vsb)
    with pytest.raises(TableError, match="length 1 um of nfet_03v3_nvt is outside its range"):
        tables.sweep_deck(tt_room(), grid)


def test_an_unknown_device_is_refused():
    grid = Grid(lengths={"nfet_01v8": (0.5,)}, vgs=SMALL.vgs, vds=SMALL.vds, vsb=SMALL.vsb)
    with pytest.raises(TableError, match="unknown device 'nfet_01v8'"):
        tables.sweep_deck(tt_room(), grid)


# BUILD AND RECORD
def test_small_table_records_its_origin(copied_pdk, tmp_path):
    table = tables.ensure(tt_room(), copied_pdk, tmp_path / "tables", SMALL)
    assert table.record["kit"] == "sky130A"
    assert table.record["corner"]["name"] == "tt_room" and table.record["corner"]["temp"] == 27
    assert table.record["ngspice"] == ngspice.version()
    assert table.record["devices"]["nfet_01v8_lvt"]["width_um"] == 1.0
    assert table.arrays["nfet_01v8_lvt.id"].shape == (2, 5, 3, 2)
    assert not (tmp_path / "tables" / "run" / "tt_room" / "sweep.raw").exists()


def test_pfet_is_stored_as_magnitudes(copied_pdk, tmp_path):
    table = tables.ensure(tt_room(), copied_pdk, tmp_path / "tables", SMALL)
    current = table.arrays["pfet_01v8_lvt.id"][0, 3, 1, 0]
    assert current > 1e-6 and table.arrays["pfet_01v8_lvt.vth"][0, 3, 1, 0] > 0.3
    assert table.arrays["pfet_01v8_lvt.cgs"][0, 3, 1, 0] > 0


def test_a_changed_model_file_forces_a_rebuild(copied_pdk, tmp_path):
    folder = tmp_path / "tables"
    first = tables.ensure(tt_room(), copied_pdk, folder, SMALL)
    assert tables.is_current(first.path, tables.record(tt_room(), copied_pdk, SMALL, ngspice.version()))

    resistors = copied_pdk / "libs.tech" / "combined" / "continuous" / "models_resistors.spice"
    resistors.write_text(resistors.read_text() + "* changed\n")
    expected = tables.record(tt_room(), copied_pdk, SMALL, ngspice.version())
    assert expected["models"] != first.record["models"]
    assert not tables.is_current(first.path, expected)
    assert tables.build_all([tt_room()], copied_pdk, folder, SMALL, report=lambda line: None) == [tt_room()]
    assert tables.load(first.path).record == expected


def test_a_build_counts_its_tables(copied_pdk, tmp_path):
    lines = []
    tables.build_all([tt_room()], copied_pdk, tmp_path / "tables", SMALL, jobs=1, report=lines.append)
    assert len(lines) == 1
    assert re.fullmatch(r"tables: tt_room built in \d+\.\d s \(1 of 1\)", lines[0])


def test_a_current_table_is_not_rebuilt(copied_pdk, tmp_path):
    folder = tmp_path / "tables"
    tables.ensure(tt_room(), copied_pdk, folder, SMALL)
    lines = []
    assert tables.build_all([tt_room()], copied_pdk, folder, SMALL, report=lines.append) == []
    assert lines == ["tables: tt_room is current"]


def test_another_ngspice_forces_a_rebuild(copied_pdk, tmp_path):
    table = tables.ensure(tt_room(), copied_pdk, tmp_path / "tables", SMALL)
    assert not tables.is_current(table.path, tables.record(tt_room(), copied_pdk, SMALL, "ngspice-44"))


def test_a_failed_run_leaves_no_table(copied_pdk, tmp_path):
    folder = tmp_path / "tables"
    tables.ensure(tt_room(), copied_pdk, folder, SMALL)
    fets = copied_pdk / "libs.tech" / "combined" / "continuous" / "models_fet.spice"
    fets.write_text(fets.read_text()[:200000])
    with pytest.raises(TableError, match="tt_room"):
        tables.build_all([tt_room()], copied_pdk, folder, SMALL, report=lambda line: None)
    assert list(folder.glob("*.npz")) == [] and list(folder.glob("*.partial")) == []


def test_a_missing_model_file_fails(copied_pdk, tmp_path):
    (copied_pdk / "libs.tech" / "combined" / "continuous" / "models_diodes.spice").unlink()
    with pytest.raises((TableError, corners.CornerError), match="models_diodes.spice"):
        tables.ensure(tt_room(), copied_pdk, tmp_path / "tables", SMALL)


def test_nested_includes_are_hashed(tmp_path):
    inner = tmp_path / "inner.spice"
    inner.write_text("* inner\n")
    outer = tmp_path / "outer.spice"
    outer.write_text(".include inner.spice\n")
    assert tables.included_files([outer]) == [outer, inner.resolve()]
    inner.unlink()
    with pytest.raises(TableError, match="inner.spice does not exist"):
        tables.included_files([outer])


# BAD TABLE FILES
def test_missing_table(tmp_path):
    with pytest.raises(TableError, match="no table"):
        tables.load(tmp_path / "tt_room.npz")


def test_truncated_table(copied_pdk, tmp_path):
    table = tables.ensure(tt_room(), copied_pdk, tmp_path / "tables", SMALL)
    data = table.path.read_bytes()
    table.path.write_bytes(data[:len(data) // 2])
    with pytest.raises(TableError, match="not a readable table"):
        tables.load(table.path)
    assert not tables.is_current(table.path, table.record)


def test_garbled_table(tmp_path):
    path = tmp_path / "tt_room.npz"
    path.write_text("garbage\n")
    with pytest.raises(TableError, match="not a readable table"):
        tables.load(path)


def test_table_without_an_array(copied_pdk, tmp_path):
    table = tables.ensure(tt_room(), copied_pdk, tmp_path / "tables", SMALL)
    arrays = dict(table.arrays)
    del arrays["pfet_01v8_lvt.gds"]
    tables.write(table.path, table.record, arrays)
    with pytest.raises(TableError, match="no array pfet_01v8_lvt.gds"):
        tables.load(table.path)


def test_table_of_another_format(copied_pdk, tmp_path):
    table = tables.ensure(tt_room(), copied_pdk, tmp_path / "tables", SMALL)
    tables.write(table.path, dict(table.record, format=0), table.arrays)
    with pytest.raises(TableError, match="not a table of format"):
        tables.load(table.path)


# COMMAND LINE
def test_tables_of_a_kit_not_known(tmp_path, monkeypatch, capsys):
    shutil.copytree(ROOT / "signoff", tmp_path / "signoff")
    shutil.copytree(ROOT / "netlists", tmp_path / "netlists")
    (tmp_path / "blocks").mkdir()
    shutil.copy(ROOT / "tests" / "cases" / "blocks" / "nokit.toml", tmp_path / "blocks" / "nokit.toml")
    monkeypatch.chdir(tmp_path)
    assert cli.main(["tables", "nokit"]) == 1
    assert capsys.readouterr().err.startswith("quill-sizer: kit 'nokit' is not known")
    assert not (tmp_path / "build").exists()


def test_tables_of_a_corner_not_known(capsys):
    assert cli.main(["tables", "detector", "--corner", "tt_warm", "--folder", "unused"]) == 1
    assert "no corner tt_warm" in capsys.readouterr().err
    assert not Path("unused").exists()


# COMMITTED POINTS
def test_table_reproduces_the_committed_points(room):
    committed = json.loads(POINTS.read_text())
    assert committed["corner"] == "tt_room"
    for point in committed["points"]:
        lookup = Lookup(room, point["device"])
        for quantity, value in point["values"].items():
            found = lookup.look_up(quantity, point["length"], point["vds"], point["vsb"], vgs=point["vgs"])
            assert found == pytest.approx(value, rel=1e-4), (point, quantity)


# SECOND SIMULATION
# Off the grid in width, length, VGS, VDS and VSB; each device is drawn as fingers of the table's width
OFF_GRID = [
    ("nfet_01v8_lvt", 3, 1.37, 0.512, 0.437, 0.13),
    ("pfet_01v8_lvt", 3, 2.3, 0.553, 0.611, 0.07),
    ("nfet_03v3_nvt", 2, 0.63, 0.213, 0.337, 0.27),
]


@pytest.mark.parametrize("corner_name", ["tt_room", "ff_hot"])
@pytest.mark.parametrize("name, fingers, length, vgs, vds, vsb", OFF_GRID, ids=[point[0] for point in OFF_GRID])
def test_lookup_against_an_operating_point(request, pdk, tmp_path, corner_name, name, fingers, length, vgs, vds, vsb):
    table = request.getfixturevalue("room" if corner_name == "tt_room" else "hot")
    corner = corners.select(LIMITS, corner_name)
    measured = tables.operating_point(corner, pdk, tmp_path, name, length, vgs, vds, vsb, fingers)
    lookup = Lookup(table, name)
    width = fingers * tables.device(name).width
    for quantity, value in measured.items():
        predicted = lookup.for_width(quantity, width, length, vds, vsb, vgs=vgs, fingers=fingers)
        assert predicted == pytest.approx(value, rel=0.02), quantity


def single_fingers(corner_name, pdk, folder, name, widths, length, vgs, vds, vsb):
    """ngspice's id, gm and gds of one finger of each width, from the finger width study's deck."""
    measured = finger_width_study().simulate(corners.select(LIMITS, corner_name), pdk, name,
                                             [(length, vgs, vds, vsb)], list(widths), folder)
    return [dict(zip(("id", "gm", "gds"), values)) for values in measured[0]]


# Where ngspice's figures per um moved most from the table's finger, at each edge of the lookup's
# finger window, in the run of studies/finger_width.py at all fifteen corners
WINDOW_EDGES = [
    ("nfet_01v8_lvt", "sf_hot", 0.99, 0.536, 0.534, 0.144, 0.206),
    ("pfet_01v8_lvt", "ss_cold", 0.995, 12.03, 0.795, 1.111, 0.136),
    ("nfet_03v3_nvt", "sf_cold", 1.96, 0.508, -0.129, 0.152, 0.049),
    ("nfet_03v3_nvt", "sf_cold", 2.04, 0.508, -0.129, 0.152, 0.049),
]


@pytest.mark.parametrize("name, corner_name, width, length, vgs, vds, vsb", WINDOW_EDGES,
                         ids=[f"{row[0]}-{row[2]:g}" for row in WINDOW_EDGES])
def test_lookup_at_an_edge_of_the_finger_window(corner_table, pdk, tmp_path, name, corner_name, width, length, vgs,
                                                vds, vsb):
    lookup = Lookup(corner_table(corner_name), name)
    at_finger, at_edge = single_fingers(corner_name, pdk, tmp_path, name, (lookup.finger, width), length, vgs, vds, vsb)
    for quantity in ("id", "gm", "gds"):
        finger_error = lookup.for_width(quantity, lookup.finger, length, vds, vsb, vgs=vgs) / at_finger[quantity] - 1
        edge_error = lookup.for_width(quantity, width, length, vds, vsb, vgs=vgs) / at_edge[quantity] - 1
        assert abs(edge_error - finger_error) <= 0.01, quantity


# The finger width study found the native device below its threshold, with the body at 0.4 V, read 5
# to 7 percent low at the table's own finger, against the 2 percent held above
@pytest.mark.xfail(strict=True, reason="the nfet_03v3_nvt table reads 5 to 7 percent low below threshold at "
                                       "L 0.52 um and VSB 0.404 V at sf_cold")
def test_native_device_below_threshold_in_body_bias(corner_table, pdk, tmp_path):
    name, length, vgs, vds, vsb = "nfet_03v3_nvt", 0.52, -0.071, 0.786, 0.404
    measured = tables.operating_point(corners.select(LIMITS, "sf_cold"), pdk, tmp_path, name, length, vgs, vds, vsb)
    lookup = Lookup(corner_table("sf_cold"), name)
    for quantity, value in measured.items():
        predicted = lookup.for_width(quantity, lookup.finger, length, vds, vsb, vgs=vgs)
        assert predicted == pytest.approx(value, rel=0.02), quantity


# One grid step wider than the 1 um lvt finger, where the next model bin stepped most
NEXT_BIN = [
    ("nfet_01v8_lvt", "0.99", 0.165, 0.607, 1.053, 0.403),
    ("pfet_01v8_lvt", "0.995", 1.322, 0.207, 0.962, 0.134),
]


@pytest.mark.parametrize("name, narrowest, length, vgs, vds, vsb", NEXT_BIN, ids=[row[0] for row in NEXT_BIN])
def test_one_step_past_the_wide_edge_is_refused(hot, pdk, tmp_path, name, narrowest, length, vgs, vds, vsb):
    at_finger, wider = single_fingers("ff_hot", pdk, tmp_path, name, (1.0, 1.005), length, vgs, vds, vsb)
    assert abs(wider["id"] / 1.005 / at_finger["id"] - 1) > 0.01
    with pytest.raises(TableError, match=f"finger width 1.005 um of {name} is outside {narrowest} um to 1 um,"):
        Lookup(hot, name).for_width("id", 1.005, length, vds, vsb, vgs=vgs)


def test_vgs_at_a_gm_id_against_an_operating_point(room, pdk, tmp_path):
    lookup = Lookup(room, "nfet_01v8_lvt")
    vgs = lookup.vgs(15.0, 1.37, 0.437, 0.13)
    measured = tables.operating_point(tt_room(), pdk, tmp_path, "nfet_01v8_lvt", 1.37, vgs, 0.437, 0.13)
    assert measured["gm"] / measured["id"] == pytest.approx(15.0, rel=0.02)


# FINGER WIDTH STUDY
def finger_width_study():
    spec = importlib.util.spec_from_file_location("finger_width", ROOT / "studies" / "finger_width.py")
    study = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(study)
    return study


def test_the_study_keeps_the_sign_of_the_worst_in_either_order():
    study = finger_width_study()
    errors = np.array([[0.01, -0.03], [-0.02, 0.005]])
    assert list(study.worst(errors)) == [-0.02, -0.03]
    assert list(study.worst(errors[::-1])) == [-0.02, -0.03]


def test_the_study_stops_the_window_just_past_the_limit():
    study = finger_width_study()
    drawn = [0.985, 0.99, 0.995, 1.0, 1.005]
    inside = np.array([0.011, 0.01, 0.004, 0.0, 0.03])[None, :, None]
    past = np.array([0.011, 0.0101, 0.004, 0.0, 0.009])[None, :, None]
    assert study.widest_within("nfet_01v8_lvt", drawn, [inside], 0.01) == (0.99, 1.0)
    assert study.widest_within("nfet_01v8_lvt", drawn, [inside, past], 0.01) == (0.995, 1.0)
    assert study.widest_within("nfet_01v8_lvt", drawn, [past, inside], 0.01) == (0.995, 1.0)


def test_the_study_fails_on_a_missing_or_garbled_print():
    study = finger_width_study()
    probe = "@m.xp0w{index}.msky130_fd_pr__nfet_01v8_lvt[{quantity}]"
    lines = [f"{probe.format(index=index, quantity=quantity)} = 1e-06" for index in range(2)
             for quantity in ("id", "gm", "gds")]
    assert study.read_log("\n".join(lines), "nfet_01v8_lvt", 1, 2, "log").shape == (1, 2, 3)
    with pytest.raises(ngspice.SpiceError, match=r"prints no @m.xp0w1.msky130_fd_pr__nfet_01v8_lvt\[gds\]"):
        study.read_log("\n".join(lines[:-1]), "nfet_01v8_lvt", 1, 2, "log")
    for garbled in ("nan", "1e-06)"):
        with pytest.raises(ngspice.SpiceError, match="not a number"):
            study.read_log("\n".join(lines[:-1] + [lines[-1].replace("1e-06", garbled)]), "nfet_01v8_lvt", 1, 2, "log")


# EXPORT
def test_export_reads_back_in_scipy_and_pygmid(copied_pdk, tmp_path):
    import pygmid
    import scipy.io

    table = tables.ensure(tt_room(), copied_pdk, tmp_path / "tables", SMALL)
    paths = tables.export_mat(table, tmp_path / "mat")
    path = tmp_path / "mat" / "tt_room_nfet_01v8_lvt.mat"
    assert path in paths

    ours = Lookup(table, "nfet_01v8_lvt").look_up("gm_id", 1.0, 0.6, 0.4, vgs=0.6)
    data = scipy.io.loadmat(path)["nfet_01v8_lvt"][0, 0]
    index = (1, 2, 1, 1)
    assert data["GM"][index] / data["ID"][index] == pytest.approx(ours, rel=1e-5)
    assert float(data["W"].squeeze()) == 1.0

    theirs = pygmid.Lookup(str(path)).look_up("GM_ID", L=1.0, VGS=0.6, VDS=0.6, VSB=0.4)
    assert float(np.squeeze(theirs)) == pytest.approx(ours, rel=1e-5)


def test_two_corners_export_into_one_folder(copied_pdk, tmp_path):
    both = [tt_room(), corners.select(LIMITS, "ff_hot")]
    folder = tmp_path / "tables"
    tables.build_all(both, copied_pdk, folder, SMALL, jobs=1, report=lambda line: None)
    written = []
    for corner in both:
        written += tables.export_mat(tables.load(tables.table_path(folder, corner.name)), tmp_path / "mat")
    assert len(written) == 2 * len(SMALL.lengths)
    assert sorted((tmp_path / "mat").iterdir()) == sorted(written)


def test_gate_capacitance_against_an_ac_simulation(room, pdk, tmp_path):
    # The gate current of a small AC signal gives the whole gate capacitance, overlap included
    deck = "\n".join([
        "* gate capacitance",
        ".include header.sp",
        "vgs gate 0 dc 0.6 ac 1",
        "vds drain 0 0.6",
        "xdevice drain gate 0 0 sky130_fd_pr__nfet_01v8_lvt w=1 l=1",
        ".control",
        "ac lin 1 1meg 1meg",
        "let capacitance = abs(imag(i(vgs))) / (2 * pi * 1e6)",
        'echo "capacitance = $&capacitance"',
        ".endc",
        ".end",
        ""])
    (tmp_path / "header.sp").write_text(corners.header(tt_room(), pdk))
    log = ngspice.run(deck, tmp_path)
    match = re.search(r"^capacitance = (\S+)$", log, re.M)
    assert match, "no capacitance in the log"
    measured = float(match.group(1))

    lookup = Lookup(room, "nfet_01v8_lvt")
    assert lookup.look_up("cgg_total", 1.0, 0.6, vgs=0.6) == pytest.approx(measured, rel=0.05)
    assert lookup.look_up("cgg", 1.0, 0.6, vgs=0.6) < 0.95 * measured
