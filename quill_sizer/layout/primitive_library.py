import sys
from pathlib import Path

import klayout.db as db

from quill_sizer.layout import primitives

DEFAULT_OUTDIR = "build/gds/primitives"


def _nfet_w0p5_l1_nf4_dummy(layout):
    return [primitives.mos(layout, "nfet_01v8_lvt", 0.5, 1.0, fingers=4, dummies=1)]


def _nfet_w1_l2_nf8(layout):
    return [primitives.mos(layout, "nfet_01v8_lvt", 1.0, 2.0, fingers=8)]


def _pfet_w0p42_l4_nf1(layout):
    return [primitives.mos(layout, "pfet_01v8_lvt", 0.42, 4.0, fingers=1)]


def _mim_w20_l20(layout):
    return [primitives.mim_cap(layout, 20.0, 20.0)]


def _xhigh_w0p35_l20(layout):
    return [primitives.xhigh_po(layout, 0.35, 20.0)]


def _xhigh_w0p35_l20_x4(layout):
    return [primitives.xhigh_po(layout, 0.35, 20.0, legs=4)]


def _ptap_stack_li_met4(layout):
    base = primitives.tap(layout, "ptap", 2.0, 2.0, top="li1")
    stack = primitives.via_stack(layout, "li1", "met4", 2.0, 2.0)
    stack.pins = {"sub": stack.pins["net"]}
    return [base, stack]


# Test cells, whose last device gives the ports
CELLS = {
    "prim_nfet_w0p5_l1_nf4_dummy": _nfet_w0p5_l1_nf4_dummy,
    "prim_nfet_w1_l2_nf8": _nfet_w1_l2_nf8,
    "prim_pfet_w0p42_l4_nf1": _pfet_w0p42_l4_nf1,
    "prim_mim_w20_l20": _mim_w20_l20,
    "prim_xhigh_w0p35_l20": _xhigh_w0p35_l20,
    "prim_xhigh_w0p35_l20_x4": _xhigh_w0p35_l20_x4,
    "prim_ptap_stack_li_met4": _ptap_stack_li_met4,
}


def build(name):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell(name)
    devices = CELLS[name](layout)
    for device in devices:
        top.insert(db.CellInstArray(device.cell.cell_index(), db.Trans()))
    primitives.label(layout, top, devices[-1].pins)
    return layout


def main(argv):
    outdir = Path(argv[0] if argv else DEFAULT_OUTDIR)
    outdir.mkdir(parents=True, exist_ok=True)
    for name in CELLS:
        layout = build(name)
        layout.write(str(outdir / f"{name}.gds"))
        print(f"{name}: {outdir / f'{name}.gds'}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
