import argparse
import re
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from quill_sizer import block as blocks
from quill_sizer import corners, ngspice, tables

LIMITS = Path("signoff/detector.limits.toml")
FOLDER = Path("build/model-bins")

# Length edges of the kit's model bins inside each device's range
EDGES = {
    "nfet_01v8_lvt": (0.18, 0.25, 0.5, 1, 2, 4, 8),
    "pfet_01v8_lvt": (0.5, 1, 1.5, 2, 4, 8),
    "nfet_03v3_nvt": (0.6,),
}
GATES = {"nfet_01v8_lvt": (0.45, 0.6, 0.9), "pfet_01v8_lvt": (0.45, 0.6, 0.9), "nfet_03v3_nvt": (0.0, 0.2, 0.6)}

# The upper bin starts about 1 nm above an edge, so the steps are taken 2 nm to either side
OFFSETS = (-0.006, -0.002, 0.002)


def scan(item):
    corner, pdk = item
    folder = FOLDER / corner.name
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "header.sp").write_text(corners.header(corner, pdk))
    rows = []
    for name, edges in EDGES.items():
        device = tables.device(name)
        sign = -1 if device.polarity == "p" else 1
        lengths = [edge + offset for edge in edges for offset in OFFSETS]
        for gate in GATES[name]:
            lines = ["* bin edges", ".include header.sp", f"vg g 0 {sign * gate:g}", f"vd d 0 {sign * 0.6:g}",
                     "vb b 0 0", f".param length={lengths[0]:g}",
                     f"xd d g 0 b {device.model} w={device.width:g} l={{length}}", ".control"]
            for length in lengths:
                lines += [f"alterparam length={length:g}", "reset", "op", f"print @m.xd.m{device.model}[id]"]
            lines += [".endc", ".end", ""]
            log = ngspice.run("\n".join(lines), folder, f"{name}_{gate:g}.sp")
            currents = np.array([float(value) for value in re.findall(r"\[id\] = (\S+)", log)])
            if len(currents) != len(lengths):
                raise ngspice.SpiceError(f"{folder}: {len(currents)} currents for {len(lengths)} lengths")
            for edge, (far, below, above) in zip(edges, currents.reshape(-1, 3)):
                # The step across the edge, less what the slope below it predicts
                rows.append((name, edge, gate, corner.name, above / below / (below / far) ** 0.5 - 1))
    return rows


def main():
    parser = argparse.ArgumentParser(description="find the steps of the kit's models at their length bins")
    parser.add_argument("--jobs", type=int, default=ngspice.cores())
    arguments = parser.parse_args()

    pdk = blocks.kit_path("sky130")
    selected = list(corners.read(LIMITS).values())
    with ThreadPoolExecutor(max_workers=arguments.jobs) as pool:
        rows = [row for found in pool.map(scan, [(corner, pdk) for corner in selected]) for row in found]

    print(f"{'device':<16}{'edge (um)':>10}{'largest step':>14}  where")
    for name, edges in EDGES.items():
        for edge in edges:
            found = [row for row in rows if row[0] == name and row[1] == edge]
            worst = max(found, key=lambda row: abs(row[4]))
            listed = "jump" if edge in tables.device(name).jumps else ""
            print(f"{name:<16}{edge:>10g}{worst[4] * 100:>+13.2f}%  {worst[3]}, VGS {worst[2]:g} V  {listed}")


if __name__ == "__main__":
    main()
