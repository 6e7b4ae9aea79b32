from dataclasses import dataclass

from quill_sizer.layout import primitives


@dataclass
class Row:
    units: list
    direction: str = "both"


# FLOORPLANS
# Rows run bottom to top. An instance that no floorplan names gets a row of
# its own kind at the top, and an instance missing from the netlist is
# skipped.

def _bias_rows(parts):
    leak = parts.take("xleak1", "xleak2", "xleak3", "xleak4")
    mirror = parts.take("xreturn", "xmirror", "xoutput")
    nfets = parts.matched("xwide", "xdiode", dummies=False) + parts.take("xsense", "xkick")
    room = max(_width(leak), _width(mirror)) - _width(nfets)
    return [Row(leak, "up"), Row(nfets + parts.fit(["xreference"], room)), Row(mirror, "down")]


def _avc_rows(parts):
    lower, upper = _split(parts.take_kind("mim"))
    matched = parts.matched("xm1", "xreplica")
    room = max(_width(lower), _width(upper)) - _width(matched)
    resistors = parts.fit(["xload", "xrbias", "xrfilter", "xrout"], room)
    return [Row(lower, "up"), Row(upper, "down"), Row(matched + resistors)]


def _peak_rows(parts):
    # Matched groups of the amplifier and the follower
    nfets = [
        parts.matched("xina", "xinb"),
        parts.matched("xmirb", "xmira"),
        parts.matched("xfa", "xfb"),
    ]
    pfets = [
        parts.matched("xsrca", "xsrcb"),
        parts.matched("xcasb", "xcasa"),
        parts.matched("xfmb", "xfma"),
    ]

    # Single transistors, bias first
    nfets += [[unit] for unit in parts.take("xtail", "xbsn", "xbcn") + parts.take_device("nfet_01v8_lvt")]
    pfets += [[unit] for unit in parts.take("xbsp", "xbcp", "xlimit") + parts.take_device("pfet_01v8_lvt")]
    capacitors = parts.take_kind("mim")

    # Rows as wide as the widest group, and the resistors in the room left
    # at the end of the last nfet row
    width = max((_width(group) for group in nfets + pfets + [capacitors] if group), default=0)
    nfet_rows = _pack(nfets, width) or [[]]
    room = width - _width(nfet_rows[-1]) - round(primitives.DEFAULT_SPACING * 1000)
    resistors = [name for name, (_, kind) in parts.kinds.items() if kind == "resistor"]
    nfet_rows[-1] += parts.fit(resistors, room)
    rows = [Row(capacitors, "up")]
    return rows + [Row(units) for units in nfet_rows + _pack(pfets, width)]


def _pack(groups, width):
    # First fit in the order given, each group kept whole
    rows = []
    for group in groups:
        if not group:
            continue
        for row in rows:
            if _width(row + group) <= width:
                row.extend(group)
                break
        else:
            rows.append(list(group))
    return rows


def _width(units):
    total = 0
    for previous, unit in zip([None] + units[:-1], units):
        if previous is not None:
            total += round(primitives.spacing(previous.device, unit.device) * 1000)
        total += unit.device.box.width()
    return total


FLOORPLANS = {"bias": _bias_rows, "avc": _avc_rows, "peak_detector": _peak_rows}


def _split(units):
    # Two rows of nearly equal width, widest units first
    rows = ([], [])
    for unit in sorted(units, key=lambda unit: -unit.device.box.width()):
        shorter = min(rows, key=lambda row: sum(other.device.box.width() for other in row))
        shorter.append(unit)
    return rows


def rows(parts):
    plan = FLOORPLANS.get(parts.subcircuit.name, _default_rows)
    return [row for row in plan(parts) if row.units] + _default_rows(parts)


def _default_rows(parts):
    rows = []
    for kind in ("mim", "resistor", "mos"):
        units = parts.take_kind(kind)
        if units:
            rows.append(Row(units))
    return rows
