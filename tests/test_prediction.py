import shutil
import subprocess
from pathlib import Path

import pytest

from quill_sizer import ngspice, sizing, specification, tables
from quill_sizer import block as blocks

ROOT = Path(__file__).resolve().parents[1]
DETECTOR = blocks.layer_module("detector", ROOT)


@pytest.fixture(scope="module")
def typical(tmp_path_factory):
    block = blocks.load("detector", ROOT)
    spec = specification.read(block, ROOT)
    tables.ensure(spec.corners["tt_room"], block.pdk, ROOT / "build" / "tables")
    folder = tmp_path_factory.mktemp("passives")
    context = DETECTOR.context_of(spec, block.pdk, ROOT / "build" / "tables", folder, "tt_room")
    return context, DETECTOR.conditions_of(spec), spec


def faulty_design(tmp_path):
    shutil.copytree(ROOT / "netlists", tmp_path / "netlists")
    subprocess.run(["patch", "-p1", "-s", "-i", str(ROOT / "tests" / "faults" / "m1_four_times_wider.patch")],
                   cwd=tmp_path, check=True)
    return DETECTOR.read(tmp_path / "netlists" / "detector.spice")


# THE SIZED NETLIST
def test_sized_netlist_meets_both_rows_at_tt_room(typical):
    context, conditions, spec = typical
    figures = DETECTOR.predict(context, DETECTOR.read(ROOT / "netlists" / "detector.spice"), conditions)[0]
    assert figures["cg_mv_per_db"] > spec.rows["conversion_gain"].low
    assert figures["avc_min_v"] > spec.rows["avc_headroom"].low


# THE WIDER M1 FAULT
# The tool predicts the faulty copy from its netlist: the output at 200 mV collapses, while the
# conversion gain by equation 4 rises, which is why the fault names avc_headroom.
def test_wider_m1_is_predicted_to_collapse_the_output(typical, tmp_path):
    context, conditions, spec = typical
    figures = DETECTOR.predict(context, faulty_design(tmp_path), conditions)[0]
    assert figures["avc_min_v"] < spec.rows["avc_headroom"].low


def test_wider_m1_is_predicted_to_raise_the_gain(typical, tmp_path):
    context, conditions, _ = typical
    clean = DETECTOR.predict(context, DETECTOR.read(ROOT / "netlists" / "detector.spice"), conditions)[0]
    faulty = DETECTOR.predict(context, faulty_design(tmp_path), conditions)[0]
    assert faulty["cg_mv_per_db"] > 1.5 * clean["cg_mv_per_db"]


# STALE TABLES
def test_a_table_of_another_ngspice_is_refused(typical, tmp_path, monkeypatch):
    _, _, spec = typical
    block = blocks.load("detector", ROOT)
    monkeypatch.setattr(ngspice, "version", lambda: "ngspice-0")
    with pytest.raises(sizing.SizingError, match="stale"):
        DETECTOR.context_of(spec, block.pdk, ROOT / "build" / "tables", tmp_path, "tt_room")
