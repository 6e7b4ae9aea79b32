import math
import re
import shutil
import time
import tomllib
from concurrent.futures import ThreadPoolExecutor
from dataclasses import asdict, dataclass
from pathlib import Path

import numpy as np

from quill_sizer import corners as corner_files
from quill_sizer import ngspice, tables

# Raised when the measurement or the file changes, so that a file of an older one is measured again
FORMAT = 1
FILE = "mismatch.toml"
DEVICES = ("nfet_01v8_lvt", "pfet_01v8_lvt")

# The sign-off's mismatch samples are taken at tt_room of signoff/detector.limits.toml
ROOM = corner_files.Corner("tt_room", "tt", 1.2, 27.0, "nom", "nom")


class MismatchError(tables.TableError):
    pass


@dataclass(frozen=True)
class Settings:
    """The Monte Carlo: pairs of each device at each area (W, L in um), split over decks of seeds
    seed, seed + 1, ..., so that every deck stays short and each draws numbers of its own."""
    seed: int = 1
    pairs: int = 200
    decks: int = 8
    areas: tuple = ((1.0, 1.0), (4.0, 4.0))
    vgs: float = 0.9
    vds: float = 0.6
    step: float = 0.01

    def as_record(self):
        record = asdict(self)
        record["areas"] = [[float(width), float(length)] for width, length in self.areas]
        return record


SETTINGS = Settings()


@dataclass(frozen=True)
class Coefficients:
    """Pelgrom coefficients of a pair: A_VT in mV um and A_beta in percent um, and the correlation of
    delta VT with delta beta / beta (in this kit both follow the one threshold draw)."""
    a_vt_mv_um: float
    a_beta_percent_um: float
    correlation: float = 0.0


@dataclass(frozen=True)
class Sigma:
    """Sigma of one device: threshold in V, current factor as a fraction (0.01 is 1 percent), and the
    correlation of the two."""
    vt_v: float
    beta: float
    correlation: float = 0.0

    def current(self, gm_id):
        """Relative sigma of the device's drain current at a gm/ID (1/V): d(ID)/ID = d(beta)/beta - gm/ID d(VT)."""
        vt = gm_id * self.vt_v
        return math.sqrt(max(0.0, vt ** 2 + self.beta ** 2 - 2 * self.correlation * vt * self.beta))


def device_sigma(coefficients, width_um, length_um, fingers=1, separate_fingers=True):
    """Sigma of ONE device of m fingers of W/L um: the pair's coefficient over sqrt(2) and over
    sqrt(W L m). Fingers drawn as devices of their own, as in silicon and in the extracted netlist, draw
    apart. A schematic instance of m fingers draws once for all of them (separate_fingers=False), and its
    sigma is that of one finger."""
    for value, name in ((width_um, "width"), (length_um, "length")):
        if not value > 0:
            raise MismatchError(f"a device's {name} must be positive, not {value!r} um")
    if isinstance(fingers, bool) or not isinstance(fingers, int) or fingers < 1:
        raise MismatchError(f"a device has a whole number of fingers of 1 or more, not {fingers!r}")
    area = width_um * length_um * (fingers if separate_fingers else 1)
    scale = 1.0 / math.sqrt(2.0 * area)
    return Sigma(coefficients.a_vt_mv_um * 1e-3 * scale, coefficients.a_beta_percent_um * 1e-2 * scale,
                 coefficients.correlation)


# THE KIT'S OWN FORMULA

def kit_constant(pdk, name):
    """The kit's matching constant of one device, sw_mm_vth0_<model>, in V um (one device, not a pair)."""
    path = Path(pdk) / "libs.tech" / "combined" / "continuous" / "models_global.spice"
    if not path.is_file():
        raise MismatchError(f"model file {path} does not exist")
    match = re.search(rf"^\+\s*sw_mm_vth0_sky130_fd_pr__{name}\s*=\s*([-+\d.eE]+)", path.read_text(), re.MULTILINE)
    if not match:
        raise MismatchError(f"{path}: no matching constant sw_mm_vth0_sky130_fd_pr__{name}")
    return float(match.group(1))


def kit_pair_sigma(pdk, name, width_um, length_um):
    """sigma(delta VT) of a pair in V by the kit's formula, with mismatch_factor 1 and mult 1."""
    return math.sqrt(2.0) * kit_constant(pdk, name) / math.sqrt(width_um * length_um)


# PAIRS

def pair_differences(vt, current, gm):
    """delta VT (V) and delta beta / beta of consecutive devices taken as pairs (0 with 1, 2 with 3, ...),
    from each device's threshold, drain current and terminal gm, all as magnitudes."""
    vt, current, gm = (np.asarray(values, dtype=float) for values in (vt, current, gm))
    if not vt.shape == current.shape == gm.shape or vt.ndim != 1 or len(vt) % 2:
        raise MismatchError("pairs need an even number of devices with a VT, a current and a gm each")
    if not np.all(current > 0):
        raise MismatchError("a device of a pair carries no current")
    delta_vt = vt[0::2] - vt[1::2]
    gm_id = (gm[0::2] / current[0::2] + gm[1::2] / current[1::2]) / 2
    delta_beta = np.log(current[0::2] / current[1::2]) + gm_id * delta_vt
    return delta_vt, delta_beta


def _correlation(first, second):
    first, second = first - np.mean(first), second - np.mean(second)
    norm = math.sqrt(float(np.sum(first ** 2) * np.sum(second ** 2)))
    return float(np.sum(first * second) / norm) if norm > 0 else 0.0


def fit(samples):
    """Pelgrom fit of pair differences. samples holds (width_um, length_um, delta_vt in V, delta_beta as a
    fraction) for each area. Gives each area's sigma and coefficient, the coefficient fitted to all areas
    (the pooled variance of the differences scaled by sqrt(W L)), and the exponent of sigma against area
    (-0.5 for a Pelgrom law), fitted to the logarithms. Since a threshold draw may also move the current
    factor, each area also gives the correlation of the two, the slope of delta beta / beta on delta VT
    (per V), and the coefficient of what is left of delta beta / beta beside that slope (independent)."""
    areas = []
    for width, length, delta_vt, delta_beta in samples:
        delta_vt, delta_beta = np.asarray(delta_vt, dtype=float), np.asarray(delta_beta, dtype=float)
        if len(delta_vt) < 3 or len(delta_beta) != len(delta_vt):
            raise MismatchError(f"{width:g}/{length:g} um: a fit needs three pairs or more")
        if not (np.all(np.isfinite(delta_vt)) and np.all(np.isfinite(delta_beta))):
            raise MismatchError(f"{width:g}/{length:g} um: a pair difference is not finite")
        root_area = math.sqrt(width * length)
        sigma_vt, sigma_beta = float(np.std(delta_vt, ddof=1)), float(np.std(delta_beta, ddof=1))
        slope = float(np.polyfit(delta_vt, delta_beta, 1)[0]) if sigma_vt > 0 else 0.0
        left = delta_beta - slope * delta_vt
        areas.append({
            "width_um": float(width), "length_um": float(length), "pairs": len(delta_vt),
            "sigma_vt_mv": sigma_vt * 1e3, "mean_vt_mv": float(np.mean(delta_vt)) * 1e3,
            "a_vt_mv_um": sigma_vt * 1e3 * root_area,
            "sigma_beta_percent": sigma_beta * 1e2, "mean_beta_percent": float(np.mean(delta_beta)) * 1e2,
            "a_beta_percent_um": sigma_beta * 1e2 * root_area,
            "correlation": _correlation(delta_vt, delta_beta),
            "beta_per_vt": slope,
            "a_beta_independent_percent_um": float(np.sqrt(np.sum((left - np.mean(left)) ** 2) / (len(left) - 2)))
                                             * 1e2 * root_area,
        })
    degrees = np.array([area["pairs"] - 1 for area in areas], dtype=float)
    result = {"areas": areas}
    for key in ("a_vt_mv_um", "a_beta_percent_um", "a_beta_independent_percent_um"):
        squares = np.array([area[key] ** 2 for area in areas])
        result[key] = float(math.sqrt(np.sum(degrees * squares) / np.sum(degrees)))
    # The slope differs between areas, so the correlation is each area's, weighted as the variances are
    result["correlation"] = float(np.sum(degrees * [area["correlation"] for area in areas]) / np.sum(degrees))
    if len({area["width_um"] * area["length_um"] for area in areas}) > 1:
        logarithm_area = np.log([area["width_um"] * area["length_um"] for area in areas])
        for key, sigma in (("area_exponent_vt", "sigma_vt_mv"), ("area_exponent_beta", "sigma_beta_percent")):
            result[key] = float(np.polyfit(logarithm_area, np.log([area[sigma] for area in areas]), 1)[0])
    return result


# DECKS

# delvto is the kit's drawn shift, read to show how closely the operating point's vth follows it
QUANTITIES = ("vth", "id", "delvto")


def instance_name(name, area, deck_pair, side):
    return f"x{name}_a{area}_p{deck_pair}_{side}"


def probe(name, instance, quantity):
    return f"@m.{instance}.msky130_fd_pr__{name}[{quantity}]"


def deck_pairs(settings, deck):
    """The pairs of each device and area that one deck holds: the pairs shared as evenly as possible."""
    share, rest = divmod(settings.pairs, settings.decks)
    return share + (1 if deck < rest else 0)


def pair_deck(settings, deck):
    """One deck: its pairs of both devices at every area, all at one gate and drain voltage, the pfets
    through negated copies. A DC sweep of the gate over three points gives each device's gm."""
    count = deck_pairs(settings, deck)
    lines = [
        f"* mismatch pairs, deck {deck + 1} of {settings.decks}, seed {settings.seed + deck}",
        ".include header.sp",
        "",
        f"vgs gate 0 {settings.vgs:g}",
        f"vds drain 0 {settings.vds:g}",
        "egate pgate 0 gate 0 -1",
        "edrain pdrain 0 drain 0 -1",
        "",
    ]
    probes = []
    for name in DEVICES:
        gate, drain = ("gate", "drain") if tables.device(name).polarity == "n" else ("pgate", "pdrain")
        for area, (width, length) in enumerate(settings.areas):
            for pair in range(count):
                for side in (1, 2):
                    instance = instance_name(name, area, pair, side)
                    lines.append(f"{instance} {drain} {gate} 0 0 sky130_fd_pr__{name} w={width:g} l={length:g}")
                    probes += [probe(name, instance, quantity) for quantity in QUANTITIES]
    low, high = settings.vgs - settings.step, settings.vgs + settings.step
    lines += ["", ".control", "set filetype=binary", "save v(gate)"]
    lines += [f"save {' '.join(probes[start:start + 40])}" for start in range(0, len(probes), 40)]
    lines += [f"dc vgs {low:.6g} {high:.6g} {settings.step:g}", "write pairs.raw", ".endc", ".end", ""]
    return "\n".join(lines)


def read_pairs(raw, settings, deck):
    """delta VT, delta beta / beta and the kit's drawn shift of |VT| (V) of each pair of each device and
    area in one deck's raw file."""
    (plot,) = ngspice.read_raw(raw)
    vectors = {re.sub(r"^[iv]\((.*)\)$", r"\1", key): values for key, values in plot.vectors.items()}
    gate = vectors.get("gate", vectors.get("v(gate)"))
    expected = settings.vgs + settings.step * np.arange(-1, 2)
    if gate is None or gate.shape != (3,) or not np.allclose(gate, expected, atol=1e-9):
        raise MismatchError(f"{raw}: the gate is not swept over {', '.join(f'{value:g}' for value in expected)} V")
    found = {}
    for name in DEVICES:
        for area in range(len(settings.areas)):
            columns = {quantity: [] for quantity in QUANTITIES}
            for pair in range(deck_pairs(settings, deck)):
                for side in (1, 2):
                    for quantity in columns:
                        key = probe(name, instance_name(name, area, pair, side), quantity)
                        values = vectors.get(key)
                        if values is None or values.shape != (3,) or not np.all(np.isfinite(values)):
                            raise MismatchError(f"{raw}: no finite vector {key} over the three gate voltages")
                        columns[quantity].append(values)
            vth, current = np.abs(np.array(columns["vth"])), np.abs(np.array(columns["id"]))
            gm = (current[:, 2] - current[:, 0]) / (2 * settings.step)
            # delvto adds to vth0, which is negative for a pfet, so a pfet's |VT| moves against it
            drawn = np.array(columns["delvto"])[:, 1] * (1 if tables.device(name).polarity == "n" else -1)
            found[name, area] = (*pair_differences(vth[:, 1], current[:, 1], gm), drawn[0::2] - drawn[1::2])
    return found


# RECORD AND FILE

def record(corner, pdk, version, settings=SETTINGS):
    return {
        "format": FORMAT,
        "kit": Path(pdk).name,
        "models": tables.model_hash(corner, pdk),
        "corner": asdict(corner),
        "ngspice": version,
        "settings": settings.as_record(),
    }


def path_of(folder):
    return Path(folder) / FILE


def _toml_value(value):
    if isinstance(value, bool):
        return "true" if value else "false"
    if isinstance(value, int):
        return str(value)
    if isinstance(value, float):
        if not math.isfinite(value):
            raise MismatchError(f"a coefficient file holds no value that is not finite ({value})")
        return repr(value)
    if isinstance(value, str):
        return '"' + value.replace("\\", "\\\\").replace('"', '\\"') + '"'
    if isinstance(value, (list, tuple)):
        return "[" + ", ".join(_toml_value(item) for item in value) + "]"
    raise MismatchError(f"cannot write {value!r} to a coefficient file")


def _toml_table(prefix, data, lines):
    plain = {key: value for key, value in data.items()
             if not isinstance(value, dict) and not (isinstance(value, list) and value and isinstance(value[0], dict))}
    lines += [f"{key} = {_toml_value(value)}" for key, value in plain.items()]
    for key, value in data.items():
        if isinstance(value, dict):
            lines += ["", f"[{prefix}{key}]"]
            _toml_table(f"{prefix}{key}.", value, lines)
        elif isinstance(value, list) and value and isinstance(value[0], dict):
            for item in value:
                lines += ["", f"[[{prefix}{key}]]"]
                _toml_table(f"{prefix}{key}.", item, lines)


def text(coefficient_record, results):
    lines = ["# Mismatch coefficients of pairs, measured by quill-sizer tables (quill_sizer/mismatch.py).",
             "# A_VT in mV um and A_beta in percent um: sigma of the pair's difference = A / sqrt(W L)."]
    _toml_table("", {"record": coefficient_record, **results}, lines)
    return "\n".join(lines) + "\n"


def write(path, coefficient_record, results):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    partial = path.with_name(path.name + ".partial")
    partial.write_text(text(coefficient_record, results))
    partial.replace(path)


def _load(path):
    path = Path(path)
    if not path.is_file():
        raise MismatchError(f"no mismatch coefficients {path}: run quill-sizer tables")
    try:
        data = tomllib.loads(path.read_text())
    except (tomllib.TOMLDecodeError, UnicodeDecodeError) as error:
        raise MismatchError(f"{path}: not a readable coefficient file ({' '.join(str(error).split())})") from None
    coefficient_record = data.get("record")
    if not isinstance(coefficient_record, dict) or coefficient_record.get("format") != FORMAT:
        raise MismatchError(f"{path}: not a coefficient file of format {FORMAT}")
    return data


def _coefficients(path, data, name):
    entry = data.get(name)
    if not isinstance(entry, dict):
        raise MismatchError(f"{path}: no coefficients of {name}")
    values = []
    for key in ("a_vt_mv_um", "a_beta_percent_um"):
        value = entry.get(key)
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value < 0:
            raise MismatchError(f"{path}: {name}.{key} is not a coefficient ({value!r})")
        values.append(float(value))
    if values[0] == 0:
        raise MismatchError(f"{path}: {name}.a_vt_mv_um is zero")
    correlation = entry.get("correlation")
    if isinstance(correlation, bool) or not isinstance(correlation, (int, float)) or not -1 <= correlation <= 1:
        raise MismatchError(f"{path}: {name}.correlation is not a correlation ({correlation!r})")
    return Coefficients(*values, float(correlation))


def read(folder, pdk=None, corner=ROOM):
    """The coefficients of each device ("nfet_01v8_lvt", "pfet_01v8_lvt") in a folder of tables: A_VT in
    mV um and A_beta in percent um, of a pair. With pdk, a file that the kit, the corner, the ngspice or
    the settings no longer match is an error, as a missing or garbled one is."""
    path = path_of(folder)
    data = _load(path)
    if pdk is not None and data["record"] != record(corner, pdk, ngspice.version()):
        raise MismatchError(f"the mismatch coefficients {path} are stale: run quill-sizer tables")
    return {name: _coefficients(path, data, name) for name in DEVICES}


def results_of(folder):
    """Everything that the file holds beside its record: each device's areas and fit."""
    data = _load(path_of(folder))
    for name in DEVICES:
        _coefficients(path_of(folder), data, name)
    return {name: data[name] for name in DEVICES}


def is_current(folder, expected):
    try:
        return _load(path_of(folder))["record"] == expected
    except MismatchError:
        return False


# MEASUREMENT

def measure(pdk, folder, corner=ROOM, settings=SETTINGS, jobs=None):
    """Run the decks in folder/deck_<n>, one ngspice thread each, and fit each device's coefficients.
    Gives, for each device, its areas and the fit, with the kit's own formula and its drawn shifts
    beside the measured figures."""
    if settings.decks < 1 or settings.pairs < 2 * settings.decks:
        raise MismatchError(f"{settings.pairs} pairs cannot fill {settings.decks} decks with two pairs each")
    for width, length in settings.areas:
        for name in DEVICES:
            low, high = tables.device(name).length_range
            if not low <= length <= high or width < tables.device(name).min_width:
                raise MismatchError(f"{width:g}/{length:g} um lies outside the bins of {name}: "
                                    f"{tables.device(name).length_reason}")
    folder = Path(folder)

    def one(deck):
        run = folder / f"deck_{deck + 1}"
        shutil.rmtree(run, ignore_errors=True)
        run.mkdir(parents=True)
        (run / "header.sp").write_text(corner_files.header(corner, pdk, mismatch=True, seed=settings.seed + deck))
        try:
            ngspice.run(pair_deck(settings, deck), run, "pairs.sp", outputs=["pairs.raw"])
        except ngspice.SpiceError as error:
            raise MismatchError(f"mismatch deck {deck + 1}: {error}") from None
        return read_pairs(run / "pairs.raw", settings, deck)

    jobs = max(1, min(jobs or ngspice.cores(), settings.decks))
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        decks = list(pool.map(one, range(settings.decks)))

    results = {}
    for name in DEVICES:
        samples, drawn = [], []
        for area, (width, length) in enumerate(settings.areas):
            delta_vt, delta_beta, delta_drawn = (np.concatenate([deck[name, area][column] for deck in decks])
                                                 for column in range(3))
            samples.append((width, length, delta_vt, delta_beta))
            drawn.append((delta_vt, delta_drawn))
        results[name] = fit(samples)
        results[name]["kit_a_vt_mv_um"] = kit_pair_sigma(pdk, name, 1.0, 1.0) * 1e3
        for area, (delta_vt, delta_drawn) in zip(results[name]["areas"], drawn):
            area["kit_sigma_vt_mv"] = kit_pair_sigma(pdk, name, area["width_um"], area["length_um"]) * 1e3
            area["sigma_drawn_mv"] = float(np.std(delta_drawn, ddof=1)) * 1e3
            area["largest_vt_error_mv"] = float(np.max(np.abs(delta_vt - delta_drawn))) * 1e3
    return results


def build(pdk, folder, corner=ROOM, settings=SETTINGS, jobs=None, version=None):
    """Measure and write folder/mismatch.toml. A failed measurement leaves no file."""
    version = version or ngspice.version()
    expected = record(corner, pdk, version, settings)
    path = path_of(folder)
    path.unlink(missing_ok=True)
    results = measure(pdk, Path(folder) / "run" / "mismatch", corner, settings, jobs)
    write(path, expected, results)
    return path


def ensure(pdk, folder, corner=ROOM, settings=SETTINGS, jobs=None, report=print):
    """The coefficients, measured again when the file's record does not match."""
    version = ngspice.version()
    expected = record(corner, pdk, version, settings)
    if is_current(folder, expected):
        report(f"mismatch: {path_of(folder)} is current")
    else:
        begin = time.monotonic()
        build(pdk, folder, corner, settings, jobs, version)
        report(f"mismatch: {path_of(folder)} built in {time.monotonic() - begin:.1f} s "
               f"({settings.pairs} pairs of each device at {len(settings.areas)} areas, seed {settings.seed})")
    data = _load(path_of(folder))
    return {name: _coefficients(path_of(folder), data, name) for name in DEVICES}
