import argparse
import math
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from quill_sizer import block as blocks
from quill_sizer import corners, tables
from quill_sizer.lookup import Lookup

LIMITS = Path("signoff/detector.limits.toml")
FOLDER = Path("build/table-accuracy")

# Off the grid in width, length, VGS, VDS and VSB, as in the tests
POINTS = [
    ("nfet_01v8_lvt", 3, 1.37, 0.512, 0.437, 0.13),
    ("pfet_01v8_lvt", 3, 2.3, 0.553, 0.611, 0.07),
    ("nfet_03v3_nvt", 2, 0.63, 0.213, 0.337, 0.27),
]


# Gate voltages of the random draw, from just below threshold to the supply
GATES = {"nfet_01v8_lvt": (0.3, 1.2), "pfet_01v8_lvt": (0.3, 1.2), "nfet_03v3_nvt": (-0.2, 1.2)}


def draw(name, count, generator):
    device = tables.device(name)
    lengths = np.array(tables.GRID.lengths[name])
    points = []
    while len(points) < count:
        low, high = device.length_range
        length = round(math.exp(generator.uniform(math.log(low), math.log(high))), 3)
        index = np.searchsorted(lengths, length, side="right") - 1
        if any(lengths[index] <= jump < lengths[min(index + 1, len(lengths) - 1)] < length or
               lengths[index] <= jump < length for jump in device.jumps):
            continue
        vgs = round(generator.uniform(*GATES[name]), 3)
        points.append((name, generator.integers(1, 5), length, vgs, round(generator.uniform(0.05, 1.2), 3),
                       round(generator.uniform(0.0, 0.8), 3)))
    return points


def errors(corner, pdk, table, point, folder):
    name, fingers, length, vgs, vds, vsb = point
    measured = tables.operating_point(corner, pdk, folder, name, length, vgs, vds, vsb, fingers)
    lookup = Lookup(table, name)
    width = fingers * tables.device(name).width
    return [lookup.for_width(quantity, width, length, vds, vsb, vgs=vgs, fingers=fingers) / value - 1
            for quantity, value in measured.items()]


def main():
    parser = argparse.ArgumentParser(description="lookups against ngspice operating points off the grid")
    parser.add_argument("--corner", action="append", help="default: tt_room, ff_hot and ss_cold")
    parser.add_argument("--random", type=int, default=0, help="also this many drawn points per device")
    parser.add_argument("--jobs", type=int, default=1)
    arguments = parser.parse_args()

    pdk = blocks.kit_path("sky130")
    print(f"{'corner':<9}{'device':<15}{'W (um)':>7}{'L (um)':>7}{'VGS':>7}{'VDS':>7}{'VSB':>6}"
          f"{'id':>9}{'gm':>9}{'gds':>9}")
    for corner_name in arguments.corner or ["tt_room", "ff_hot", "ss_cold"]:
        corner = corners.select(LIMITS, corner_name)
        table = tables.ensure(corner, pdk, Path("build/tables"))
        for name, fingers, length, vgs, vds, vsb in POINTS:
            point = (name, fingers, length, vgs, vds, vsb)
            found = errors(corner, pdk, table, point, FOLDER / corner_name / name)
            print(f"{corner_name:<9}{name:<15}{fingers * tables.device(name).width:>7g}{length:>7g}{vgs:>7g}"
                  f"{vds:>7g}{vsb:>6g}" + "".join(f"{error * 100:>+8.2f}%" for error in found))

        if not arguments.random:
            continue
        generator = np.random.default_rng(7)
        for name in tables.DEVICES:
            drawn = draw(name, arguments.random, generator)
            folders = [FOLDER / corner_name / f"{name}_{index}" for index in range(len(drawn))]
            with ThreadPoolExecutor(max_workers=arguments.jobs) as pool:
                found = np.abs(np.array(list(pool.map(lambda job: errors(corner, pdk, table, *job),
                                                      zip(drawn, folders))))) * 100
            worst = drawn[int(np.argmax(found.max(axis=1)))]
            print(f"{corner_name:<9}{name:<15}{len(drawn):>4} drawn points, largest error of id, gm, gds "
                  + ", ".join(f"{value:.2f}%" for value in found.max(axis=0))
                  + "; 95th percentile " + ", ".join(f"{value:.2f}%" for value in np.percentile(found, 95, axis=0))
                  + f"; worst at L {worst[2]:g} um, VGS {worst[3]:g} V, VDS {worst[4]:g} V, VSB {worst[5]:g} V")


if __name__ == "__main__":
    main()
