import math
from dataclasses import dataclass

import klayout.db as db

from quill_sizer import netlist
from quill_sizer.layout import primitives

# Device kinds that we draw, by their name in the kit
KINDS = {
    "nfet_01v8_lvt": "mos",
    "pfet_01v8_lvt": "mos",
    "cap_mim_m3_1": "mim",
    "res_xhigh_po": "resistor",
}

# Every nfet body and resistor substrate terminal taps the one substrate,
# which is this net.
SUBSTRATE = "vss"
TERMINALS = {"mos": ("d", "g", "s", "b"), "mim": ("c0", "c1"), "resistor": ("r0", "r1", "sub")}

# A resistor longer than this is drawn as a snake of legs about LEG long (um).
STRAIGHT_LIMIT = 25.0
LEG = 20.0

# Legs tried when a row of resistors has to fit a width (nm)
MINIMUM_LEG = 4000
MAXIMUM_LEG = 30000
LEG_STEP = 500

# NETLIST DEVICES

def device_kind(subcircuit, instance):
    target = instance.target
    name = target
    for prefix in netlist.KIT_PREFIXES:
        if name.startswith(prefix):
            name = name[len(prefix):]
    if not netlist.is_kit_device(target) or name not in KINDS:
        raise ValueError(f"{subcircuit.name} {instance.name}: the layout generator does not draw "
                         f"{target}")
    kind = KINDS[name]
    if len(instance.nodes) != len(TERMINALS[kind]):
        raise ValueError(f"{subcircuit.name} {instance.name}: {target} takes {len(TERMINALS[kind])} "
                         f"nodes, not {len(instance.nodes)}")
    for key in ("w", "l"):
        if key not in instance.params:
            raise ValueError(f"{subcircuit.name} {instance.name}: {key} is missing")
    unknown = set(instance.params) - {"w", "l"}
    if unknown:
        raise ValueError(f"{subcircuit.name} {instance.name}: the layout generator does not draw "
                         f"parameter {', '.join(sorted(unknown))}")
    if name == "nfet_01v8_lvt" or kind == "resistor":
        body = instance.nodes[-1]
        if body != SUBSTRATE:
            raise ValueError(f"{subcircuit.name} {instance.name}: its substrate terminal is on {body}, "
                             f"but every substrate tap is on {SUBSTRATE}")
    return name, kind


@dataclass
class Unit:
    instance: str
    device: primitives.Device
    nets: dict
    x: int = 0
    y: int = 0

    @property
    def trans(self):
        box = self.device.box
        return db.Trans(self.x - box.left, self.y - box.bottom)

    @property
    def box(self):
        return self.device.box.transformed(self.trans)



class Parts:
    """The instances of one subcircuit, drawn as units on request."""

    def __init__(self, layout, subcircuit, widened=()):
        self.layout = layout
        self.subcircuit = subcircuit
        self.widened = set(widened)
        self.instances = {instance.name: instance for instance in subcircuit.instances}
        self.kinds = {name: device_kind(subcircuit, instance) for name, instance in self.instances.items()}
        self.used = set()
        self.units = {}
        self.legs = {}

    def _fail(self, instance, error):
        raise ValueError(f"{self.subcircuit.name} {instance.name}: {error}") from None

    def _nets(self, instance):
        kind = self.kinds[instance.name][1]
        return dict(zip(TERMINALS[kind], instance.nodes))

    def _record(self, name, units):
        self.used.add(name)
        self.units.setdefault(name, []).extend(units)
        return units

    def take(self, *names):
        units = []
        for name in names:
            if name in self.instances and name not in self.used:
                units.extend(self._record(name, self._draw(self.instances[name])))
        return units

    def take_kind(self, kind):
        names = [name for name in self.instances if self.kinds[name][1] == kind]
        return self.take(*names)

    def take_device(self, device):
        names = [name for name in self.instances if self.kinds[name][0] == device]
        return self.take(*names)

    def _draw(self, instance, fingers=None, dummies=0):
        device, kind = self.kinds[instance.name]
        w, l, m = instance.params["w"], instance.params["l"], instance.m
        nets = self._nets(instance)
        units = []
        try:
            if kind == "mos":
                count = fingers or m
                chunk = primitives.FINGER_LIMITS[1]
                # A transistor found too narrow for its columns is drawn again
                # with dummies, which widen its buses.
                if instance.name in self.widened:
                    dummies = (1, 1)
                for start in range(0, count, chunk):
                    part = primitives.mos(self.layout, device, w, l, min(chunk, count - start), dummies)
                    units.append(Unit(instance.name, part, nets))
            elif kind == "mim":
                for _ in range(m):
                    units.append(Unit(instance.name, primitives.mim_cap(self.layout, w, l), nets))
            else:
                for _ in range(m):
                    legs = self.legs.get(instance.name)
                    units.append(Unit(instance.name, _resistor(self.layout, w, l, legs), nets))
        except ValueError as error:
            self._fail(instance, error)
        return units

    def fit(self, names, width):
        """Resistors as snakes of the shortest legs that fit in width (nm) side by side."""
        names = [name for name in names if name in self.instances and name not in self.used]
        scratch = db.Layout()
        scratch.dbu = 0.001
        for leg in range(MINIMUM_LEG, MAXIMUM_LEG + 1, LEG_STEP):
            legs = {}
            total = 0
            for name in names:
                instance = self.instances[name]
                w, l = instance.params["w"], instance.params["l"]
                count = max(3, math.ceil(l * 1000 / leg))
                if count > primitives.SNAKE_LEG_LIMITS[1]:
                    break
                try:
                    box = _resistor(scratch, w, l, count).box
                except ValueError:
                    break
                legs[name] = count
                total += instance.m * box.width() + instance.m * round(primitives.spacing(
                    "res_xhigh_po", "res_xhigh_po") * 1000)
            else:
                if total <= width or leg == MAXIMUM_LEG:
                    self.legs.update(legs)
                    break
        return self.take(*names)

    def matched(self, main, reference, dummies=True):
        """Main in fingers as wide as the reference, in halves on either side
        of it, with dummies at the ends of the row."""
        present = [name for name in (main, reference) if name in self.instances and name not in self.used]
        ends = (1, 1) if dummies else 0
        if len(present) < 2:
            units = []
            for name in present:
                if self.kinds[name][1] != "mos":
                    units.extend(self.take(name))
                    continue
                units.extend(self._record(name, self._draw(self.instances[name], dummies=ends)))
            return units
        first, second = self.instances[main], self.instances[reference]
        for instance in (first, second):
            if self.kinds[instance.name][1] != "mos":
                self._fail(instance, "a matched pair is drawn from transistors only")
        finger = second.params["w"]
        count = first.params["w"] * first.m / finger
        if abs(count - round(count)) > 1e-9:
            self._fail(first, f"w = {first.params['w']:g} um, m = {first.m} is no whole number of "
                              f"{finger:g} um fingers of {reference}")
        count = round(count)
        halves = [count - count // 2, count // 2]
        fingers = Parts._as_fingers(first, finger)
        reference_fingers = Parts._as_fingers(second, finger)
        if halves[1]:
            left = self._draw(fingers, fingers=halves[0], dummies=(1, 0) if dummies else 0)
            middle = self._draw(reference_fingers, fingers=second.m)
            right = self._draw(fingers, fingers=halves[1], dummies=(0, 1) if dummies else 0)
        else:
            left = self._draw(fingers, fingers=halves[0], dummies=(1, 0) if dummies else 0)
            middle = self._draw(reference_fingers, fingers=second.m, dummies=(0, 1) if dummies else 0)
            right = []
        self._record(main, left + right)
        self._record(reference, middle)
        return left + middle + right

    @staticmethod
    def _as_fingers(instance, finger):
        params = dict(instance.params)
        params["w"] = finger
        return netlist.Instance(instance.name, instance.nodes, instance.target, params, instance.m,
                                instance.line)


def _resistor(layout, w, l, legs=None):
    if legs is None:
        if l <= STRAIGHT_LIMIT:
            return primitives.xhigh_po(layout, w, l)
        legs = round(l / LEG)
    # Three legs at least, so that a snake has only its first head and its tap
    # at the bottom, under which both find a column.
    return primitives.xhigh_po(layout, w, l, max(3, legs), snake=True)
