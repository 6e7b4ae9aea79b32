import math
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

from quill_sizer import block as blocks
from quill_sizer import corners as corner_files

class SpecificationError(Exception):
    pass


def tag(value, scale):
    """A name for an amplitude or a frequency, with p for a decimal point: 20m, 1p2meg."""
    return f"{value * scale:g}".replace(".", "p")


@dataclass
class Row:
    name: str
    figure: str
    low: float
    high: float
    samples: int = 0


@dataclass
class Specification:
    rows: dict
    corners: dict
    conditions: dict
    budgets: dict
    tolerances: dict
    sampled: dict = field(default_factory=dict)
    sigma_tolerances: dict = field(default_factory=dict)


def _number(path, key, value):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise SpecificationError(f"{path}: key '{key}' must be a number")
    return float(value)


def _table(path, data, name, schema):
    if name not in data:
        raise SpecificationError(f"{path}: missing table '{name}'")
    table = data[name]
    if not isinstance(table, dict):
        raise SpecificationError(f"{path}: key '{name}' must be a table")
    result = {}
    for key, kind in schema.items():
        full = f"{name}.{key}"
        if key not in table:
            raise SpecificationError(f"{path}: missing key '{full}'")
        value = table[key]
        if kind is float:
            result[key] = _number(path, full, value)
        elif kind is str:
            if not isinstance(value, str):
                raise SpecificationError(f"{path}: key '{full}' must be a string")
            result[key] = value
        else:
            if not isinstance(value, list) or not value:
                raise SpecificationError(f"{path}: key '{full}' must be a list that is not empty")
            result[key] = [value_ if isinstance(value_, str) else _number(path, full, value_) for value_ in value]
    unknown = sorted(set(table) - set(schema))
    if unknown:
        raise SpecificationError(f"{path}: unknown key '{name}.{unknown[0]}'")
    return result


def _tolerances(path, data):
    if "tolerances" not in data or not isinstance(data["tolerances"], dict):
        raise SpecificationError(f"{path}: missing table 'tolerances'")
    tolerances = {}
    for kind, entries in data["tolerances"].items():
        if kind == "sigma":
            continue
        if kind not in ("absolute", "relative"):
            raise SpecificationError(f"{path}: unknown key 'tolerances.{kind}'")
        if not isinstance(entries, dict):
            raise SpecificationError(f"{path}: key 'tolerances.{kind}' must be a table")
        for figure, value in entries.items():
            number = _number(path, f"tolerances.{kind}.{figure}", value)
            if number <= 0:
                raise SpecificationError(f"{path}: key 'tolerances.{kind}.{figure}' must be positive")
            if figure in tolerances:
                raise SpecificationError(f"{path}: figure '{figure}' has two tolerances")
            tolerances[figure] = (kind, number)
    return tolerances


def _sigma_tolerances(path, data, sampled):
    """Relative tolerances of the predicted sigma of each mismatch row's figure against its samples."""
    entries = data["tolerances"].get("sigma")
    if not isinstance(entries, dict):
        raise SpecificationError(f"{path}: missing table 'tolerances.sigma'")
    figures = [row.figure.split(".")[-1] for row in sampled.values()]
    tolerances = {}
    for figure, value in entries.items():
        if figure not in figures:
            raise SpecificationError(f"{path}: key 'tolerances.sigma' names '{figure}', which no mismatch row reads")
        number = _number(path, f"tolerances.sigma.{figure}", value)
        if number <= 0:
            raise SpecificationError(f"{path}: key 'tolerances.sigma.{figure}' must be positive")
        tolerances[figure] = number
    missing = [figure for figure in figures if figure not in tolerances]
    if missing:
        raise SpecificationError(f"{path}: key 'tolerances.sigma' has no tolerance for '{missing[0]}'")
    return tolerances


def _rows(limits, names, sampled_names):
    try:
        data = tomllib.loads(Path(limits).read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise SpecificationError(f"{limits}: {error}") from None
    rows, sampled = {}, {}
    for entry in data.get("spec", []):
        name = entry.get("name")
        low, high = entry.get("min", -math.inf), entry.get("max", math.inf)
        if name in names and "samples" not in entry:
            rows[name] = Row(name, entry.get("figure", ""), float(low), float(high))
        elif name in sampled_names and isinstance(entry.get("samples"), int) and entry["samples"] > 0:
            sampled[name] = Row(name, entry.get("figure", ""), float(low), float(high), entry["samples"])
    missing = [name for name in (*names, *sampled_names) if name not in rows and name not in sampled]
    if missing:
        raise SpecificationError(f"{limits}: no row '{missing[0]}'")
    return rows, sampled


def read(block, root=".", layer=None):
    """The specification of a block that the tool sizes: its rows and corners from the limits file, and
    the conditions, budgets and tolerances of its block file, in the terms that its block layer names."""
    layer = layer or blocks.layer(block, root)
    path = Path(root) / "blocks" / f"{block.name}.toml"
    try:
        data = tomllib.loads(path.read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise SpecificationError(f"{path}: {error}") from None
    conditions = layer.conditions(path, _table(path, data, "conditions", layer.CONDITIONS))
    budgets = _table(path, data, "budgets", layer.BUDGETS)
    tolerances = _tolerances(path, data)
    try:
        corner_table = corner_files.read(block.limits)
    except corner_files.CornerError as error:
        raise SpecificationError(str(error)) from None
    for name in layer.corners_named(conditions):
        if name not in corner_table:
            raise SpecificationError(f"{path}: corner '{name}' is not in {block.limits}")
    expected = layer.figure_names(conditions)
    unknown = [figure for figure in tolerances if figure not in expected]
    if unknown:
        raise SpecificationError(f"{path}: key 'tolerances' names '{unknown[0]}', which the tool does not predict")
    missing = [figure for figure in expected if figure not in tolerances]
    if missing:
        raise SpecificationError(f"{path}: key 'tolerances' has no tolerance for '{missing[0]}'")
    rows, sampled = _rows(block.limits, layer.ROWS, layer.SAMPLED_ROWS)
    sigma_tolerances = _sigma_tolerances(path, data, sampled)
    return Specification(rows, corner_table, conditions, budgets, tolerances, sampled, sigma_tolerances)
