import json
import sys
from pathlib import Path

from quill_sizer import tables
from quill_sizer.lookup import Lookup

ROOT = Path(__file__).resolve().parents[3]
POINTS = [
    ("nfet_01v8_lvt", 1.0, 0.5, 0.6, 0.0),
    ("nfet_01v8_lvt", 0.15, 0.9, 0.3, 0.4),
    ("nfet_01v8_lvt", 20.0, 0.35, 1.2, 0.0),
    ("pfet_01v8_lvt", 2.0, 0.55, 0.6, 0.2),
    ("pfet_01v8_lvt", 0.35, 1.2, 0.05, 0.0),
    ("nfet_03v3_nvt", 0.6, 0.0, 0.1, 0.6),
    ("nfet_03v3_nvt", 0.61, 0.6, 0.6, 0.0),
]


def main(table_path):
    table = tables.load(table_path)
    points = []
    for name, length, vgs, vds, vsb in POINTS:
        lookup = Lookup(table, name)
        values = {quantity: lookup.look_up(quantity, length, vds, vsb, vgs=vgs)
                  for quantity in ("id", "gm", "gds", "cgg", "vth")}
        points.append({"device": name, "length": length, "vgs": vgs, "vds": vds, "vsb": vsb, "values": values})
    text = json.dumps({"generated_by": "tests/cases/tables/make_points.py from the tt_room table",
                       "corner": table.corner, "points": points}, indent=1)
    (Path(__file__).parent / "points.json").write_text(text + "\n")


if __name__ == "__main__":
    main(sys.argv[1] if len(sys.argv) > 1 else ROOT / "build" / "tables" / "tt_room.npz")
