import math
import multiprocessing
from concurrent.futures import ProcessPoolExecutor, ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from quill_sizer import ngspice, passives, tables
from quill_sizer.devices import Corner
from quill_sizer.lookup import Lookup

TYPICAL = "tt_room"

# Drawing grid of the sizes (um) and the largest MIM square (um)
RESISTOR_STEP = 0.1
SIDE_STEP = 0.1
LARGEST_SIDE = 30.0

# Area per unit of each passive, for choosing between them, from the layout primitives' cells at
# tt_room: a res_xhigh_po snake of 0.35 um takes about 1.0 um2 per um of length (7376 ohm), and a MIM
# square about 1.07 times its side squared (2 fF per um2).
RESISTOR_AREA = 1.0 / 7376
CAPACITOR_AREA = 1.07 / 2e-15


class SizingError(Exception):
    pass


@dataclass
class Record:
    devices: str
    size: str
    choice: str
    set_by: str
    rejected: list = field(default_factory=list)
    predicted: dict = field(default_factory=dict)


def round_to(value, step):
    return round(round(value / step) * step, 6)


# PARALLEL WORK
# Workers are forked, so that they share the loaded tables instead of loading their own.

SHARED = {}


def parallel(function, items, jobs):
    if jobs <= 1 or len(items) <= 1:
        return [function(item) for item in items]
    with ProcessPoolExecutor(max_workers=jobs, mp_context=multiprocessing.get_context("fork")) as pool:
        return list(pool.map(function, items))


# CORNERS

def corner_context(specification, pdk, table_folder, folder, name, devices, roles):
    """One corner's tables and passives, with a lookup of each device kind that devices names and the
    kind of each matched device. A stale or missing table is an error, not a rebuild."""
    corner = specification.corners[name]
    path = tables.table_path(table_folder, name)
    table = tables.load(path)
    if table.record != tables.record(corner, pdk, tables.GRID, ngspice.version()):
        raise SizingError(f"the table {path} is stale: run quill-sizer tables")
    measured = passives.measure(corner, pdk, Path(folder) / name)
    return Corner(name, corner.vdd, Lookup(table, devices["nfet"]), Lookup(table, devices["pfet"]), measured,
                  roles)


def corner_contexts(specification, pdk, table_folder, folder, jobs, devices, roles):
    """Tables and passives of every corner of the specification."""
    names = list(specification.corners)
    with ThreadPoolExecutor(max_workers=max(1, jobs)) as pool:
        found = pool.map(lambda name: corner_context(specification, pdk, table_folder, Path(folder) / "passives",
                                                     name, devices, roles), names)
        return dict(zip(names, found))


# PASSIVES

def squares(passives_at, farads):
    """The fewest equal MIM squares of at most the largest side that reach a capacitance."""
    count = max(1, math.ceil(farads / passives_at.capacitor(LARGEST_SIDE)))
    side = math.ceil(passives_at.capacitor_side(farads, count) / SIDE_STEP) * SIDE_STEP
    return count, round(side, 6)


# MARGINS

def row_margins(figures, specification):
    """Smallest relative margin of each binding row over the corners, with the corner that sets it."""
    found = {}
    for row in specification.rows.values():
        figure = row.figure.split(".")[-1]
        worst = None
        for corner, values in figures.items():
            if figure not in values:
                continue
            value = values[figure]
            margin = value / row.low - 1 if math.isfinite(row.low) else 1 - value / row.high
            if worst is None or margin < worst[0]:
                worst = (margin, corner, value)
        if worst is not None:
            found[row.name] = worst
    return found


# RE-CENTRING
# A size that moves two margins in opposite senses, such as a load that raises a gain and lowers a
# headroom, is scaled by the factor that makes the worse of them the largest.

FACTORS = np.linspace(0.8, 1.25, 451)


def recentre(worst, factors=FACTORS):
    """The factor on a size at which worst(factor), a design's smallest margin, is largest."""
    return float(factors[int(np.argmax([worst(factor) for factor in factors]))])


# RECORDS

def below(margin, chosen, tie):
    if margin < chosen:
        return f"below the chosen {chosen * 100:.1f} %"
    return f"as good as the chosen, which has {tie}"


def records_text(records):
    width = max(len(record.devices) for record in records)
    lines = [f"{'devices':{width}}  size", f"{'-' * width}  {'-' * 4}"]
    lines += [f"{record.devices:{width}}  {record.size}" for record in records]
    lines.append("")
    for record in records:
        lines += [f"{record.devices}: {record.size}", f"  chosen   {record.choice}", f"  set by   {record.set_by}"]
        lines += [f"  rejected {line}" for line in record.rejected]
        lines += [f"  predicts {key}: {value}" for key, value in record.predicted.items()]
        lines.append("")
    return "\n".join(lines)


def record_sections(records):
    """The records as sections of a design note."""
    lines = []
    for record in records:
        title = f"{record.devices}"
        lines += [title, "-" * len(title), "", f"{record.size}.", "", f"* Chosen: {record.choice}.",
                  f"* Set by: {record.set_by.rstrip('.')}."]
        lines += [f"* Rejected: {line.rstrip('.')}." for line in record.rejected]
        lines += [f"* Predicted {key}: {value}." for key, value in record.predicted.items()]
        lines.append("")
    return lines


def plain_table(titles, rows):
    widths = [max(len(str(cell)) for cell in column) for column in zip(titles, *rows)]
    lines = ["  ".join(str(cell).ljust(width) for cell, width in zip(titles, widths)).rstrip()]
    lines += ["  ".join(str(cell).ljust(width) for cell, width in zip(row, widths)).rstrip() for row in rows]
    return lines


def rst_table(titles, rows):
    widths = [max(len(str(cell)) for cell in column) for column in zip(titles, *rows)]
    rule = "  ".join("=" * width for width in widths)
    lines = [rule, "  ".join(str(cell).ljust(width) for cell, width in zip(titles, widths)).rstrip(), rule]
    lines += ["  ".join(str(cell).ljust(width) for cell, width in zip(row, widths)).rstrip() for row in rows]
    return lines + [rule]
