import os
import tomllib
from dataclasses import dataclass
from pathlib import Path

KITS = {"sky130": "sky130A"}
KEYS = {"kit": str, "top": str, "netlist": str, "limits": str}

# Read by the sizing tool, which checks their contents
TABLES = ("conditions", "budgets", "tolerances")


class BlockError(Exception):
    pass


@dataclass
class Block:
    name: str
    kit: str
    top: str
    netlist: Path
    limits: Path
    pdk: Path


def kit_path(kit):
    if kit not in KITS:
        raise BlockError(f"kit '{kit}' is not known (known: {', '.join(sorted(KITS))})")
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise BlockError("PDK_ROOT is not set")
    path = Path(root) / KITS[kit]
    if not path.is_dir():
        raise BlockError(f"kit '{kit}' is not installed: no {path}")
    return path


def load(name, root="."):
    path = Path(root) / "blocks" / f"{name}.toml"
    if not path.is_file():
        raise BlockError(f"no block file {path}")
    try:
        data = tomllib.loads(path.read_text())
    except (tomllib.TOMLDecodeError, UnicodeDecodeError) as error:
        raise BlockError(f"{path}: {error}") from None

    for key, kind in KEYS.items():
        if key not in data:
            raise BlockError(f"{path}: missing key '{key}'")
        if not isinstance(data[key], kind):
            raise BlockError(f"{path}: key '{key}' must be a {kind.__name__}")
    unknown = sorted(set(data) - set(KEYS) - set(TABLES))
    if unknown:
        raise BlockError(f"{path}: unknown key '{unknown[0]}'")

    pdk = kit_path(data["kit"])
    netlist = Path(root) / data["netlist"]
    limits = Path(root) / data["limits"]
    for key, file in (("netlist", netlist), ("limits", limits)):
        if not file.is_file():
            raise BlockError(f"{path}: {key} file {file} does not exist")

    try:
        limit_kit = tomllib.loads(limits.read_text()).get("kit")
    except tomllib.TOMLDecodeError as error:
        raise BlockError(f"{limits}: {error}") from None
    if limit_kit != data["kit"]:
        raise BlockError(f"{path}: kit '{data['kit']}' differs from the limits file's kit '{limit_kit}'")

    return Block(name, data["kit"], data["top"], netlist, limits, pdk)
