import math

import numpy as np

from quill_sizer import tables
from quill_sizer.tables import TableError

PER_WIDTH = ("id", "gm", "gds", "gmb", "cgg", "cgs", "cgd", "cgso", "cgdo", "cgbo", "cgg_total")
DERIVED = ("cgg_total", "gm_id", "gm_gds", "ft")
OUTPUTS = tables.QUANTITIES + DERIVED

# Steps within one grid interval of VGS when a gm/ID is solved for
FINE_STEPS = 25

COLUMNS_KEPT = 64

# Finger widths accepted, in nm narrower and wider than the table's finger. Within them the width
# alone moves ngspice's id, gm and gds per um by less than 1 percent at every corner, with room left
# for operating points not measured. The 1 um lvt finger is the widest of its model bin, and at ss
# and ff the next bin is several percent off, so those fingers may not grow.
FINGER_WINDOW_NM = {"nfet_01v8_lvt": (10, 0), "pfet_01v8_lvt": (5, 0), "nfet_03v3_nvt": (40, 40)}


def _stencil(positions, values, cubic):
    """First index and weights of each query on one axis: a cubic through the four nearest points,
    or the two points either side."""
    values = np.atleast_1d(np.asarray(values, dtype=float))
    count = len(positions)
    if count == 1:
        return np.zeros(len(values), dtype=int), np.ones((len(values), 1))
    index = np.clip(np.searchsorted(positions, values, side="right") - 1, 0, count - 2)
    if not cubic or count < 4:
        fraction = np.clip((values - positions[index]) / (positions[index + 1] - positions[index]), 0.0, 1.0)
        return index, np.stack([1 - fraction, fraction], axis=-1)
    start = np.clip(index - 1, 0, count - 4)
    nodes = positions[start[:, None] + np.arange(4)]
    weights = np.ones((len(values), 4))
    for k in range(4):
        for j in range(4):
            if j != k:
                weights[:, k] *= (values - nodes[:, j]) / (nodes[:, k] - nodes[:, j])
    return start, weights


def _contract(block, weights, logarithmic):
    """Interpolate along the last axis: cubic in the logarithm where the whole stencil is positive,
    and cubic in the value elsewhere, as for a current near VDS = 0."""
    plain = np.sum(block * weights, axis=-1)
    if not logarithmic:
        return plain
    positive = np.all(block > 0, axis=-1)
    with np.errstate(divide="ignore", invalid="ignore", over="ignore"):
        logged = np.exp(np.sum(np.log(np.where(block > 0, block, 1.0)) * weights, axis=-1))
    return np.where(positive, logged, plain)


class Lookup:
    """gm/ID lookups of one device at one corner, per micrometre of drawn width."""

    def __init__(self, table, device_name):
        self.device = tables.device(device_name)
        if device_name not in table.record["grid"]["lengths"]:
            raise TableError(f"the table of {table.corner} has no {device_name}")
        self.corner = table.corner
        self.finger = table.record["devices"][device_name]["width_um"]
        self.lengths = table.axis("length", device_name)
        self.axes = {name: table.axis(name) for name in ("vgs", "vds", "vsb")}
        self.data = {quantity: table.arrays[f"{device_name}.{quantity}"] for quantity in tables.QUANTITIES}
        self._columns = {}

    # BRACKETS

    def _length(self, length):
        low, high = self.device.length_range
        if not low - 1e-9 <= length <= high + 1e-9:
            raise TableError(f"length {length:g} um of {self.device.name} is outside its range: "
                             f"{self.device.length_reason}")
        index, fraction = self._bracket(np.log(self.lengths), math.log(length), "length", self.lengths, "um")
        if 1e-9 < fraction < 1 - 1e-9:
            shorter, longer = self.lengths[index], self.lengths[index + 1]
            for jump in self.device.jumps:
                if shorter <= jump < longer:
                    raise TableError(f"length {length:g} um of {self.device.name} lies across the model's jump at "
                                     f"{jump:g} um; the table holds {shorter:g} um and {longer:g} um on either side")
        return index, fraction

    def _bracket(self, axis, value, name, shown=None, unit="V"):
        shown = axis if shown is None else shown
        if len(axis) == 1:
            if abs(value - axis[0]) > 1e-9:
                raise TableError(f"{name} {self._number(value, name)} {unit} is not the table's only {name}, "
                                 f"{shown[0]:g} {unit}")
            return 0, 0.0
        if not axis[0] - 1e-9 <= value <= axis[-1] + 1e-9:
            raise TableError(f"{name} {self._number(value, name)} {unit} is outside the table of "
                             f"{self.device.name} at {self.corner} ({shown[0]:g} {unit} to {shown[-1]:g} {unit})")
        index = int(np.clip(np.searchsorted(axis, value, side="right") - 1, 0, len(axis) - 2))
        fraction = float(np.clip((value - axis[index]) / (axis[index + 1] - axis[index]), 0.0, 1.0))
        return index, fraction

    @staticmethod
    def _number(value, name):
        return f"{math.exp(value):g}" if name == "length" else f"{value:g}"

    # INTERPOLATION

    def _stencils(self, length, vds, vsb):
        self._length(length)
        self._bracket(self.axes["vds"], vds, "VDS")
        self._bracket(self.axes["vsb"], vsb, "VSB")
        stencils = [_stencil(np.log(self.lengths), math.log(length), False),
                    _stencil(self.axes["vds"], vds, True), _stencil(self.axes["vsb"], vsb, True)]
        return [(int(start[0]), weights[0]) for start, weights in stencils]

    @staticmethod
    def _take(array, axis, start, size):
        return np.take(array, range(start, start + size), axis=axis)

    def _vgs_column(self, quantity, length, vds, vsb):
        """A stored quantity over the VGS grid, interpolated to one length, VDS and VSB. Solvers ask for
        the same column many times, so the last few are kept."""
        key = (quantity, float(length), float(vds), float(vsb))
        if key in self._columns:
            return self._columns[key]
        column = self._interpolated_column(quantity, length, vds, vsb)
        if len(self._columns) >= COLUMNS_KEPT:
            self._columns.pop(next(iter(self._columns)))
        self._columns[key] = column
        return column

    def _interpolated_column(self, quantity, length, vds, vsb):
        (l_start, l_weights), (d_start, d_weights), (b_start, b_weights) = self._stencils(length, vds, vsb)
        block = self._take(self.data[quantity], 0, l_start, len(l_weights))
        block = self._take(block, 2, d_start, len(d_weights))
        block = self._take(block, 3, b_start, len(b_weights)).astype(float)
        logarithmic = quantity != "vth"
        block = _contract(block, b_weights, logarithmic)
        block = _contract(block, d_weights, logarithmic)
        return _contract(np.moveaxis(block, 0, -1), l_weights, logarithmic)

    def _along_vgs(self, column, vgs, logarithmic=True):
        self._bracket(self.axes["vgs"], vgs, "VGS")
        start, weights = _stencil(self.axes["vgs"], vgs, True)
        return float(_contract(column[start[0]:start[0] + weights.shape[1]], weights[0], logarithmic)[()])

    def _stored(self, quantity, length, vgs, vds, vsb):
        return self._along_vgs(self._vgs_column(quantity, length, vds, vsb), vgs, quantity != "vth")

    def _value(self, output, length, vgs, vds, vsb):
        if output in tables.QUANTITIES:
            return self._stored(output, length, vgs, vds, vsb)
        parts = {quantity: self._stored(quantity, length, vgs, vds, vsb)
                 for quantity in ("id", "gm", "gds", "cgg", "cgso", "cgdo", "cgbo")}
        total = parts["cgg"] + parts["cgso"] + parts["cgdo"] + parts["cgbo"]
        if output == "cgg_total":
            return total
        if output == "gm_id":
            return parts["gm"] / parts["id"]
        if output == "gm_gds":
            return parts["gm"] / parts["gds"]
        return parts["gm"] / (2 * math.pi * total)

    def curve(self, quantity, length, vgs, vds, vsb=0.0):
        """A stored quantity per micrometre at many VGS, for one length, VDS and VSB."""
        if quantity not in tables.QUANTITIES:
            raise TableError(f"unknown stored quantity '{quantity}' (known: {', '.join(tables.QUANTITIES)})")
        vgs = np.asarray(vgs, dtype=float)
        axis = self.axes["vgs"]
        if vgs.size and (vgs.min() < axis[0] - 1e-9 or vgs.max() > axis[-1] + 1e-9):
            low, high = (vgs.min(), vgs.max()) if vgs.min() < axis[0] - 1e-9 else (vgs.max(), vgs.max())
            raise TableError(f"VGS {low if low < axis[0] else high:g} V is outside the table of {self.device.name} "
                             f"at {self.corner} ({axis[0]:g} V to {axis[-1]:g} V)")
        column = self._vgs_column(quantity, length, vds, vsb)
        flat = vgs.ravel()
        start, weights = _stencil(axis, flat, True)
        rows = start[:, None] + np.arange(weights.shape[1])
        values = _contract(column[rows], weights, quantity != "vth")
        return values.reshape(vgs.shape)

    def curve_vds(self, quantity, length, vgs, vds, vsb=0.0):
        """A stored quantity per micrometre at many VDS, for one length, VGS and VSB."""
        if quantity not in tables.QUANTITIES:
            raise TableError(f"unknown stored quantity '{quantity}' (known: {', '.join(tables.QUANTITIES)})")
        vds = np.asarray(vds, dtype=float)
        self._length(length)
        self._bracket(self.axes["vgs"], vgs, "VGS")
        self._bracket(self.axes["vsb"], vsb, "VSB")
        for value in (vds.min(), vds.max()):
            self._bracket(self.axes["vds"], float(value), "VDS")
        logarithmic = quantity != "vth"
        (l_start, l_weights), (g_start, g_weights), (b_start, b_weights) = [
            (int(start[0]), weights[0]) for start, weights in (
                _stencil(np.log(self.lengths), math.log(length), False),
                _stencil(self.axes["vgs"], vgs, True), _stencil(self.axes["vsb"], vsb, True))]
        block = self._take(self.data[quantity], 0, l_start, len(l_weights))
        block = self._take(block, 1, g_start, len(g_weights))
        block = self._take(block, 3, b_start, len(b_weights)).astype(float)
        block = _contract(block, b_weights, logarithmic)
        block = _contract(np.moveaxis(block, 1, -1), g_weights, logarithmic)
        column = _contract(np.moveaxis(block, 0, -1), l_weights, logarithmic)
        flat = vds.ravel()
        start, weights = _stencil(self.axes["vds"], flat, True)
        rows = start[:, None] + np.arange(weights.shape[1])
        return _contract(column[rows], weights, logarithmic).reshape(vds.shape)

    # GM/ID

    def gm_id_curve(self, length, vds, vsb=0.0):
        """gm/ID against VGS on a fine grid, from the interpolated current and transconductance."""
        axis = self.axes["vgs"]
        fine_vgs = np.linspace(axis[0], axis[-1], (len(axis) - 1) * FINE_STEPS + 1)
        current = self.curve("id", length, fine_vgs, vds, vsb)
        gm = self.curve("gm", length, fine_vgs, vds, vsb)
        with np.errstate(divide="ignore", invalid="ignore"):
            ratio = np.where((current > 0) & (gm > 0), gm / current, 0.0)
        return fine_vgs, ratio

    def vgs(self, gm_id, length, vds, vsb=0.0):
        """The VGS at which the device reaches a gm/ID, on the side of strong inversion from its peak."""
        fine_vgs, ratio = self.gm_id_curve(length, vds, vsb)
        peak = int(np.argmax(ratio))
        where = f"{self.device.name} at {self.corner}, L {length:g} um, VDS {vds:g} V, VSB {vsb:g} V"
        if gm_id > ratio[peak]:
            raise TableError(f"gm/ID {gm_id:g} /V is above the largest, {ratio[peak]:.3g} /V, of {where}")
        branch = ratio[peak:]
        if gm_id < branch.min():
            raise TableError(f"gm/ID {gm_id:g} /V is below {branch.min():.3g} /V, which {where} reaches at the "
                             f"table's highest VGS, {fine_vgs[-1]:g} V")
        index = peak + int(np.argmax(branch <= gm_id))
        if index == peak:
            return float(fine_vgs[peak])
        high, low = ratio[index - 1], ratio[index]
        fraction = (high - gm_id) / (high - low) if high != low else 0.0
        return float(fine_vgs[index - 1] + fraction * (fine_vgs[index] - fine_vgs[index - 1]))

    # THE LOOKUP VERB

    def look_up(self, output, length, vds, vsb=0.0, vgs=None, gm_id=None):
        """One figure per micrometre of width, at a given VGS or at a given gm/ID."""
        if output not in OUTPUTS:
            raise TableError(f"unknown output '{output}' (known: {', '.join(OUTPUTS)})")
        if (vgs is None) == (gm_id is None):
            raise TableError("give either vgs or gm_id")
        if gm_id is not None:
            vgs = self.vgs(gm_id, length, vds, vsb)
        return self._value(output, length, vgs, vds, vsb)

    def for_width(self, output, width, length, vds, vsb=0.0, vgs=None, gm_id=None, fingers=1):
        """One figure of a device drawn as m fingers, each of the table's width or within the device's
        finger window of it."""
        finger = width / fingers
        if finger < self.device.min_width - 1e-9:
            raise TableError(f"finger width {finger:g} um of {self.device.name} is below its least, "
                             f"{self.device.min_width:g} um")
        narrower, wider = FINGER_WINDOW_NM[self.device.name]
        offset_nm = (finger - self.finger) * 1000
        if not -narrower - 1e-3 <= offset_nm <= wider + 1e-3:
            raise TableError(f"finger width {finger:g} um of {self.device.name} is outside "
                             f"{self.finger - narrower / 1000:g} um to {self.finger + wider / 1000:g} um, "
                             f"the window within 1 percent of the table's {self.finger:g} um finger")
        value = self.look_up(output, length, vds, vsb, vgs, gm_id)
        return value * width if output in PER_WIDTH else value
