import math
from dataclasses import dataclass, field, replace

import numpy as np

from quill_sizer.lookup import Lookup

FINGER = 1.0
PHASES = 64

# Fine VGS steps of a solved diode, and the VDS at which it starts
DIODE_STEPS = np.linspace(0.0, 1.2, 481)
DIODE_START = 0.45

# Quantities that a matched device's current factor scales
SCALED = ("id", "gm", "gds")


class ModelError(Exception):
    pass


@dataclass(frozen=True)
class Sizes:
    """Sizes of a circuit's devices. A block's design joins the sizes of its circuits."""

    def but(self, **changes):
        return replace(self, **changes)


@dataclass
class Corner:
    """One corner's tables and passives, with the supply, the kind of each matched device, and the
    threshold and current-factor shifts of any matched device."""
    name: str
    vdd: float
    nfet: Lookup
    pfet: Lookup
    passives: object
    roles: dict = field(default_factory=dict)
    shifts: dict = field(default_factory=dict)

    def device(self, role):
        lookup = getattr(self, self.roles[role])
        if role in self.shifts:
            return Shifted(lookup, *self.shifts[role])
        return lookup

    def but(self, **shifts):
        return replace(self, shifts=dict(self.shifts, **shifts))


class Shifted:
    """A device's lookup with its threshold magnitude raised by a voltage and its current factor scaled."""

    def __init__(self, lookup, threshold, factor):
        self.lookup, self.threshold, self.factor = lookup, threshold, factor
        self.device, self.corner = lookup.device, lookup.corner

    def _gate(self, vgs):
        axis = self.lookup.axes["vgs"]
        return np.clip(np.asarray(vgs, dtype=float) - self.threshold, axis[0], axis[-1])

    def curve(self, quantity, length, vgs, vds, vsb=0.0):
        values = self.lookup.curve(quantity, length, self._gate(vgs), vds, vsb)
        return values * self.factor if quantity in SCALED else values

    def curve_vds(self, quantity, length, vgs, vds, vsb=0.0):
        values = self.lookup.curve_vds(quantity, length, float(self._gate(vgs)), vds, vsb)
        return values * self.factor if quantity in SCALED else values


def diode_vgs(lookup, current, width, length, vsb=0.0):
    """VGS of a diode-connected device carrying a current, with its VDS equal to VGS."""
    vds = DIODE_START
    for _ in range(4):
        per_um = lookup.curve("id", length, DIODE_STEPS, vds, vsb)
        vgs = invert(per_um, current / width, DIODE_STEPS, f"{lookup.device.name} diode at {lookup.corner}")
        if abs(vgs - vds) < 1e-4:
            break
        vds = min(max(vgs, 0.0), 1.2)
    return vgs


def invert(per_um, target, axis, what):
    """The VGS at which a rising current reaches a target, interpolated in its logarithm."""
    positive = per_um > 0
    if target <= per_um[positive].min() or target >= per_um.max():
        raise ModelError(f"{what}: {target:.3g} A/um is outside the table's currents")
    index = int(np.argmax(per_um >= target))
    low, high = math.log(max(per_um[index - 1], 1e-30)), math.log(per_um[index])
    fraction = (math.log(target) - low) / (high - low)
    return float(axis[index - 1] + fraction * (axis[index] - axis[index - 1]))


def cos_phases():
    return np.cos(2 * np.pi * np.arange(PHASES) / PHASES)


def gm_id(lookup, length, vgs, vds):
    """gm/ID of a device at one bias, from the table."""
    return float(lookup.curve("gm", length, [vgs], vds)[0] / lookup.curve("id", length, [vgs], vds)[0])
