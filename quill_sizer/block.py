import importlib.util
import os
import sys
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


# BLOCK LAYERS
# A top cell that the tool sizes has a layer beside its block file, blocks/TOP.py, which names its
# circuits, their order, the joint steps and the block's budgets.

def layers(root="."):
    return sorted(path.stem for path in (Path(root) / "blocks").glob("*.py"))


def layer(block, root="."):
    path = Path(root) / "blocks" / f"{block.top}.py"
    if not path.is_file():
        raise BlockError(f"blocks/{block.name}.toml: top '{block.top}' is not a circuit that the tool sizes, "
                         f"since there is no {path} (it sizes {', '.join(layers(root)) or 'nothing'})")
    return layer_module(block.top, root)


def layer_module(name, root="."):
    path = Path(root) / "blocks" / f"{name}.py"

    # Registered by name, so that forked workers find the layer's functions
    module_name = f"blocks.{name}"
    loaded = sys.modules.get(module_name)
    if loaded is not None and Path(loaded.__file__).resolve() == path.resolve():
        return loaded
    spec = importlib.util.spec_from_file_location(module_name, path)
    module = importlib.util.module_from_spec(spec)
    sys.modules[module_name] = module
    spec.loader.exec_module(module)
    return module
