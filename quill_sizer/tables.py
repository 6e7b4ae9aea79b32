import hashlib
import json
import os
import re
import shutil
import time
import zipfile
from concurrent.futures import ThreadPoolExecutor, as_completed
from dataclasses import asdict, dataclass
from pathlib import Path

import numpy as np

from quill_sizer import corners as corner_files
from quill_sizer import ngspice

FORMAT = 1
QUANTITIES = ("id", "gm", "gds", "gmb", "cgg", "cgs", "cgd", "vth", "cgso", "cgdo", "cgbo")

# ngspice's names, where they differ from ours
SPICE_NAMES = {"gmb": "gmbs"}

# ngspice gives a pfet's id and vth as magnitudes already, and cgs and cgd as -dQg/dV
NEGATED = ("cgs", "cgd")


class TableError(Exception):
    pass


@dataclass(frozen=True)
class Device:
    name: str
    polarity: str
    width: float
    length_range: tuple
    length_reason: str
    min_width: float
    jumps: tuple = ()

    @property
    def model(self):
        return f"sky130_fd_pr__{self.name}"


# Each table holds one finger, and the tool draws a device as m such fingers, which the models scale
# exactly. A finger of another width does not scale, and the 1 um lvt finger is the widest of its
# model bin, so the lookup accepts another finger only inside its narrow finger window. Fingers are
# never drawn with nf, since the kit then picks the model bin by the total width while BSIM4 scales
# by the finger width, and a pfet of four 1 um fingers at L 0.71 um stops ngspice with a negative vsat.
#
# Some model bins do not meet: just above these lengths the current steps by more than 1 percent at
# some corner (by 86 percent for the native device at 0.6 um). The upper bin starts about 1 nm above
# the edge. Lengths are never interpolated across such a jump, and the grid holds the edge and 10 nm
# above it.
DEVICES = {
    "nfet_01v8_lvt": Device("nfet_01v8_lvt", "n", 1.0, (0.15, 20.0),
                            "the models are binned from 0.15 um to 20 um", 0.42, jumps=(0.18, 0.25, 0.5)),
    "pfet_01v8_lvt": Device("pfet_01v8_lvt", "p", 1.0, (0.35, 20.0),
                            "our rule and the model bins put L from 0.35 um to 20 um", 0.42, jumps=(0.5, 1.5)),
    "nfet_03v3_nvt": Device("nfet_03v3_nvt", "n", 2.0, (0.5, 0.9),
                            "the kit has no model bin outside 0.5 um to 0.9 um", 0.42, jumps=(0.6,)),
}


@dataclass(frozen=True)
class Grid:
    lengths: dict
    vgs: tuple
    vds: tuple
    vsb: tuple

    def axis(self, name):
        if name == "vsb":
            return np.array(self.vsb, dtype=float)
        start, stop, step = getattr(self, name)
        count = int(round((stop - start) / step)) + 1
        return np.round(start + step * np.arange(count), 9)

    def as_record(self):
        return {"lengths": {name: list(values) for name, values in self.lengths.items()},
                "vgs": list(self.vgs), "vds": list(self.vds), "vsb": list(self.vsb)}


# The gate sweep reaches -0.6 V for the native device, which a deselected mux switch sees. Lengths
# are dense below 4 um, where the current changes fastest with length.
GRID = Grid(
    lengths={
        "nfet_01v8_lvt": (0.15, 0.16, 0.17, 0.18, 0.19, 0.2, 0.22, 0.25, 0.26, 0.28, 0.32, 0.36, 0.4, 0.45, 0.5,
                          0.51, 0.56, 0.63, 0.71, 0.8, 0.9, 1, 1.12, 1.25, 1.4, 1.6, 1.8, 2, 2.25, 2.5, 2.8, 3.2,
                          3.6, 4, 5, 6, 7, 8, 10, 12, 16, 20),
        "pfet_01v8_lvt": (0.35, 0.4, 0.45, 0.5, 0.51, 0.56, 0.63, 0.71, 0.8, 0.9, 1, 1.12, 1.25, 1.4, 1.5, 1.51,
                          1.6, 1.8, 2, 2.25, 2.5, 2.8, 3.2, 3.6, 4, 5, 6, 7, 8, 10, 12, 16, 20),
        "nfet_03v3_nvt": (0.5, 0.55, 0.6, 0.61, 0.65, 0.7, 0.75, 0.8, 0.85, 0.9),
    },
    vgs=(-0.6, 1.2, 0.025),
    vds=(0.0, 1.2, 0.05),
    vsb=(0.0, 0.2, 0.4, 0.6, 0.8),
)


def device(name):
    if name not in DEVICES:
        raise TableError(f"unknown device '{name}' (known: {', '.join(DEVICES)})")
    return DEVICES[name]


def check_grid(grid):
    for name, lengths in grid.lengths.items():
        low, high = device(name).length_range
        outside = [length for length in lengths if not low <= length <= high]
        if outside:
            raise TableError(f"length {outside[0]:g} um of {name} is outside its range: {device(name).length_reason}")
        if list(lengths) != sorted(set(lengths)):
            raise TableError(f"the lengths of {name} are not rising")


# RECORD

def included_files(paths):
    """Every file that the header includes, and every file that they include in turn."""
    seen = []
    pending = [Path(path) for path in paths]
    while pending:
        path = pending.pop(0)
        if path in seen:
            continue
        if not path.is_file():
            raise TableError(f"model file {path} does not exist")
        seen.append(path)
        for match in re.finditer(r"^\s*\.(?:include|inc|lib)\s+['\"]?([^'\"\s]+)", path.read_text(errors="replace"),
                                 re.IGNORECASE | re.MULTILINE):
            pending.append((path.parent / match.group(1)).resolve())
    return seen


def model_hash(corner, pdk):
    digest = hashlib.sha256()
    for path in included_files(corner_files.files(corner, pdk)):
        digest.update(path.name.encode())
        digest.update(hashlib.sha256(path.read_bytes()).digest())
    return digest.hexdigest()


def record(corner, pdk, grid, version):
    return {
        "format": FORMAT,
        "kit": Path(pdk).name,
        "models": model_hash(corner, pdk),
        "corner": asdict(corner),
        "grid": grid.as_record(),
        "devices": {name: {"model": device(name).model, "width_um": device(name).width}
                    for name in grid.lengths},
        "ngspice": version,
        "stored": "per um of drawn width, from one finger of each device's width; pfet id and vth as "
                  "magnitudes, VGS and VDS as source-gate and source-drain voltages, VSB as body above "
                  "source; gm, gds and gmb at the model's inner nodes, behind the kit's source and drain "
                  "resistance; cgg without overlap capacitance",
    }


# SWEEP DECK

def instance_name(device_name, index):
    return f"x{device_name}_{index}"


def probe(device_name, index, quantity):
    return f"@m.{instance_name(device_name, index)}.m{device(device_name).model}[{SPICE_NAMES.get(quantity, quantity)}]"


def sweep_deck(corner, grid):
    check_grid(grid)
    vgs, vds = grid.vgs, grid.vds
    lines = [
        f"* gm/ID sweep, {corner.name}",
        ".include header.sp",
        "",
        "* Swept sources; pfets take the negated voltages and the body bias reversed",
        "vgs gate 0 0",
        "vds drain 0 0",
        "vsb 0 body 0",
        "egate pgate 0 gate 0 -1",
        "edrain pdrain 0 drain 0 -1",
        "ebody pbody 0 body 0 -1",
        "",
    ]
    for name, lengths in grid.lengths.items():
        spec = device(name)
        gate, drain, body = ("gate", "drain", "body") if spec.polarity == "n" else ("pgate", "pdrain", "pbody")
        for index, length in enumerate(lengths):
            lines.append(f"{instance_name(name, index)} {drain} {gate} 0 {body} {spec.model} "
                         f"w={spec.width:g} l={length:g}")

    probes = [probe(name, index, quantity) for name, lengths in grid.lengths.items()
              for index in range(len(lengths)) for quantity in QUANTITIES]
    lines += ["", ".control", "set filetype=binary", "save v(gate) v(drain) v(body)"]
    lines += [f"save {' '.join(probes[start:start + 40])}" for start in range(0, len(probes), 40)]
    for position, bias in enumerate(grid.vsb):
        lines.append(f"alter vsb dc = {bias:g}")
        lines.append(f"dc vgs {vgs[0]:g} {vgs[1]:g} {vgs[2]:g} vds {vds[0]:g} {vds[1]:g} {vds[2]:g}")
        if position == 1:
            lines.append("set appendwrite")
        lines.append("write sweep.raw")
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def _bare_names(plot):
    return {re.sub(r"^[iv]\((.*)\)$", r"\1", key): values for key, values in plot.vectors.items()}


def read_sweep(raw, grid):
    plots = ngspice.read_raw(raw)
    gate, drain, body = (grid.axis(name) for name in ("vgs", "vds", "vsb"))
    if len(plots) != len(body):
        raise TableError(f"{raw}: {len(plots)} plots for {len(body)} body biases")

    shape = (len(gate), len(drain))
    arrays = {}
    for position, plot in enumerate(plots):
        vectors = _bare_names(plot)
        expected = {
            "v(gate)": np.tile(gate, len(drain)),
            "v(drain)": np.repeat(drain, len(gate)),
            "v(body)": np.full(len(gate) * len(drain), -body[position]),
        }
        for name, values in expected.items():
            found = plot.vectors.get(name)
            if found is None or found.shape != values.shape or not np.allclose(found, values, atol=1e-6):
                raise TableError(f"{raw}: plot {position + 1} does not sweep {name} over the grid")

        for name, lengths in grid.lengths.items():
            spec = device(name)
            for quantity in QUANTITIES:
                key = f"{name}.{quantity}"
                if key not in arrays:
                    arrays[key] = np.empty((len(lengths), len(gate), len(drain), len(body)), dtype=np.float32)
                for index in range(len(lengths)):
                    values = vectors.get(probe(name, index, quantity))
                    if values is None:
                        raise TableError(f"{raw}: plot {position + 1} has no vector {probe(name, index, quantity)}")
                    if quantity in NEGATED:
                        values = -values
                    if quantity != "vth":
                        values = values / spec.width
                    # ngspice steps VGS inside VDS
                    arrays[key][index, :, :, position] = values.reshape(shape[::-1]).T
    for key, values in arrays.items():
        if not np.all(np.isfinite(values)):
            raise TableError(f"{raw}: {key} holds a value that is not finite")
    return arrays


# TABLE FILES

@dataclass
class Table:
    record: dict
    arrays: dict
    path: Path

    @property
    def corner(self):
        return self.record["corner"]["name"]

    def axis(self, name, device_name=None):
        grid = self.record["grid"]
        if name == "length":
            return np.array(grid["lengths"][device_name], dtype=float)
        if name == "vsb":
            return np.array(grid["vsb"], dtype=float)
        start, stop, step = grid[name]
        return np.round(start + step * np.arange(int(round((stop - start) / step)) + 1), 9)


def table_path(folder, corner_name):
    return Path(folder) / f"{corner_name}.npz"


def write(path, table_record, arrays):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    partial = path.with_name(path.name + ".partial")
    with open(partial, "wb") as stream:
        np.savez(stream, record=np.array(json.dumps(table_record, sort_keys=True)), **arrays)
    os.replace(partial, path)


def _read(path, with_arrays):
    path = Path(path)
    if not path.is_file():
        raise TableError(f"no table {path}")
    try:
        with np.load(path, allow_pickle=False) as data:
            table_record = json.loads(str(data["record"]))
            arrays = {key: data[key] for key in data.files if key != "record"} if with_arrays else {}
    except (zipfile.BadZipFile, ValueError, KeyError, OSError, EOFError, json.JSONDecodeError) as error:
        raise TableError(f"{path}: not a readable table ({' '.join(str(error).split()) or type(error).__name__})") \
            from None
    if not isinstance(table_record, dict) or table_record.get("format") != FORMAT:
        raise TableError(f"{path}: not a table of format {FORMAT}")
    return table_record, arrays


def load(path):
    table_record, arrays = _read(path, True)
    for name in table_record["grid"]["lengths"]:
        for quantity in QUANTITIES:
            key = f"{name}.{quantity}"
            if key not in arrays:
                raise TableError(f"{path}: no array {key}")
    return Table(table_record, arrays, Path(path))


def is_current(path, expected):
    """Whether a table's record matches, read without its arrays."""
    try:
        return _read(path, False)[0] == expected
    except TableError:
        return False


# BUILD

def build(corner, pdk, folder, grid=GRID, version=None):
    """Sweep one corner in one ngspice process, and write its table. A failed run leaves no table."""
    version = version or ngspice.version()
    expected = record(corner, pdk, grid, version)
    path = table_path(folder, corner.name)
    path.unlink(missing_ok=True)

    run = Path(folder) / "run" / corner.name
    shutil.rmtree(run, ignore_errors=True)
    run.mkdir(parents=True)
    (run / "header.sp").write_text(corner_files.header(corner, pdk))
    try:
        ngspice.run(sweep_deck(corner, grid), run, "sweep.sp", outputs=["sweep.raw"])
        arrays = read_sweep(run / "sweep.raw", grid)
    except ngspice.SpiceError as error:
        raise TableError(f"{corner.name}: {error}") from None
    write(path, expected, arrays)
    (run / "sweep.raw").unlink()
    return path


def ensure(corner, pdk, folder, grid=GRID, version=None):
    """The table of one corner, rebuilt when its record does not match."""
    version = version or ngspice.version()
    path = table_path(folder, corner.name)
    if not is_current(path, record(corner, pdk, grid, version)):
        build(corner, pdk, folder, grid, version)
    return load(path)


def build_all(selected, pdk, folder, grid=GRID, jobs=None, report=print):
    """Build every stale table, several corners at once, one ngspice thread each."""
    version = ngspice.version()
    stale = [corner for corner in selected
             if not is_current(table_path(folder, corner.name), record(corner, pdk, grid, version))]
    for corner in selected:
        if corner not in stale:
            report(f"tables: {corner.name} is current")
    if not stale:
        return []

    jobs = max(1, min(jobs or ngspice.cores(), len(stale)))
    failures = []

    def one(corner):
        begin = time.monotonic()
        build(corner, pdk, folder, grid, version)
        return time.monotonic() - begin

    with ThreadPoolExecutor(max_workers=jobs) as pool:
        futures = {pool.submit(one, corner): corner for corner in stale}
        for done, future in enumerate(as_completed(futures), start=1):
            corner = futures[future]
            try:
                seconds = future.result()
                report(f"tables: {corner.name} built in {seconds:.1f} s ({done} of {len(stale)})")
            except TableError as error:
                failures.append(str(error))
                report(f"tables: {corner.name} failed ({done} of {len(stale)})")
    if failures:
        raise TableError(failures[0] if len(failures) == 1 else f"{failures[0]} (and {len(failures) - 1} more)")
    return stale


# SECOND SIMULATION

def operating_point(corner, pdk, folder, name, length, vgs, vds, vsb=0.0, fingers=1):
    """id, gm and gds of one device of the table's finger width, m fingers, from an ngspice operating point."""
    device_spec = device(name)
    sign = -1 if device_spec.polarity == "p" else 1
    probe_name = f"@m.xdevice.m{device_spec.model}"
    deck = "\n".join([
        "* operating point",
        ".include header.sp",
        f"vgs gate 0 {sign * vgs:g}",
        f"vds drain 0 {sign * vds:g}",
        f"vsb body 0 {-sign * vsb:g}",
        f"xdevice drain gate 0 body {device_spec.model} w={device_spec.width:g} l={length:g} m={fingers}",
        ".control",
        "op",
        f"print {probe_name}[id] {probe_name}[gm] {probe_name}[gds]",
        ".endc",
        ".end",
        ""])
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "header.sp").write_text(corner_files.header(corner, pdk))
    log = ngspice.run(deck, folder, "operating_point.sp")
    values = {}
    for quantity in ("id", "gm", "gds"):
        match = re.search(rf"\[{quantity}\] = (\S+)$", log, re.MULTILINE)
        if not match:
            raise TableError(f"{folder}: the operating point prints no {quantity}")
        values[quantity] = float(match.group(1))
    return values


# EXPORT

def export_mat(table, folder):
    """Write each device in the layout of the gm/ID starter kit: arrays over L, VGS, VDS and VSB for
    one device of the table's width, with the overlap capacitance added to CGG, CGS and CGD."""
    from scipy.io import savemat

    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    written = []
    for name in table.record["grid"]["lengths"]:
        width = table.record["devices"][name]["width_um"]

        def scaled(quantity):
            return table.arrays[f"{name}.{quantity}"].astype(float) * width

        corner = table.record["corner"]
        data = {
            "INFO": f"quill-sizer {name} at {corner['name']}, {table.record['ngspice']}",
            "CORNER": corner["name"],
            "TEMP": corner["temp"] + 273.15,
            "L": table.axis("length", name).reshape(-1, 1),
            "VGS": table.axis("vgs").reshape(-1, 1),
            "VDS": table.axis("vds").reshape(-1, 1),
            "VSB": table.axis("vsb").reshape(-1, 1),
            "W": width,
            "NFING": 1,
            "ID": scaled("id"),
            "VT": table.arrays[f"{name}.vth"].astype(float),
            "GM": scaled("gm"),
            "GMB": scaled("gmb"),
            "GDS": scaled("gds"),
            "CGG": scaled("cgg") + scaled("cgso") + scaled("cgdo") + scaled("cgbo"),
            "CGS": scaled("cgs") + scaled("cgso"),
            "CGD": scaled("cgd") + scaled("cgdo"),
        }
        path = folder / f"{table.corner}_{name}.mat"
        savemat(path, {name: data})
        written.append(path)
    return written
