import argparse
import json
import math
import re
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from quill_sizer import block as blocks
from quill_sizer import corners, ngspice, tables
from quill_sizer.lookup import FINGER_WINDOW_NM, Lookup

LIMITS = Path("signoff/detector.limits.toml")
TABLES = Path("build/tables")
FOLDER = Path("build/finger-width")
QUANTITIES = ("id", "gm", "gds")

# Finger widths: these fractions of the table's finger, and every 5 nm step within FINE_SPAN of it,
# all on the 5 nm manufacturing grid
FRACTIONS = (0.90, 0.95, 0.98, 0.99, 0.995, 1.0, 1.005, 1.01, 1.02, 1.05, 1.10)
FINE_SPAN = 0.03
GRID_STEP = 0.005

SEED = 15
POINTS = 48

# Gate overdrive above the table's vth, from just below threshold to strong inversion
OVERDRIVE = (-0.05, 0.5)


# OPERATING POINTS

def on_grid(width):
    return round(round(width / GRID_STEP) * GRID_STEP, 6)


def widths(finger):
    drawn = {on_grid(finger * fraction) for fraction in FRACTIONS}
    steps = round(finger * FINE_SPAN / GRID_STEP)
    drawn |= {on_grid(finger + step * GRID_STEP) for step in range(-steps, steps + 1)}
    return sorted(drawn)


def crosses_a_jump(name, length):
    """Whether the table's lengths either side of a length lie across one of the model's jumps."""
    lengths = np.array(tables.GRID.lengths[name])
    index = int(np.clip(np.searchsorted(lengths, length, side="right") - 1, 0, len(lengths) - 2))
    return any(lengths[index] <= jump < lengths[index + 1] and not math.isclose(length, lengths[index])
               for jump in tables.device(name).jumps)


def draw(name, count, seed=SEED):
    """Length, gate overdrive, VDS and VSB of each point, the same at every corner."""
    generator = np.random.default_rng([seed, list(tables.DEVICES).index(name)])
    low, high = tables.device(name).length_range
    points = []
    while len(points) < count:
        length = round(math.exp(generator.uniform(math.log(low), math.log(high))), 3)
        overdrive = round(generator.uniform(*OVERDRIVE), 3)
        vds = round(generator.uniform(0.1, 1.2), 3)
        vsb = round(generator.uniform(0.0, 0.6), 3)
        if not crosses_a_jump(name, length):
            points.append((length, overdrive, vds, vsb))
    return points


def biases(lookup, points):
    """Each point's length, VGS, VDS and VSB, with VGS at the corner's vth plus the overdrive."""
    found = []
    for length, overdrive, vds, vsb in points:
        threshold = lookup.look_up("vth", length, vds, vsb, vgs=0.6)
        vgs = round(min(threshold + overdrive, lookup.axes["vgs"][-1]), 3)
        found.append((length, vgs, vds, vsb))
    return found


# SECOND SIMULATION

def instance(point, width_index):
    return f"xp{point}w{width_index}"


def deck(corner, name, operating_points, drawn_widths):
    """Every point at every width in one deck, so that the models load once."""
    spec = tables.device(name)
    sign = -1 if spec.polarity == "p" else 1
    lines = [f"* finger width, {name} at {corner.name}", ".include header.sp"]
    for point, (length, vgs, vds, vsb) in enumerate(operating_points):
        lines += [f"vg{point} g{point} 0 {sign * vgs:g}", f"vd{point} d{point} 0 {sign * vds:g}",
                  f"vb{point} b{point} 0 {-sign * vsb:g}"]
        lines += [f"{instance(point, index)} d{point} g{point} 0 b{point} {spec.model} w={width:g} l={length:g}"
                  for index, width in enumerate(drawn_widths)]
    lines += [".control", "op"]
    for point in range(len(operating_points)):
        for index in range(len(drawn_widths)):
            probe = f"@m.{instance(point, index)}.m{spec.model}"
            lines.append("print " + " ".join(f"{probe}[{quantity}]" for quantity in QUANTITIES))
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def simulate(corner, pdk, name, operating_points, drawn_widths, folder):
    """id, gm and gds over points and widths, as an array of shape (points, widths, quantities)."""
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "header.sp").write_text(corners.header(corner, pdk))
    log = ngspice.run(deck(corner, name, operating_points, drawn_widths), folder, "finger_width.sp")
    return read_log(log, name, len(operating_points), len(drawn_widths), folder)


def read_log(log, name, point_count, width_count, where):
    printed = {}
    for match in re.finditer(r"^(@m\.\S+\[\w+\]) = (\S+)$", log, re.MULTILINE):
        try:
            value = float(match.group(2))
        except ValueError:
            value = math.nan
        if not math.isfinite(value):
            raise ngspice.SpiceError(f"{where}: {match.group(1)} is '{match.group(2)}', not a number")
        printed[match.group(1).lower()] = value
    model = tables.device(name).model
    values = np.empty((point_count, width_count, len(QUANTITIES)))
    for point in range(point_count):
        for index in range(width_count):
            for position, quantity in enumerate(QUANTITIES):
                key = f"@m.{instance(point, index)}.m{model}[{quantity}]"
                if key not in printed:
                    raise ngspice.SpiceError(f"{where}: the log prints no {key}")
                values[point, index, position] = printed[key]
    return values


# DRAWN WITH M AND NF

# One nfet_01v8_lvt near threshold, drawn as one 1 um finger and as three
NF_POINT = (1.37, 0.512, 0.437)
DRAWINGS = [("one finger of 1 um", "w=1 m=1", 1.0), ("three fingers as m", "w=1 m=3", 3.0),
            ("three fingers as nf", "w=3 nf=3", 3.0)]


def current(corner, pdk, folder, model, drawing, sign, length, vgs, vds):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "header.sp").write_text(corners.header(corner, pdk))
    lines = ["* finger drawing", ".include header.sp", f"vg g 0 {sign * vgs:g}", f"vd d 0 {sign * vds:g}",
             f"xd d g 0 0 sky130_fd_pr__{model} l={length:g} {drawing}", ".control", "op",
             f"print @m.xd.msky130_fd_pr__{model}[id]", ".endc", ".end", ""]
    log = ngspice.run("\n".join(lines), folder)
    match = re.search(r"\[id\] = (\S+)$", log, re.MULTILINE)
    if not match:
        raise ngspice.SpiceError(f"{folder}: the log prints no id")
    return float(match.group(1))


def drawn_with_nf(pdk):
    length, vgs, vds = NF_POINT
    print(f"nfet_01v8_lvt at L {length:g} um, VGS {vgs:g} V, VDS {vds:g} V: current per um against one 1 um finger")
    for corner_name in ("tt_room", "ff_hot", "ss_cold"):
        corner = corners.select(LIMITS, corner_name)
        reference = None
        for label, drawing, width in DRAWINGS:
            folder = FOLDER / "drawings" / corner_name / label.replace(" ", "_")
            per_um = current(corner, pdk, folder, "nfet_01v8_lvt", drawing, 1, length, vgs, vds) / width
            reference = reference or per_um
            print(f"  {corner_name:<9}{label:<24}{(per_um / reference - 1) * 100:+.2f}%")

    folder = FOLDER / "drawings" / "pfet_nf4"
    try:
        current(corners.select(LIMITS, "tt_room"), pdk, folder, "pfet_01v8_lvt", "w=4 nf=4", -1, 0.71, 0.6, 0.6)
        print("pfet_01v8_lvt, four 1 um fingers as nf at L 0.71 um: ran")
    except ngspice.SpiceError as error:
        fatal = re.search(r"^Fatal: (.*)$", (folder / "deck.log").read_text(), re.MULTILINE)
        print(f"pfet_01v8_lvt, four 1 um fingers as nf at L 0.71 um: {fatal.group(1) if fatal else error}")


# ERRORS

def errors(table, name, operating_points, drawn_widths, measured):
    """The lookup's error against ngspice, and the part due to the width alone: ngspice's figure per
    um at each width over its figure per um at the table's width."""
    lookup = Lookup(table, name)
    exact = drawn_widths.index(on_grid(lookup.finger))
    per_um = np.array([[lookup.look_up(quantity, length, vds, vsb, vgs=vgs) for quantity in QUANTITIES]
                       for length, vgs, vds, vsb in operating_points])
    drawn = np.array(drawn_widths)[None, :, None]
    lookup_error = per_um[:, None, :] * drawn / measured - 1
    measured_per_um = measured / drawn
    width_error = measured_per_um / measured_per_um[:, exact:exact + 1, :] - 1
    return lookup_error, width_error


def worst(values):
    """The signed value of the largest magnitude along the first axis."""
    index = np.argmax(np.abs(values), axis=0)
    return np.take_along_axis(values, index[None], axis=0)[0]


# REPORT

def widest_within(name, drawn_widths, width_errors, limit):
    """The widest run of drawn widths around the table's finger whose width error stays within the
    limit at every point, corner and quantity."""
    largest = np.max([np.abs(found).max(axis=(0, 2)) for found in width_errors], axis=0)
    low = high = drawn_widths.index(on_grid(tables.device(name).width))
    while low > 0 and largest[low - 1] <= limit:
        low -= 1
    while high < len(drawn_widths) - 1 and largest[high + 1] <= limit:
        high += 1
    return drawn_widths[low], drawn_widths[high]


def edges(name):
    """The lookup's window, one grid step outside each of its edges, and the old 10 percent edges."""
    finger = tables.device(name).width
    narrower, wider = FINGER_WINDOW_NM[name]
    labelled = [("old narrow edge", on_grid(0.9 * finger)),
                ("outside narrow", on_grid(finger - narrower / 1000 - GRID_STEP)),
                ("narrow edge", on_grid(finger - narrower / 1000)),
                ("finger", on_grid(finger)),
                ("wide edge", on_grid(finger + wider / 1000)),
                ("outside wide", on_grid(finger + wider / 1000 + GRID_STEP)),
                ("old wide edge", on_grid(1.1 * finger))]
    merged = {}
    for label, width in labelled:
        merged[width] = f"{merged[width]}, {label}" if width in merged else label
    return [(label, width) for width, label in merged.items()]


def columns(values):
    return "".join(f"{value * 100:>+8.2f}" for value in values)


def point_text(point):
    return f"L {point[0]:g} um, VGS {point[1]:g} V, VDS {point[2]:g} V, VSB {point[3]:g} V"


def main():
    parser = argparse.ArgumentParser(description="lookups at finger widths other than the table's, against ngspice")
    parser.add_argument("--corner", action="append", help="default: ss_cold, sf_cold and ff_hot; all: every corner")
    parser.add_argument("--device", action="append", choices=list(tables.DEVICES), help="default: all three")
    parser.add_argument("--points", type=int, default=POINTS, help="operating points a device")
    parser.add_argument("--limit", type=float, default=1.0, help="width error in percent")
    parser.add_argument("--jobs", type=int, default=3, choices=(1, 2, 3))
    parser.add_argument("--json", type=Path, help="also write every figure to this file")
    arguments = parser.parse_args()

    pdk = blocks.kit_path("sky130")
    corner_names = arguments.corner or ["ss_cold", "sf_cold", "ff_hot"]
    if "all" in corner_names:
        corner_names = list(corners.read(LIMITS))
    device_names = arguments.device or list(tables.DEVICES)
    loaded = {corner_name: tables.load(tables.table_path(TABLES, corner_name)) for corner_name in corner_names}
    drawn = {name: draw(name, arguments.points) for name in device_names}

    jobs = []
    for corner_name in corner_names:
        corner = corners.select(LIMITS, corner_name)
        for name in device_names:
            lookup = Lookup(loaded[corner_name], name)
            jobs.append((corner, name, biases(lookup, drawn[name]), widths(lookup.finger)))

    def one(job):
        corner, name, operating_points, drawn_widths = job
        measured = simulate(corner, pdk, name, operating_points, drawn_widths, FOLDER / corner.name / name)
        return errors(loaded[corner.name], name, operating_points, drawn_widths, measured)

    with ThreadPoolExecutor(max_workers=arguments.jobs) as pool:
        results = list(pool.map(one, jobs))

    # EVERY WIDTH
    print("Largest error over the points in percent, signed: the lookup's against ngspice, and ngspice's per um "
          "against the table's finger (width)")
    record = []
    for (corner, name, operating_points, drawn_widths), (lookup_error, width_error) in zip(jobs, results):
        print(f"{name} at {corner.name}, {len(operating_points)} points")
        print(f"  {'W (um)':>7}{'lookup id':>10}{'gm':>8}{'gds':>8}{'width id':>10}{'gm':>8}{'gds':>8}"
              "  width worst at")
        for index, width in enumerate(drawn_widths):
            point = operating_points[int(np.argmax(np.abs(width_error[:, index]).max(axis=1)))]
            print(f"  {width:>7g}  {columns(worst(lookup_error[:, index]))}  "
                  f"{columns(worst(width_error[:, index]))}  {point_text(point)}")
        record.append({"corner": corner.name, "device": name, "widths": drawn_widths,
                       "points": operating_points, "quantities": list(QUANTITIES),
                       "lookup_error": lookup_error.tolist(), "width_error": width_error.tolist()})

    # EDGES
    print()
    print("At the edges of the lookup's window and of the old 10 percent window")
    print(f"  {'device':<15}{'corner':<9}{'edge':<20}{'W (um)':>7}{'lookup id':>10}{'gm':>8}{'gds':>8}"
          f"{'width id':>10}{'gm':>8}{'gds':>8}")
    for name in device_names:
        for label, width in edges(name):
            for entry in record:
                if entry["device"] != name:
                    continue
                index = entry["widths"].index(width)
                print(f"  {name:<15}{entry['corner']:<9}{label:<20}{width:>7g}  "
                      f"{columns(worst(np.array(entry['lookup_error'])[:, index]))}  "
                      f"{columns(worst(np.array(entry['width_error'])[:, index]))}")

    print()
    print(f"Widest widths whose width error stays within {arguments.limit:g} percent at every point, "
          f"corner and quantity, against the lookup's window")
    for name in device_names:
        chosen = [entry for entry in record if entry["device"] == name]
        low, high = widest_within(name, chosen[0]["widths"], [np.array(entry["width_error"]) for entry in chosen],
                                  arguments.limit / 100)
        finger = tables.device(name).width
        narrower, wider = FINGER_WINDOW_NM[name]
        print(f"  {name:<15}{low:g} um to {high:g} um, window {finger - narrower / 1000:g} um to "
              f"{finger + wider / 1000:g} um")

    if arguments.json:
        arguments.json.parent.mkdir(parents=True, exist_ok=True)
        arguments.json.write_text(json.dumps(record, indent=1))

    print()
    drawn_with_nf(pdk)


if __name__ == "__main__":
    main()
