import tomllib
from dataclasses import dataclass
from pathlib import Path

PROCESSES = ("tt", "ss", "ff", "sf", "fs")
PASSIVES = {None: "nom", "high": "high", "low": "low"}
MODEL_FILES = ("models_global", "models_fet", "models_diodes", "models_resistors", "models_capacitors")


class CornerError(Exception):
    pass


@dataclass
class Corner:
    name: str
    process: str
    vdd: float
    temp: float
    res: str
    cap: str


def read(limits):
    path = Path(limits)
    try:
        data = tomllib.loads(path.read_text())
    except FileNotFoundError:
        raise CornerError(f"no limits file {path}") from None
    except tomllib.TOMLDecodeError as error:
        raise CornerError(f"{path}: {error}") from None

    corners = {}
    for entry in data.get("corner", []):
        try:
            name, process, vdd, temp = entry["name"], entry["process"], entry["vdd"], entry["temp"]
        except KeyError as error:
            raise CornerError(f"{path}: a corner has no {error.args[0]}") from None
        if process not in PROCESSES:
            raise CornerError(f"{path}: corner {name} has unknown process '{process}'")
        res, cap = entry.get("res"), entry.get("cap")
        if res not in PASSIVES or cap not in PASSIVES:
            raise CornerError(f"{path}: corner {name} has unknown passives '{res}', '{cap}'")
        corners[name] = Corner(name, process, float(vdd), float(temp), PASSIVES[res], PASSIVES[cap])
    if not corners:
        raise CornerError(f"{path}: no corner")
    return corners


def select(limits, name):
    table = read(limits)
    if name not in table:
        raise CornerError(f"{limits}: no corner {name} (corners: {', '.join(table)})")
    return table[name]


def header(corner, pdk, mismatch=False, seed=None):
    """The corner's model header. With mismatch, the kit draws a threshold shift for each fet instance
    from the given seed, as the sign-off's mismatch samples do; without, every instance is nominal."""
    if mismatch and (isinstance(seed, bool) or not isinstance(seed, int) or seed < 1):
        raise CornerError(f"a mismatch header needs a seed of 1 or more, not {seed!r}")
    if not mismatch and seed is not None:
        raise CornerError("a seed is only used by a mismatch header")
    models = Path(pdk) / "libs.tech" / "combined" / "continuous"
    lines = [
        f"* {corner.name}: {corner.process}, res {corner.res}, cap {corner.cap}, {corner.temp:g} C"
        + (f", mismatch seed {seed}" if mismatch else ""),
        f".param MC_MM_SWITCH={1 if mismatch else 0}",
        ".param MC_PR_SWITCH=0",
        ".param corner_factor=1",
        ".param process_mc_factor=1",
        ".param mismatch_factor=1",
        f".include {models / f'parameters_fet_{corner.process}.spice'}",
        f".include {models / f'parameters_res_{corner.res}.spice'}",
        f".include {models / f'parameters_cap_{corner.cap}.spice'}",
    ]
    lines += [f".include {models / f'{name}.spice'}" for name in MODEL_FILES]
    if mismatch:
        lines.append(f".option seed={seed}")
    lines += [f".temp {corner.temp:g}", f".param vdd={corner.vdd:g}"]
    missing = [line.split()[1] for line in lines if line.startswith(".include") and not Path(line.split()[1]).is_file()]
    if missing:
        raise CornerError(f"model file {missing[0]} does not exist")
    return "\n".join(lines) + "\n"


def files(corner, pdk):
    return [Path(line.split()[1]) for line in header(corner, pdk).splitlines() if line.startswith(".include")]
