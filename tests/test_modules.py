import ast
import dataclasses
from pathlib import Path

import pytest

from quill_sizer import block

ROOT = Path(__file__).resolve().parents[1]
SHARED = sorted((ROOT / "quill_sizer").glob("*.py"))
CIRCUITS = sorted(path for path in (ROOT / "quill_sizer" / "circuits").glob("*.py") if path.name != "__init__.py")
LONGEST = 800


def imported(path):
    found = set()
    for node in ast.walk(ast.parse(path.read_text())):
        if isinstance(node, ast.Import):
            found |= {alias.name for alias in node.names}
        elif isinstance(node, ast.ImportFrom) and node.module:
            found.add(node.module)
            found |= {f"{node.module}.{alias.name}" for alias in node.names}
    return found


# SHARED CODE AND CIRCUITS
@pytest.mark.parametrize("path", SHARED, ids=lambda path: path.name)
def test_a_shared_module_imports_no_circuit(path):
    assert not [name for name in imported(path) if name.startswith("quill_sizer.circuits")]


def circuit_of(name):
    """The circuit that a module under circuits/ belongs to: one split in two files stays one circuit."""
    return name.split(".")[-1].split("_")[0]


@pytest.mark.parametrize("path", CIRCUITS, ids=lambda path: path.name)
def test_a_circuit_imports_no_other_circuit(path):
    found = [name.removeprefix("quill_sizer.circuits.").split(".")[0] for name in imported(path)
             if name.startswith("quill_sizer.circuits.")]
    assert not [name for name in found if circuit_of(name) != circuit_of(path.stem)]


def test_an_import_of_another_circuit_is_found():
    assert circuit_of("avc") != circuit_of("peak_records") == circuit_of("peak")


def test_the_circuits_are_found():
    assert {path.stem for path in CIRCUITS} == {"avc", "bias", "peak", "peak_records", "peak_sizing"}


# MODULE LENGTH
def modules():
    return sorted([*(ROOT / "quill_sizer").rglob("*.py"), *(ROOT / "blocks").glob("*.py")])


@pytest.mark.parametrize("path", modules(), ids=lambda path: str(path.relative_to(ROOT)))
def test_no_module_passes_the_longest(path):
    assert len(path.read_text().splitlines()) <= LONGEST


# BLOCK LAYER
@pytest.fixture(scope="module")
def detector():
    return block.layer_module("detector", ROOT)


def test_the_design_joins_the_sizes_of_its_circuits_once_each(detector):
    parts = [base for base in detector.Design.__mro__[1:] if dataclasses.is_dataclass(base)
             and base.__module__.startswith("quill_sizer.circuits")]
    assert {base.__module__ for base in parts} == {circuit.__name__ for circuit in detector.CIRCUITS}
    names = [field.name for base in parts for field in dataclasses.fields(base)]
    assert len(names) == len(set(names))
    assert set(names) == {field.name for field in dataclasses.fields(detector.Design)}


def test_each_matched_device_and_instance_belongs_to_one_circuit(detector):
    roles = [role for circuit in detector.CIRCUITS for role in circuit.ROLES]
    instances = [name for circuit in detector.CIRCUITS for name in circuit.MODELS]
    assert len(roles) == len(set(roles)) and len(instances) == len(set(instances))
    assert list(detector.ROLES) == roles


def test_the_netlist_holds_the_circuits_in_their_order(detector):
    text = detector.text(detector.read(ROOT / "netlists" / "detector.spice"), "")
    order = [line.split()[1] for line in text.splitlines() if line.startswith(".subckt")]
    assert order == [circuit.SUBCIRCUIT for circuit in detector.CIRCUITS] + ["detector"]


def test_a_top_without_a_layer_is_refused(tmp_path):
    (tmp_path / "blocks").mkdir()
    (tmp_path / "blocks" / "detector.py").write_text("")
    found = block.Block("myamp", "sky130", "myamp", None, None, None)
    with pytest.raises(block.BlockError, match=r"no .*myamp\.py \(it sizes detector\)"):
        block.layer(found, tmp_path)
