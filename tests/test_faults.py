import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
PATCHES = sorted((ROOT / "tests" / "faults").glob("*.patch"))


def test_every_fault_has_a_patch():
    assert [patch.stem for patch in PATCHES] == ["drop_half_average", "hold_capacitor_opened", "m1_four_times_wider",
                                                 "ota_inputs_shorted", "startup_removed"]


@pytest.mark.parametrize("patch", PATCHES, ids=lambda path: path.stem)
def test_patch_says_it_is_a_test_bug(patch):
    assert patch.read_text().startswith("Deliberate test bug:")


@pytest.mark.parametrize("patch", PATCHES, ids=lambda path: path.stem)
def test_patch_applies_to_the_current_tree(patch, tmp_path):
    for folder in ("netlists", "quill_sizer"):
        shutil.copytree(ROOT / folder, tmp_path / folder)
    result = subprocess.run(["patch", "-p1", "--dry-run", "-i", str(patch)], cwd=tmp_path,
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stdout


def test_a_stale_patch_is_refused(tmp_path):
    shutil.copytree(ROOT / "netlists", tmp_path / "netlists")
    netlist = tmp_path / "netlists" / "detector.spice"
    line = next(line for line in netlist.read_text().splitlines() if line.startswith("xm1 "))
    netlist.write_text(netlist.read_text().replace(line, re.sub(r" l=(\S+)", " l=9.9", line)))
    result = subprocess.run(["patch", "-p1", "--dry-run", "-i", str(PATCHES[0])], cwd=tmp_path,
                            capture_output=True, text=True)
    assert result.returncode != 0
