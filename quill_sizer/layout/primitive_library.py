import sys
from pathlib import Path

import klayout.db as db

from quill_sizer.layout import layers, primitives

DEFAULT_OUTDIR = "build/gds/primitives"


def _alone(request):
    def draw(layout, top):
        device = request(layout)
        top.insert(db.CellInstArray(device.cell.cell_index(), db.Trans()))
        return device.pins
    return draw


def _nfet_stack_li_met4(layout, top):
    # The body is brought up to met4 through a li1 tap beside the transistor
    # and a met1 strap from the transistor's own tap strip.
    fet = primitives.mos(layout, "nfet_01v8_lvt", 1.0, 1.0, fingers=2)
    base = primitives.tap(layout, "ptap", 2.0, 2.0, top="li1")
    stack = primitives.via_stack(layout, "li1", "met4", 2.0, 2.0)
    _, body = fet.pins["b"][0]
    x = fet.box.right + round(primitives.spacing(fet, base) * 1000) - base.box.left
    place = db.Trans(x, body.bottom)
    for device, trans in ((fet, db.Trans()), (base, place), (stack, place)):
        top.insert(db.CellInstArray(device.cell.cell_index(), trans))
    top.shapes(layers.index(layout, "met1")).insert(db.Box(body.left, body.bottom, x + 500, body.top))
    pins = dict(fet.pins)
    pins["b"] = [(layer, box.transformed(place)) for layer, box in stack.pins["net"]]
    return pins


CELLS = {
    "prim_nfet_w0p5_l1_nf4_dummy": _alone(lambda layout: primitives.mos(layout, "nfet_01v8_lvt", 0.5, 1.0, 4, 1)),
    "prim_nfet_w1_l2_nf8": _alone(lambda layout: primitives.mos(layout, "nfet_01v8_lvt", 1.0, 2.0, 8)),
    "prim_nfet_w0p5_l1p48_nf3_dummy01": _alone(
        lambda layout: primitives.mos(layout, "nfet_01v8_lvt", 0.5, 1.48, 3, (0, 1))),
    "prim_nfet_w1_l8_nf2_dummy": _alone(lambda layout: primitives.mos(layout, "nfet_01v8_lvt", 1.0, 8.0, 2, 1)),
    "prim_nfet_w1_l12p5_nf3_dummy10": _alone(
        lambda layout: primitives.mos(layout, "nfet_01v8_lvt", 1.0, 12.5, 3, (1, 0))),
    "prim_nfet_w1_l20_nf1": _alone(lambda layout: primitives.mos(layout, "nfet_01v8_lvt", 1.0, 20.0, 1)),
    "prim_pfet_w0p42_l4_nf1": _alone(lambda layout: primitives.mos(layout, "pfet_01v8_lvt", 0.42, 4.0, 1)),
    "prim_pfet_w0p42_l20_nf1": _alone(lambda layout: primitives.mos(layout, "pfet_01v8_lvt", 0.42, 20.0, 1)),
    "prim_mim_w20_l20": _alone(lambda layout: primitives.mim_cap(layout, 20.0, 20.0)),
    "prim_xhigh_w0p35_l20": _alone(lambda layout: primitives.xhigh_po(layout, 0.35, 20.0)),
    "prim_xhigh_w0p35_l20_x4": _alone(lambda layout: primitives.xhigh_po(layout, 0.35, 20.0, legs=4)),
    "prim_xhigh_w0p35_l135p6_snake": _alone(lambda layout: primitives.xhigh_po(layout, 0.35, 135.6, 7, snake=True)),
    "prim_nfet_stack_li_met4": _nfet_stack_li_met4,
}


def build(name):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell(name)
    pins = CELLS[name](layout, top)
    primitives.label(layout, top, pins)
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
