import math
from dataclasses import dataclass, field

import klayout.db as db

from quill_sizer.layout import layers

GRID = 5

# SIZE LIMITS (nm)
MOS_LIMITS = {
    "nfet_01v8_lvt": {"w": (420, 2000), "l": (500, 20000)},
    "pfet_01v8_lvt": {"w": (420, 1000), "l": (350, 20000)},
}
FINGER_LIMITS = (1, 16)
DUMMY_LIMITS = (0, 2)

# The kit's Magic device generator stops the MIM at 30 um a side.
MIM_LIMITS = (5000, 30000)

XHIGH_WIDTHS = (350, 690)
XHIGH_LENGTH_LIMITS = (2000, 60000)
LEG_LIMITS = (1, 16)
SNAKE_LEG_LIMITS = (2, 32)
SNAKE_SPACE = 500

# Magic counts each inner corner square of a bent xhigh_po body as half a
# square, which is its corner chop for uhrpoly.
CORNER_CHOP = 0.5

TAP_KINDS = ("ptap", "ntap")
TAP_MINIMUM = (410, 290)

# Space between the contacts of a tap strip (nm)
TAP_CONTACT_SPACE = 1830

# Cut size, spacing and enclosure
CUTS = {
    "mcon": (170, 190, 60),
    "via1": (150, 170, 85),
    "via2": (200, 200, 85),
    "via3": (200, 200, 90),
}
MINIMUM_AREA = {"li1": 56100, "met1": 83000, "met2": 67600, "met3": 240000, "met4": 240000}
MINIMUM_WIDTH = {"li1": 170, "met1": 140, "met2": 140, "met3": 300, "met4": 300}

# SPACING BETWEEN DEVICE BOXES (um)
# Implant spacing sets the default. Two n-well boxes stay 1.27 um apart, since
# their wells would otherwise have to be joined by the block. A MIM needs no
# room from devices below met3, but other met3 keeps 1.2 um from its box.
DEFAULT_SPACING = 0.38
SPACING = {
    frozenset(["pfet_01v8_lvt"]): 1.27,
    frozenset(["pfet_01v8_lvt", "ntap"]): 1.27,
    frozenset(["ntap"]): 1.27,
    frozenset(["nfet_01v8_lvt", "pfet_01v8_lvt"]): 0.3,
    frozenset(["res_xhigh_po"]): 0.6,
    frozenset(["cap_mim_m3_1"]): 1.2,
    frozenset(["cap_mim_m3_1", "via_stack"]): 1.2,
}
KINDS = ("nfet_01v8_lvt", "pfet_01v8_lvt", "cap_mim_m3_1", "res_xhigh_po", "ptap", "ntap", "via_stack")


@dataclass
class Device:
    cell: db.Cell
    pins: dict
    kind: str
    params: dict = field(default_factory=dict)

    @property
    def box(self):
        return self.cell.bbox()


def spacing(first, second):
    kinds = [getattr(item, "kind", item) for item in (first, second)]
    for kind in kinds:
        if kind not in KINDS:
            raise ValueError(f"unknown device kind {kind!r}")
    key = frozenset(kinds)
    if key in SPACING:
        return SPACING[key]
    if "cap_mim_m3_1" in key:
        return 0.0
    return DEFAULT_SPACING


# REQUEST CHECKS

def _size_nm(value, what):
    if value is None:
        raise ValueError(f"{what} is missing")
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise ValueError(f"{what} must be a number of um, not {value!r}")
    if not math.isfinite(value) or value <= 0:
        raise ValueError(f"{what} must be positive, not {value}")
    nm = round(value * 1000)
    if abs(nm - value * 1000) > 1e-6 or nm % GRID:
        raise ValueError(f"{what} = {value} um is off the 5 nm grid")
    return nm


def _count(value, what, limits):
    if value is None:
        raise ValueError(f"{what} is missing")
    if isinstance(value, bool) or not isinstance(value, int):
        raise ValueError(f"{what} must be a whole number, not {value!r}")
    low, high = limits
    if value < low:
        raise ValueError(f"{what} = {value} is below the limit of {low}")
    if value > high:
        raise ValueError(f"{what} = {value} is above the limit of {high}")
    return value


def _within(nm, what, limits, device):
    low, high = limits
    if nm < low:
        raise ValueError(f"{device} {what} = {nm / 1000:g} um is below the limit of {low / 1000:g} um")
    if nm > high:
        raise ValueError(f"{device} {what} = {nm / 1000:g} um is above the limit of {high / 1000:g} um")


def _check_layout(layout):
    if not isinstance(layout, db.Layout):
        raise ValueError("layout must be a klayout.db.Layout")
    if abs(layout.dbu - 0.001) > 1e-12:
        raise ValueError(f"layout dbu must be 0.001 um, not {layout.dbu}")


def _size_tag(nm):
    return f"{nm / 1000:g}".replace(".", "p")


# DRAWING HELPERS

def _snap_down(value):
    return (value // GRID) * GRID


def _snap_up(value):
    return -((-value) // GRID) * GRID


def _cuts(low, high, size, space):
    count = (high - low + space) // (size + space)
    if count < 1:
        return []
    span = count * size + (count - 1) * space
    start = low + _snap_down((high - low - span) // 2)
    return [start + k * (size + space) for k in range(count)]


def _grown(low, high, minimum):
    if high - low >= minimum:
        return low, high
    grow = _snap_up((minimum - (high - low) + 1) // 2)
    return low - grow, high + grow


class _Canvas:
    def __init__(self, layout, cell, draw):
        self.layout = layout
        self.cell = cell
        self.draw = draw

    def box(self, layer, x0, y0, x1, y1):
        box = db.Box(min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1))
        if self.draw:
            self.cell.shapes(layers.index(self.layout, layer)).insert(box)
        return box

    def cut_array(self, layer, x0, y0, x1, y1):
        size, space, _ = CUTS[layer]
        for x in _cuts(x0, x1, size, space):
            for y in _cuts(y0, y1, size, space):
                self.box(layer, x, y, x + size, y + size)

    def tap_strip(self, x0, x1, centre):
        # Contacted strip, 0.33 um high. Its contacts stand 2 um apart, each licon under an mcon: Magic's
        # resistance extraction makes a node of every contact, and the simulation of a whole block slows
        # with the nodes of its body taps.
        self.box("tap", x0, centre - 165, x1, centre + 165)
        contacts = _cuts(x0 + 120, x1 - 120, 170, TAP_CONTACT_SPACE) or _cuts(x0 + 120, x1 - 120, 170, 170)
        for x in contacts:
            self.box("licon", x, centre - 85, x + 170, centre + 85)
        li_x0, li_x1 = contacts[0] - 80, contacts[-1] + 250
        self.box("li1", li_x0, centre - 85, li_x1, centre + 85)
        for x in contacts:
            self.box("mcon", x, centre - 85, x + 170, centre + 85)
        return self.box("met1", li_x0, centre - 145, li_x1, centre + 145)


def _open(layout, name):
    # A cell of this name was drawn by an equal request, so only its pins are recomputed.
    if layout.has_cell(name):
        return layout.cell(name), False
    return layout.create_cell(name), True


# MOS

def _mos_kind(device):
    name = str(device)
    if name.startswith("sky130_fd_pr__"):
        name = name[len("sky130_fd_pr__"):]
    if name not in MOS_LIMITS:
        raise ValueError(f"unknown MOS device {device!r}; we draw {', '.join(sorted(MOS_LIMITS))}")
    return name


def mos(layout, device, w, l, fingers=1, dummies=0):
    _check_layout(layout)
    kind = _mos_kind(device)
    width = _size_nm(w, "w")
    length = _size_nm(l, "l")
    _within(width, "w", MOS_LIMITS[kind]["w"], kind)
    _within(length, "l", MOS_LIMITS[kind]["l"], kind)
    fingers = _count(fingers, "fingers", FINGER_LIMITS)
    if isinstance(dummies, (tuple, list)) and len(dummies) == 2:
        left, right = (_count(count, "dummies", DUMMY_LIMITS) for count in dummies)
    else:
        left = right = _count(dummies, "dummies", DUMMY_LIMITS)
    p_type = kind.startswith("pfet")

    name = f"{kind}_w{_size_tag(width)}_l{_size_tag(length)}_nf{fingers}"
    if left == right and left:
        name += f"_dummy{left}"
    elif left != right:
        name += f"_dummy{left}{right}"
    cell, draw = _open(layout, name)
    canvas = _Canvas(layout, cell, draw)

    # Gates and diffusion strips, left to right
    gates = left + fingers + right
    real = range(left, left + fingers)
    gate_x = [290 + k * (length + 280) for k in range(gates)]
    diff_right = gate_x[-1] + length + 290
    strip_x = [gate_x[0] - 140] + [x + length + 140 for x in gate_x]

    def strip_net(strip):
        strip = min(max(strip, left), left + fingers)
        return "s" if (strip - left) % 2 == 0 else "d"

    canvas.box("diff", 0, 0, diff_right, width)
    implant, tap_implant = ("psdm", "nsdm") if p_type else ("nsdm", "psdm")
    canvas.box(implant, -125, -125, diff_right + 125, width + 125)
    canvas.box("lvtn", gate_x[0] - 180, -180, gate_x[-1] + length + 180, width + 180)

    # Source and drain strips
    contact_y = _cuts(60, width - 60, 170, 170)
    li_low, li_high = _grown(contact_y[0] - 80, contact_y[-1] + 250, 400)
    via_count = 1 if width < 800 else 2
    via_span = via_count * 150 + (via_count - 1) * 170
    via_low = _snap_down(width // 2 - via_span // 2)
    via_high = via_low + via_span

    strips = []
    for strip, centre in enumerate(strip_x):
        x0 = centre - 85
        for y in contact_y:
            canvas.box("licon", x0, y, x0 + 170, y + 170)
        canvas.box("li1", x0, li_low, x0 + 170, li_high)
        mcon_y = _cuts(li_low, li_high, 170, 190)
        for y in mcon_y:
            canvas.box("mcon", x0, y, x0 + 170, y + 170)
        low, high = mcon_y[0] - 60, mcon_y[-1] + 230
        if strip_net(strip) == "d":
            low, high = min(low, via_low - 85), max(high, via_high + 85)
        strips.append((centre, low, high))

    # Sources join on met1 below the diffusion, and drains on met2 over it.
    source_top = min(-200, _snap_down(min(low for _, low, _ in strips) - 140))
    source_bottom = source_top - 300
    for strip, (centre, low, high) in enumerate(strips):
        if strip_net(strip) == "d":
            canvas.box("met1", centre - 130, low, centre + 130, high)
            for y in range(via_low, via_high, 320):
                canvas.box("via1", centre - 75, y, centre + 75, y + 150)
        else:
            canvas.box("met1", centre - 130, source_bottom, centre + 130, high)

    drain_x = [centre for strip, (centre, _, _) in enumerate(strips) if strip_net(strip) == "d"]
    source_x = [centre for strip, (centre, _, _) in enumerate(strips) if strip_net(strip) == "s"]
    drain_bus = canvas.box("met2", min(drain_x) - 130, via_low - 85, max(drain_x) + 130, via_high + 85)
    source_bus = canvas.box("met1", min(source_x) - 130, source_bottom, max(source_x) + 130, source_top)

    # Gate fingers and the gate bar
    first, last = gate_x[real[0]], gate_x[real[-1]] + length
    bar_low = width + 200
    for k in real:
        canvas.box("poly", gate_x[k], -130, gate_x[k] + length, bar_low)
    canvas.box("poly", first, bar_low, last, bar_low + 270)
    contact_low, contact_high = bar_low + 50, bar_low + 220
    contact_x = _cuts(first + 80, last - 80, 170, 170)
    for x in contact_x:
        canvas.box("licon", x, contact_low, x + 170, contact_high)
    canvas.box("npc", contact_x[0] - 100, contact_low - 100, contact_x[-1] + 270, contact_high + 100)
    li_x0, li_x1 = min(contact_x[0] - 80, first), max(contact_x[-1] + 250, last)
    canvas.box("li1", li_x0, contact_low, li_x1, contact_high)
    for x in _cuts(li_x0 + 60, li_x1 - 60, 170, 190):
        canvas.box("mcon", x, contact_low, x + 170, contact_high)
    gate_bus = canvas.box("met1", li_x0, contact_low - 65, li_x1, contact_high + 65)

    # Dummy gates are shorted to the strips on either side of them, under the
    # source bus or, on a drain end, through a met2 strap to the drain bus.
    dummy_high = -300
    dummy_low = dummy_high - 170
    poly_bottom = dummy_low - 50 if left + right else -130
    dummy_gates = [k for k in range(gates) if k not in real]
    for side in (dummy_gates[:left], dummy_gates[left:]):
        if not side:
            continue
        contacts = []
        for k in side:
            canvas.box("poly", gate_x[k], poly_bottom, gate_x[k] + length, width + 130)
            x = gate_x[k] + _snap_down((length - 170) // 2)
            canvas.box("licon", x, dummy_low, x + 170, dummy_high)
            canvas.box("li1", x, dummy_low - 80, x + 170, dummy_high + 80)
            canvas.box("mcon", x, dummy_low, x + 170, dummy_high)
            contacts.append(x)
        canvas.box("npc", contacts[0] - 100, dummy_low - 100, contacts[-1] + 270, dummy_high + 100)
        if strip_net(side[0]) == "d":
            canvas.box("met1", contacts[0] - 45, dummy_low - 75, contacts[-1] + 215, dummy_high + 75)
            for x in contacts:
                canvas.box("via1", x + 10, dummy_low + 10, x + 160, dummy_high - 10)
            canvas.box("met2", contacts[0] - 45, dummy_low - 75, contacts[-1] + 215, via_high + 85)

    # Body tap strip
    tap_centre = min(source_bottom - 285, poly_bottom - 220)
    if left + right:
        tap_centre = min(tap_centre, dummy_low - 415)
    tap_centre = _snap_down(tap_centre)
    body_bus = canvas.tap_strip(0, diff_right, tap_centre)
    canvas.box(tap_implant, -125, tap_centre - 290, diff_right + 125, tap_centre + 290)
    if p_type:
        canvas.box("nwell", -180, tap_centre - 345, diff_right + 180, width + 180)

    pins = {
        "d": [("met2", drain_bus)],
        "g": [("met1", gate_bus)],
        "s": [("met1", source_bus)],
        "b": [("met1", body_bus)],
    }
    params = {"w": width / 1000, "l": length / 1000, "fingers": fingers, "dummies": (left, right)}
    return Device(cell, pins, kind, params)


# MIM CAPACITOR

def mim_cap(layout, w, l):
    _check_layout(layout)
    width = _size_nm(w, "w")
    length = _size_nm(l, "l")
    _within(width, "w", MIM_LIMITS, "cap_mim_m3_1")
    _within(length, "l", MIM_LIMITS, "cap_mim_m3_1")

    cell, draw = _open(layout, f"cap_mim_m3_1_w{_size_tag(width)}_l{_size_tag(length)}")
    canvas = _Canvas(layout, cell, draw)

    canvas.box("capm", 0, 0, width, length)
    top_plate = canvas.box("met4", 0, 0, width, length)
    canvas.cut_array("via3", 140, 140, width - 140, length - 140)

    # The bottom plate runs out 1 um on the left as the c1 landing. Its pin
    # stops 0.44 um short of the top plate, so met4 dropped on it stays clear.
    canvas.box("met3", -1000, -140, width + 140, length + 140)
    landing = db.Box(-1000, -140, -440, length + 140)

    pins = {"c0": [("met4", top_plate)], "c1": [("met3", landing)]}
    return Device(cell, pins, "cap_mim_m3_1", {"w": width / 1000, "l": length / 1000})


# XHIGH_PO RESISTOR

# Each head holds one 0.19 by 2 um contact that butts the resistor body.
# Magic extracts l as the length of the poly_res marker, which ends at the
# contacts.
HEAD = 2080


def _head(canvas, x0, width, edge, outward):
    low, high = (edge - HEAD, edge) if outward < 0 else (edge, edge + HEAD)
    cut_x = _snap_down((width - 190) // 2)
    mcon_x = _snap_down((width - 170) // 2)
    canvas.box("poly", x0, low, x0 + width, high)
    if outward < 0:
        canvas.box("licon", x0 + cut_x, edge - 2000, x0 + cut_x + 190, edge)
        pad_low, pad_high = low, edge + 80
    else:
        canvas.box("licon", x0 + cut_x, edge, x0 + cut_x + 190, edge + 2000)
        pad_low, pad_high = edge - 80, high
    canvas.box("li1", x0, pad_low, x0 + width, pad_high)
    for y in _cuts(pad_low + 60, pad_high - 60, 170, 190):
        canvas.box("mcon", x0 + mcon_x, y, x0 + mcon_x + 170, y + 170)
    return canvas.box("met1", x0, pad_low, x0 + width, pad_high)


def _resistor_surround(canvas, right_edge, bottom, top):
    urpm_x0, urpm_x1 = _grown(-200, right_edge + 200, 1270)
    canvas.box("urpm", urpm_x0, bottom - 200, urpm_x1, top + 200)
    canvas.box("psdm", -110, bottom - 110, right_edge + 110, top + 110)
    canvas.box("npc", -95, bottom - 95, right_edge + 95, top + 95)

    # Substrate tap below the heads
    tap_centre = bottom - 865
    sub_bus = canvas.tap_strip(urpm_x0, urpm_x1, tap_centre)
    canvas.box("psdm", urpm_x0 - 125, tap_centre - 290, urpm_x1 + 125, tap_centre + 290)
    return sub_bus


def snake_legs(w, l, legs):
    """Leg height and first-leg extension (nm) that give a snake Magic's length l."""
    width = _size_nm(w, "w")
    length = _size_nm(l, "l")
    legs = _count(legs, "legs", SNAKE_LEG_LIMITS)
    return _snake_legs(width, length, legs)


def _snake_legs(width, length, legs):
    # Magic's length of a snake of legs h high is N h + (N - 1)(s - 2 w + 2 chop w).
    corner = round((2 - 2 * CORNER_CHOP) * width)
    body = length - (legs - 1) * (SNAKE_SPACE - corner)
    height = _snap_down(body // legs)
    return height, body - legs * height


def xhigh_po(layout, w, l, legs=1, snake=False):
    _check_layout(layout)
    width = _size_nm(w, "w")
    length = _size_nm(l, "l")
    if width not in XHIGH_WIDTHS:
        allowed = " or ".join(f"{x / 1000:g}" for x in XHIGH_WIDTHS)
        raise ValueError(f"res_xhigh_po w = {width / 1000:g} um is not a kit width ({allowed} um)")
    if snake:
        legs = _count(legs, "legs", SNAKE_LEG_LIMITS)
        return _xhigh_po_snake(layout, width, length, legs)
    _within(length, "l", XHIGH_LENGTH_LIMITS, "res_xhigh_po")
    legs = _count(legs, "legs", LEG_LIMITS)

    name = f"res_xhigh_po_w{_size_tag(width)}_l{_size_tag(length)}"
    if legs > 1:
        name += f"_x{legs}"
    cell, draw = _open(layout, name)
    canvas = _Canvas(layout, cell, draw)

    pitch = width + 500
    pads = []
    for leg in range(legs):
        x0 = leg * pitch
        canvas.box("poly", x0, 0, x0 + width, length)
        canvas.box("poly_res", x0, 0, x0 + width, length)
        pads.append([_head(canvas, x0, width, 0, -1), _head(canvas, x0, width, length, 1)])

    # Series joins
    for leg in range(legs - 1):
        end = 1 if leg % 2 == 0 else 0
        left, right = pads[leg][end], pads[leg + 1][end]
        canvas.box("met1", left.left, left.bottom, right.right, right.top)

    right_edge = (legs - 1) * pitch + width
    sub_bus = _resistor_surround(canvas, right_edge, -HEAD, length + HEAD)

    pins = {
        "r0": [("met1", pads[0][0])],
        "r1": [("met1", pads[-1][legs % 2])],
        "sub": [("met1", sub_bus)],
    }
    params = {"w": width / 1000, "l": length / 1000, "legs": legs}
    return Device(cell, pins, "res_xhigh_po", params)


def _xhigh_po_snake(layout, width, length, legs):
    height, extra = _snake_legs(width, length, legs)
    _within(height, "leg length", XHIGH_LENGTH_LIMITS, "res_xhigh_po")

    name = f"res_xhigh_po_w{_size_tag(width)}_l{_size_tag(length)}_s{legs}"
    cell, draw = _open(layout, name)
    canvas = _Canvas(layout, cell, draw)

    # One poly body, joined by bridges w high at alternate ends. The first leg
    # runs on below the others by the rounding left over from the leg height.
    pitch = width + SNAKE_SPACE
    for leg in range(legs):
        x0 = leg * pitch
        bottom = -extra if leg == 0 else 0
        for layer in ("poly", "poly_res"):
            canvas.box(layer, x0, bottom, x0 + width, height)
    for leg in range(legs - 1):
        x0 = leg * pitch
        low = height - width if leg % 2 == 0 else 0
        for layer in ("poly", "poly_res"):
            canvas.box(layer, x0, low, x0 + pitch + width, low + width)

    last_x = (legs - 1) * pitch
    first_pad = _head(canvas, 0, width, -extra, -1)
    if legs % 2:
        last_pad = _head(canvas, last_x, width, height, 1)
        top = height + HEAD
    else:
        last_pad = _head(canvas, last_x, width, 0, -1)
        top = height
    sub_bus = _resistor_surround(canvas, last_x + width, -extra - HEAD, top)

    pins = {
        "r0": [("met1", first_pad)],
        "r1": [("met1", last_pad)],
        "sub": [("met1", sub_bus)],
    }
    params = {"w": width / 1000, "l": length / 1000, "legs": legs, "snake": True,
              "leg": height / 1000, "extra": extra / 1000}
    return Device(cell, pins, "res_xhigh_po", params)


# TAPS AND VIA STACKS

def tap(layout, kind, w, h, top="met1"):
    _check_layout(layout)
    if kind not in TAP_KINDS:
        raise ValueError(f"unknown tap kind {kind!r}; we draw {' and '.join(TAP_KINDS)}")
    if top not in ("li1", "met1"):
        raise ValueError(f"a tap ends on li1 or met1, not {top!r}")
    width = _size_nm(w, "w")
    height = _size_nm(h, "h")
    _within(width, "w", (TAP_MINIMUM[0], math.inf), kind)
    _within(height, "h", (TAP_MINIMUM[1], math.inf), kind)

    cell, draw = _open(layout, f"{kind}_w{_size_tag(width)}_h{_size_tag(height)}_{top}")
    canvas = _Canvas(layout, cell, draw)

    canvas.box("tap", 0, 0, width, height)
    if kind == "ptap":
        canvas.box("psdm", -125, -125, width + 125, height + 125)
    else:
        canvas.box("nsdm", -125, -125, width + 125, height + 125)
        well_x0, well_x1 = _grown(-180, width + 180, 840)
        well_y0, well_y1 = _grown(-180, height + 180, 840)
        canvas.box("nwell", well_x0, well_y0, well_x1, well_y1)
    for x in _cuts(120, width - 120, 170, 170):
        for y in _cuts(60, height - 60, 170, 170):
            canvas.box("licon", x, y, x + 170, y + 170)
    pins = [("li1", canvas.box("li1", 0, 0, width, height))]
    if top == "met1":
        canvas.cut_array("mcon", 60, 60, width - 60, height - 60)
        pins.insert(0, ("met1", canvas.box("met1", 0, 0, width, height)))
    return Device(cell, {"b": pins}, kind, {"w": width / 1000, "h": height / 1000})


def via_stack(layout, bottom, top, w, h):
    _check_layout(layout)
    allowed = layers.ROUTING[:5]
    for name, what in ((bottom, "bottom"), (top, "top")):
        if name not in allowed:
            raise ValueError(f"via stack {what} layer {name!r} is not one of {', '.join(allowed)}")
    low, high = allowed.index(bottom), allowed.index(top)
    if high <= low:
        raise ValueError(f"via stack top {top} must lie above bottom {bottom}")
    width = _size_nm(w, "w")
    height = _size_nm(h, "h")
    stack = allowed[low:high + 1]

    for name in stack[:-1]:
        cut = layers.CUT_ABOVE[name]
        size, _, enclosure = CUTS[cut]
        for value, what in ((width, "w"), (height, "h")):
            _within(value, what, (size + 2 * enclosure, math.inf), f"via stack {cut}")
    for name in stack:
        _within(min(width, height), "side", (MINIMUM_WIDTH[name], math.inf), f"via stack {name}")
        if width * height < MINIMUM_AREA[name]:
            raise ValueError(f"via stack area {width * height / 1e6:g} um2 is below the {name} limit of "
                             f"{MINIMUM_AREA[name] / 1e6:g} um2")

    cell, draw = _open(layout, f"via_{bottom}_{top}_w{_size_tag(width)}_h{_size_tag(height)}")
    canvas = _Canvas(layout, cell, draw)
    boxes = []
    for name in stack:
        boxes.append((name, canvas.box(name, 0, 0, width, height)))
        if name != top:
            cut = layers.CUT_ABOVE[name]
            margin = CUTS[cut][2]
            canvas.cut_array(cut, margin, margin, width - margin, height - margin)
    return Device(cell, {"net": list(reversed(boxes))}, "via_stack", {"w": width / 1000, "h": height / 1000})


# PORT LABELS

def label(layout, cell, pins, transform=None):
    transform = transform or db.Trans()
    for name, shapes in pins.items():
        layer, box = shapes[0]
        box = box.transformed(transform)
        cell.shapes(layers.pin_index(layout, layer)).insert(box)
        cell.shapes(layers.label_index(layout, layer)).insert(db.Text(name, db.Trans(box.center())))
