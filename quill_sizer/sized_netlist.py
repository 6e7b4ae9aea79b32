import math

from quill_sizer import netlist
from quill_sizer.devices import FINGER
from quill_sizer.passives import RESISTOR_WIDTH

KIT = "sky130_fd_pr__"
RESISTOR = KIT + "res_xhigh_po"
CAPACITOR = KIT + "cap_mim_m3_1"


class DesignError(Exception):
    pass


# WRITING

def number(value):
    return f"{value:.6g}"


def fet(name, nodes, device, length, fingers=1):
    line = f"{name} {nodes} {KIT}{device} w={number(FINGER)} l={number(length)}"
    return line + (f" m={fingers}" if fingers != 1 else "")


def resistor(name, nodes, length):
    return f"{name} {nodes} vss {RESISTOR} w={number(RESISTOR_WIDTH)} l={number(length)}"


def capacitor(name, nodes, side, count=1):
    line = f"{name} {nodes} {CAPACITOR} w={number(side)} l={number(side)}"
    return line + (f" m={count}" if count != 1 else "")


# READING BACK

class Reader:
    """Sizes of the instances of a netlist that the tool wrote, each checked against the model that the
    tool predicts for it."""

    def __init__(self, path, models):
        self.path, self.models = path, models
        try:
            self.subcircuits = {subcircuit.name: subcircuit for subcircuit in netlist.read(path)}
        except ValueError as error:
            raise DesignError(str(error)) from None

    def subcircuit(self, name):
        if name not in self.subcircuits:
            raise DesignError(f"{self.path}: no subcircuit {name}")
        return self.subcircuits[name]

    def instance(self, subcircuit, name):
        try:
            return self.subcircuit(subcircuit).instance(name)
        except KeyError:
            raise DesignError(f"{self.path}: {subcircuit} has no {name}") from None

    def size(self, subcircuit, name, key, width=None):
        found = self.instance(subcircuit, name)
        model = KIT + self.models[name]
        if found.target != model:
            raise DesignError(f"{self.path}: {subcircuit} {name} is a {found.target}, where the tool predicts "
                              f"a {model}")
        for needed in ("w", key) if width is not None else (key,):
            if needed not in found.params:
                raise DesignError(f"{self.path}: {subcircuit} {name} has no {needed}")
        if width is not None and abs(found.params["w"] - width) > 1e-9:
            raise DesignError(f"{self.path}: {subcircuit} {name} has w={found.params['w']:g}, "
                              f"where the tool predicts only w={width:g}")
        return float(found.params[key])

    def length(self, subcircuit, name):
        return self.size(subcircuit, name, "l", FINGER)

    def resistor_length(self, subcircuit, name):
        return self.size(subcircuit, name, "l", RESISTOR_WIDTH)

    def fingers(self, subcircuit, name):
        return self.instance(subcircuit, name).m

    def square(self, subcircuit, name):
        found = self.instance(subcircuit, name)
        if found.target != CAPACITOR:
            raise DesignError(f"{self.path}: {subcircuit} {name} is a {found.target}, where the tool predicts "
                              f"a {CAPACITOR}")
        if abs(found.params.get("w", 0) - found.params.get("l", -1)) > 1e-9:
            raise DesignError(f"{self.path}: {subcircuit} {name} is not square")
        return float(found.params["w"])

    def same_length(self, subcircuit, first, others):
        for other in others:
            if abs(self.length(subcircuit, other) - self.length(subcircuit, first)) > 1e-9:
                raise DesignError(f"{self.path}: {subcircuit} {other} differs in length from {first}")

    def same_as_written(self, text):
        """Refuse a netlist that differs from the one the tool writes for its design in anything but
        comments and the precision of its numbers, so that the check predicts the circuit that is laid out."""
        path = self.path
        written = {subcircuit.name: subcircuit for subcircuit in netlist.parse(text)}
        for subcircuit in self.subcircuits.values():
            where = f"{path}:{subcircuit.line}"
            if subcircuit.name not in written:
                raise DesignError(f"{where}: subcircuit {subcircuit.name} is not one that the tool writes")
            expected = written[subcircuit.name]
            if subcircuit.ports != expected.ports:
                raise DesignError(f"{where}: subcircuit {subcircuit.name} has ports {' '.join(subcircuit.ports)}, "
                                  f"where the tool writes {' '.join(expected.ports)}")
            names = {instance.name for instance in expected.instances}
            for instance in subcircuit.instances:
                where = f"{path}:{instance.line}: {subcircuit.name} {instance.name}"
                if instance.name not in names:
                    raise DesignError(f"{where} is not a device that the tool predicts")
                model = expected.instance(instance.name)
                if instance.target != model.target:
                    raise DesignError(f"{where} is a {instance.target}, where the tool writes a {model.target}")
                if instance.nodes != model.nodes:
                    raise DesignError(f"{where} connects {' '.join(instance.nodes)}, where the tool writes "
                                      f"{' '.join(model.nodes)}")
                for key in instance.params:
                    if key not in model.params:
                        raise DesignError(f"{where} sets {key}, which the tool does not write")
                for key, value in model.params.items():
                    if key not in instance.params:
                        raise DesignError(f"{where} has no {key}")
                    if not math.isclose(instance.params[key], value, rel_tol=1e-6):
                        raise DesignError(f"{where} has {key}={instance.params[key]:g}, where the tool writes "
                                          f"{key}={value:g}")
                if instance.m != model.m:
                    raise DesignError(f"{where} has m={instance.m}, where the tool writes m={model.m}")
