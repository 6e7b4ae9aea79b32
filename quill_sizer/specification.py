import math
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

from quill_sizer import corners as corner_files

ROWS = ("conversion_gain", "avc_headroom", "ripple", "frequency_flatness", "supply_current")
SAMPLED_ROWS = ("conversion_gain_mismatch", "avc_headroom_mismatch")

CONDITIONS = {
    "gain_amplitudes_mv": list,
    "gain_frequency_mhz": float,
    "headroom_amplitude_mv": float,
    "headroom_frequencies_mhz": list,
    "flatness_amplitude_mv": float,
    "flatness_frequencies_mhz": list,
    "ripple_amplitude_mv": float,
    "ripple_frequency_mhz": float,
    "small_amplitudes_mv": list,
    "settling_percent": float,
    "check_corners": list,
    "current_corner": str,
}

BUDGETS = {
    "top_gap_v": float,
    "typical_output_200m_v": float,
    "highpass_khz": float,
    "gate_loss_percent": float,
    "replica_tone_mv": float,
    "ripple_mv": float,
    "settling_us": float,
    "reference_ua": float,
    "replica_ua": float,
    "avc_ua": float,
    "startup_sense_ratio": float,
    "gate_wiring_ff": float,
}


# Figures that the tool predicts and checks at every condition, besides those of each small amplitude
FIGURES = ("out_idle_v", "cg_mv_per_db", "avc_min_v", "flatness_mv", "flatness_200m_mv", "ripple_mv", "settling_us",
           "i_reference_ua", "i_startup_ua", "i_replica_ua", "i_avc_ua")


class SpecificationError(Exception):
    pass


def tag(value, scale):
    """A name for an amplitude or a frequency, with p for a decimal point: 20m, 1p2meg."""
    return f"{value * scale:g}".replace(".", "p")


def figure_names(conditions):
    names = list(FIGURES)
    for amplitude in conditions["small_amplitudes"]:
        names += [f"out_{tag(amplitude, 1e3)}m_v", f"drop_{tag(amplitude, 1e3)}m_mv"]
    names.append(f"out_{tag(conditions['gain_amplitudes'][1], 1e3)}m_v")
    return names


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

    def tones(self):
        """Every (amplitude, frequency) at which the AVC is predicted, in volts and hertz."""
        c = self.conditions
        gain = c["gain_frequency"]
        found = {(amplitude, gain) for amplitude in c["gain_amplitudes"] + c["small_amplitudes"]}
        found |= {(c["headroom_amplitude"], frequency) for frequency in c["headroom_frequencies"]}
        found |= {(amplitude, frequency) for amplitude in (c["flatness_amplitude"], c["headroom_amplitude"])
                  for frequency in c["flatness_frequencies"]}
        found.add((c["ripple_amplitude"], c["ripple_frequency"]))
        return sorted(found)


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


def _conditions(path, raw):
    for key in ("gain_amplitudes_mv", "flatness_frequencies_mhz"):
        if len(raw[key]) != 2:
            raise SpecificationError(f"{path}: key 'conditions.{key}' must hold two values")
    for key in ("check_corners",):
        if not all(isinstance(value, str) for value in raw[key]):
            raise SpecificationError(f"{path}: key 'conditions.{key}' must hold corner names")
    for key, value in raw.items():
        if isinstance(value, list) and key != "check_corners":
            if not all(isinstance(number, float) and number > 0 for number in value):
                raise SpecificationError(f"{path}: key 'conditions.{key}' must hold positive numbers")
        elif isinstance(value, float) and value <= 0:
            raise SpecificationError(f"{path}: key 'conditions.{key}' must be positive")
    low, high = raw["gain_amplitudes_mv"]
    if low >= high:
        raise SpecificationError(f"{path}: key 'conditions.gain_amplitudes_mv' must rise")
    return {
        "gain_amplitudes": [low * 1e-3, high * 1e-3],
        "gain_frequency": raw["gain_frequency_mhz"] * 1e6,
        "headroom_amplitude": raw["headroom_amplitude_mv"] * 1e-3,
        "headroom_frequencies": [value * 1e6 for value in raw["headroom_frequencies_mhz"]],
        "flatness_amplitude": raw["flatness_amplitude_mv"] * 1e-3,
        "flatness_frequencies": [value * 1e6 for value in raw["flatness_frequencies_mhz"]],
        "ripple_amplitude": raw["ripple_amplitude_mv"] * 1e-3,
        "ripple_frequency": raw["ripple_frequency_mhz"] * 1e6,
        "small_amplitudes": [value * 1e-3 for value in raw["small_amplitudes_mv"]],
        "settling_fraction": raw["settling_percent"] / 100,
        "check_corners": raw["check_corners"],
        "current_corner": raw["current_corner"],
    }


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


def _rows(limits):
    try:
        data = tomllib.loads(Path(limits).read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise SpecificationError(f"{limits}: {error}") from None
    rows, sampled = {}, {}
    for entry in data.get("spec", []):
        name = entry.get("name")
        low, high = entry.get("min", -math.inf), entry.get("max", math.inf)
        if name in ROWS and "samples" not in entry:
            rows[name] = Row(name, entry.get("figure", ""), float(low), float(high))
        elif name in SAMPLED_ROWS and isinstance(entry.get("samples"), int) and entry["samples"] > 0:
            sampled[name] = Row(name, entry.get("figure", ""), float(low), float(high), entry["samples"])
    missing = [name for name in ROWS + SAMPLED_ROWS if name not in rows and name not in sampled]
    if missing:
        raise SpecificationError(f"{limits}: no row '{missing[0]}'")
    return rows, sampled


def read(block, root="."):
    path = Path(root) / "blocks" / f"{block.name}.toml"
    try:
        data = tomllib.loads(path.read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise SpecificationError(f"{path}: {error}") from None
    conditions = _conditions(path, _table(path, data, "conditions", CONDITIONS))
    budgets = _table(path, data, "budgets", BUDGETS)
    tolerances = _tolerances(path, data)
    try:
        corner_table = corner_files.read(block.limits)
    except corner_files.CornerError as error:
        raise SpecificationError(str(error)) from None
    for name in conditions["check_corners"] + [conditions["current_corner"]]:
        if name not in corner_table:
            raise SpecificationError(f"{path}: corner '{name}' is not in {block.limits}")
    expected = figure_names(conditions)
    unknown = [figure for figure in tolerances if figure not in expected]
    if unknown:
        raise SpecificationError(f"{path}: key 'tolerances' names '{unknown[0]}', which the tool does not predict")
    missing = [figure for figure in expected if figure not in tolerances]
    if missing:
        raise SpecificationError(f"{path}: key 'tolerances' has no tolerance for '{missing[0]}'")
    rows, sampled = _rows(block.limits)
    sigma_tolerances = _sigma_tolerances(path, data, sampled)
    return Specification(rows, corner_table, conditions, budgets, tolerances, sampled, sigma_tolerances)
