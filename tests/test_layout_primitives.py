import re
from pathlib import Path

import klayout.db as db
import pytest

from quill_sizer.layout import layers, primitive_library, primitives

SCHEMATICS = Path(__file__).resolve().parents[1] / "cells" / "primitives"


def new_layout():
    layout = db.Layout()
    layout.dbu = 0.001
    return layout


def drawn(layout, cell, name):
    return db.Region(cell.begin_shapes_rec(layers.index(layout, name))).merged()


def nm(value):
    return round(value * 1000)


# DRAWN SIZES

MOS_REQUESTS = [
    ("nfet_01v8_lvt", 0.42, 0.5, 1, 0),
    ("nfet_01v8_lvt", 0.5, 1.0, 4, 1),
    ("nfet_01v8_lvt", 1.0, 2.0, 8, 0),
    ("nfet_01v8_lvt", 0.8, 0.8, 3, 2),
    ("nfet_01v8_lvt", 2.0, 4.0, 16, 0),
    ("nfet_01v8_lvt", 1.0, 8.0, 2, 1),
    ("nfet_01v8_lvt", 1.0, 20.0, 3, (1, 0)),
    ("pfet_01v8_lvt", 0.42, 0.35, 1, 0),
    ("pfet_01v8_lvt", 0.42, 4.0, 1, 0),
    ("pfet_01v8_lvt", 1.0, 8.0, 2, 1),
    ("pfet_01v8_lvt", 0.42, 20.0, 1, 0),
    ("nfet_01v8_lvt", 0.5, 1.48, 2, (1, 0)),
    ("nfet_01v8_lvt", 0.5, 1.48, 3, (0, 1)),
    ("pfet_01v8_lvt", 0.42, 8.0, 5, (0, 2)),
]


@pytest.mark.parametrize("kind, w, l, fingers, dummies", MOS_REQUESTS)
def test_mos_gates_are_drawn_as_requested(kind, w, l, fingers, dummies):
    layout = new_layout()
    device = primitives.mos(layout, kind, w, l, fingers, dummies)
    gates = drawn(layout, device.cell, "poly") & drawn(layout, device.cell, "diff")
    shapes = list(gates.each())
    assert len(shapes) == fingers + (sum(dummies) if isinstance(dummies, tuple) else 2 * dummies)
    for shape in shapes:
        assert shape.is_box()
        assert shape.bbox().width() == nm(l)
        assert shape.bbox().height() == nm(w)
    assert (gates - drawn(layout, device.cell, "lvtn")).is_empty()
    if kind.startswith("pfet"):
        well = drawn(layout, device.cell, "nwell")
        assert (drawn(layout, device.cell, "diff") - well).is_empty()
        assert (drawn(layout, device.cell, "tap") - well).is_empty()


@pytest.mark.parametrize("w, l", [(5.0, 5.0), (20.0, 20.0), (30.0, 12.5)])
def test_mim_plate_is_drawn_as_requested(w, l):
    layout = new_layout()
    device = primitives.mim_cap(layout, w, l)
    plate = drawn(layout, device.cell, "capm")
    assert plate.count() == 1 and plate.bbox() == db.Box(0, 0, nm(w), nm(l))
    assert (drawn(layout, device.cell, "via3") - plate.sized(-140)).is_empty()


@pytest.mark.parametrize("w, l, legs", [(0.35, 20.0, 1), (0.35, 20.0, 4), (0.69, 2.0, 3), (0.35, 60.0, 16)])
def test_xhigh_po_bodies_are_drawn_as_requested(w, l, legs):
    layout = new_layout()
    device = primitives.xhigh_po(layout, w, l, legs)
    bodies = list(drawn(layout, device.cell, "poly_res").each())
    assert len(bodies) == legs
    for body in bodies:
        assert body.is_box()
        assert (body.bbox().width(), body.bbox().height()) == (nm(w), nm(l))
    contacts = [shape.bbox() for shape in drawn(layout, device.cell, "licon").each()
                if shape.bbox().height() == 2000]
    assert len(contacts) == 2 * legs
    assert all(contact.width() == 190 for contact in contacts)


SNAKES = [(0.35, 135.6, 7), (0.35, 20.0, 2), (0.35, 270.0, 14), (0.69, 40.0, 4), (0.35, 57.4, 3)]


def magic_length(body, width):
    # Magic's length of a bent body: its area over w, less half a square for
    # every turn of the current (two for each U-turn).
    polygon = next(body.each())
    turns = (polygon.num_points() - 4) // 2
    return body.area() / width - (1 - primitives.CORNER_CHOP) * width * turns


@pytest.mark.parametrize("w, l, legs", SNAKES)
def test_snake_is_one_body_with_two_heads(w, l, legs):
    layout = new_layout()
    device = primitives.xhigh_po(layout, w, l, legs, snake=True)
    body = drawn(layout, device.cell, "poly_res")
    assert body.count() == 1
    poly = drawn(layout, device.cell, "poly")
    assert poly.count() == 1
    assert (body - poly).is_empty()
    assert abs(magic_length(body, nm(w)) - nm(l)) <= 1
    assert next(body.each()).num_points() == 4 + 4 * (legs - 1)
    assert body.bbox().width() == (legs - 1) * (nm(w) + primitives.SNAKE_SPACE) + nm(w)
    contacts = [shape.bbox() for shape in drawn(layout, device.cell, "licon").each()
                if shape.bbox().height() == 2000]
    assert len(contacts) == 2
    assert all(contact.width() == 190 for contact in contacts)
    heads = poly - body
    assert heads.count() == 2
    _, first = device.pins["r0"][0]
    _, last = device.pins["r1"][0]
    assert first.left == 0 and last.right == body.bbox().right
    assert (last.bottom > 0) == (legs % 2 == 1)


@pytest.mark.parametrize("w, l, legs", SNAKES)
def test_snake_legs_give_the_length_back(w, l, legs):
    height, extra = primitives.snake_legs(w, l, legs)
    corner = (1 - primitives.CORNER_CHOP) * 2 * nm(w)
    assert legs * height + extra + (legs - 1) * (primitives.SNAKE_SPACE - corner) == nm(l)
    assert 0 <= extra < 5 * legs and height % 5 == 0 and extra % 5 == 0


def test_tap_and_via_stack_fill_the_box():
    layout = new_layout()
    base = primitives.tap(layout, "ntap", 1.5, 0.6)
    assert drawn(layout, base.cell, "tap").bbox() == db.Box(0, 0, 1500, 600)
    stack = primitives.via_stack(layout, "li1", "met4", 2.0, 1.0)
    for name in ("li1", "met1", "met2", "met3", "met4"):
        assert drawn(layout, stack.cell, name).bbox() == db.Box(0, 0, 2000, 1000)
    for cut in ("mcon", "via1", "via2", "via3"):
        assert not drawn(layout, stack.cell, cut).is_empty()


# PINS

def all_requests(layout):
    return [
        (primitives.mos(layout, "nfet_01v8_lvt", 0.5, 1.0, 4, 1), {"d", "g", "s", "b"}),
        (primitives.mos(layout, "nfet_01v8_lvt", 1.0, 2.0, 3, 2), {"d", "g", "s", "b"}),
        (primitives.mos(layout, "pfet_01v8_lvt", 0.42, 4.0, 1), {"d", "g", "s", "b"}),
        (primitives.mim_cap(layout, 20.0, 20.0), {"c0", "c1"}),
        (primitives.xhigh_po(layout, 0.35, 20.0, 4), {"r0", "r1", "sub"}),
        (primitives.xhigh_po(layout, 0.35, 57.4, 3, snake=True), {"r0", "r1", "sub"}),
        (primitives.xhigh_po(layout, 0.35, 40.0, 4, snake=True), {"r0", "r1", "sub"}),
        (primitives.tap(layout, "ptap", 2.0, 2.0, top="li1"), {"b"}),
        (primitives.tap(layout, "ntap", 1.0, 0.5), {"b"}),
        (primitives.via_stack(layout, "li1", "met4", 2.0, 2.0), {"net"}),
    ]


def test_every_pin_lies_on_its_layer():
    layout = new_layout()
    for device, names in all_requests(layout):
        assert set(device.pins) == names
        for name, shapes in device.pins.items():
            assert shapes, name
            for layer, box in shapes:
                assert layer in layers.ROUTING
                assert layer != "li1" or device.kind in ("ptap", "ntap", "via_stack")
                uncovered = db.Region(box) - drawn(layout, device.cell, layer)
                assert uncovered.is_empty(), (device.cell.name, name, layer)
                assert device.box.contains(box.p1) and device.box.contains(box.p2)


def test_pins_of_different_terminals_do_not_overlap():
    layout = new_layout()
    for device, _ in all_requests(layout):
        first = [(name, layer, box) for name, shapes in device.pins.items() for layer, box in shapes]
        for name, layer, box in first:
            for other, other_layer, other_box in first:
                if name != other and layer == other_layer:
                    assert not box.overlaps(other_box), (device.cell.name, name, other)


def test_mim_bottom_plate_pin_stays_off_the_top_plate():
    layout = new_layout()
    device = primitives.mim_cap(layout, 10.0, 10.0)
    _, landing = device.pins["c1"][0]
    assert (db.Region(landing) & drawn(layout, device.cell, "capm")).is_empty()
    assert (db.Region(landing) & drawn(layout, device.cell, "met4").sized(300)).is_empty()


def test_repeated_request_reuses_the_cell():
    layout = new_layout()
    first = primitives.mos(layout, "pfet_01v8_lvt", 0.6, 0.5, 2, 1)
    second = primitives.mos(layout, "sky130_fd_pr__pfet_01v8_lvt", 0.6, 0.5, 2, 1)
    assert first.cell.cell_index() == second.cell.cell_index()
    assert first.pins == second.pins
    assert layout.cells() == 1


# LIMITS

PAST_LIMITS = [
    (lambda layout: primitives.mos(layout, "nfet_01v8_lvt", 0.415, 1.0), "below the limit of 0.42 um"),
    (lambda layout: primitives.mos(layout, "nfet_01v8_lvt", 2.005, 1.0), "above the limit of 2 um"),
    (lambda layout: primitives.mos(layout, "nfet_01v8_lvt", 1.0, 0.495), "below the limit of 0.5 um"),
    (lambda layout: primitives.mos(layout, "nfet_01v8_lvt", 1.0, 20.005), "above the limit of 20 um"),
    (lambda layout: primitives.mos(layout, "pfet_01v8_lvt", 0.415, 1.0), "below the limit of 0.42 um"),
    (lambda layout: primitives.mos(layout, "pfet_01v8_lvt", 1.005, 1.0), "above the limit of 1 um"),
    (lambda layout: primitives.mos(layout, "pfet_01v8_lvt", 0.5, 0.345), "below the limit of 0.35 um"),
    (lambda layout: primitives.mos(layout, "pfet_01v8_lvt", 0.5, 20.005), "above the limit of 20 um"),
    (lambda layout: primitives.mos(layout, "nfet_01v8_lvt", 1.0, 1.0, fingers=0), "below the limit of 1"),
    (lambda layout: primitives.mos(layout, "nfet_01v8_lvt", 1.0, 1.0, fingers=17), "above the limit of 16"),
    (lambda layout: primitives.mos(layout, "nfet_01v8_lvt", 1.0, 1.0, dummies=3), "above the limit of 2"),
    (lambda layout: primitives.mim_cap(layout, 4.995, 10.0), "below the limit of 5 um"),
    (lambda layout: primitives.mim_cap(layout, 10.0, 30.005), "above the limit of 30 um"),
    (lambda layout: primitives.xhigh_po(layout, 0.35, 1.995), "below the limit of 2 um"),
    (lambda layout: primitives.xhigh_po(layout, 0.35, 60.005), "above the limit of 60 um"),
    (lambda layout: primitives.xhigh_po(layout, 0.355, 10.0), "not a kit width"),
    (lambda layout: primitives.xhigh_po(layout, 0.35, 10.0, legs=17), "above the limit of 16"),
    (lambda layout: primitives.xhigh_po(layout, 0.35, 40.0, legs=1, snake=True), "below the limit of 2"),
    (lambda layout: primitives.xhigh_po(layout, 0.35, 400.0, legs=33, snake=True), "above the limit of 32"),
    (lambda layout: primitives.xhigh_po(layout, 0.35, 4.145, legs=2, snake=True), "below the limit of 2 um"),
    (lambda layout: primitives.xhigh_po(layout, 0.35, 120.16, legs=2, snake=True), "above the limit of 60 um"),
    (lambda layout: primitives.tap(layout, "ptap", 0.405, 1.0), "below the limit of 0.41 um"),
    (lambda layout: primitives.tap(layout, "ntap", 1.0, 0.285), "below the limit of 0.29 um"),
    (lambda layout: primitives.via_stack(layout, "met2", "met4", 0.375, 1.0), "below the limit of 0.38 um"),
    (lambda layout: primitives.via_stack(layout, "met3", "met4", 0.38, 0.6), "below the met3 limit of 0.24 um2"),
]


@pytest.mark.parametrize("request_, limit", PAST_LIMITS)
def test_request_past_a_limit_names_it(request_, limit):
    with pytest.raises(ValueError, match=re.escape(limit)):
        request_(new_layout())


AT_LIMITS = [
    lambda layout: primitives.mos(layout, "nfet_01v8_lvt", 0.42, 0.5, fingers=1),
    lambda layout: primitives.mos(layout, "nfet_01v8_lvt", 2.0, 4.0, fingers=16, dummies=2),
    lambda layout: primitives.mos(layout, "nfet_01v8_lvt", 1.0, 20.0, fingers=16, dummies=2),
    lambda layout: primitives.mos(layout, "pfet_01v8_lvt", 0.42, 0.35),
    lambda layout: primitives.mos(layout, "pfet_01v8_lvt", 1.0, 8.0),
    lambda layout: primitives.mos(layout, "pfet_01v8_lvt", 0.42, 20.0),
    lambda layout: primitives.xhigh_po(layout, 0.35, 4.15, legs=2, snake=True),
    lambda layout: primitives.xhigh_po(layout, 0.35, 120.15, legs=2, snake=True),
    lambda layout: primitives.xhigh_po(layout, 0.35, 1920.0, legs=32, snake=True),
    lambda layout: primitives.mim_cap(layout, 5.0, 30.0),
    lambda layout: primitives.xhigh_po(layout, 0.69, 2.0, legs=1),
    lambda layout: primitives.xhigh_po(layout, 0.35, 60.0, legs=16),
    lambda layout: primitives.tap(layout, "ptap", 0.41, 0.29),
    lambda layout: primitives.via_stack(layout, "li1", "met4", 0.38, 0.64),
]


@pytest.mark.parametrize("request_", AT_LIMITS)
def test_request_at_a_limit_is_drawn(request_):
    layout = new_layout()
    device = request_(layout)
    assert not device.box.empty()


GARBLED = [
    lambda layout: primitives.mos(layout, "nfet_01v8_lvt", -0.5, 1.0),
    lambda layout: primitives.mos(layout, "nfet_01v8_lvt", 0.0, 1.0),
    lambda layout: primitives.mos(layout, "nfet_01v8_lvt", None, 1.0),
    lambda layout: primitives.mos(layout, "nfet_01v8_lvt", "0.5", 1.0),
    lambda layout: primitives.mos(layout, "nfet_01v8_lvt", float("nan"), 1.0),
    lambda layout: primitives.mos(layout, "nfet_01v8_lvt", True, 1.0),
    lambda layout: primitives.mos(layout, "nfet_01v8_lvt", 0.5, 1.0012),
    lambda layout: primitives.mos(layout, "nfet_01v8_lvt", 0.5, 1.0, fingers=2.0),
    lambda layout: primitives.mos(layout, "nfet_01v8_lvt", 0.5, 1.0, fingers=None),
    lambda layout: primitives.mos(layout, "nfet_01v8_lvt", 0.5, 1.0, dummies=(1, 3)),
    lambda layout: primitives.mos(layout, "nfet_01v8_lvt", 0.5, 1.0, dummies=(1.0, 0)),
    lambda layout: primitives.mos(layout, "nfet_nokit", 0.5, 1.0),
    lambda layout: primitives.mim_cap(layout, 10.0, -10.0),
    lambda layout: primitives.xhigh_po(layout, 0.35, None),
    lambda layout: primitives.xhigh_po(layout, 0.35, 40.0, legs=2.0, snake=True),
    lambda layout: primitives.xhigh_po(layout, 0.36, 40.0, legs=2, snake=True),
    lambda layout: primitives.tap(layout, "xtap", 1.0, 1.0),
    lambda layout: primitives.tap(layout, "ptap", 1.0, 1.0, top="met2"),
    lambda layout: primitives.via_stack(layout, "met4", "met1", 1.0, 1.0),
    lambda layout: primitives.via_stack(layout, "li1", "met5", 1.0, 1.0),
    lambda layout: primitives.mos(None, "nfet_01v8_lvt", 0.5, 1.0),
]


@pytest.mark.parametrize("request_", GARBLED)
def test_garbled_request_raises(request_):
    with pytest.raises(ValueError):
        request_(new_layout())


def test_missing_size_raises():
    with pytest.raises(TypeError):
        primitives.mim_cap(new_layout(), 10.0)


def test_layout_on_another_grid_raises():
    layout = db.Layout()
    layout.dbu = 0.005
    with pytest.raises(ValueError, match="dbu"):
        primitives.tap(layout, "ptap", 1.0, 1.0)


# SPACING

@pytest.mark.parametrize("first, second, expected", [
    ("nfet_01v8_lvt", "pfet_01v8_lvt", 0.3),
    ("pfet_01v8_lvt", "ntap", 1.27),
    ("cap_mim_m3_1", "nfet_01v8_lvt", 0.0),
    ("cap_mim_m3_1", "via_stack", 1.2),
    ("res_xhigh_po", "ptap", 0.38),
])
def test_spacing_is_the_same_in_both_orders(first, second, expected):
    assert primitives.spacing(first, second) == expected
    assert primitives.spacing(second, first) == expected


def test_spacing_takes_devices_and_refuses_unknown_kinds():
    layout = new_layout()
    pfet = primitives.mos(layout, "pfet_01v8_lvt", 0.5, 0.5)
    assert primitives.spacing(pfet, pfet) == 1.27
    with pytest.raises(ValueError):
        primitives.spacing(pfet, "nokit_fet")


# TEST CELLS

def schematic_ports(name):
    text = (SCHEMATICS / f"{name}.spice").read_text()
    header = re.search(rf"^\.subckt\s+{name}\s+(.*)$", text, re.MULTILINE)
    assert header, name
    return header.group(1).split()


@pytest.mark.parametrize("name", sorted(primitive_library.CELLS))
def test_every_port_is_labelled_on_metal(name):
    layout = primitive_library.build(name)
    top = layout.cell(name)
    labels = {}
    for layer in layers.ROUTING:
        for shape in top.shapes(layers.label_index(layout, layer)).each():
            labels[shape.text.string] = (layer, shape.text.trans.disp)
    ports = schematic_ports(name)
    assert sorted(labels) == sorted(ports)
    for port, (layer, point) in labels.items():
        assert layer != "li1"
        metal = drawn(layout, top, layer)
        assert metal.interacting(db.Region(db.Box(point, point).enlarged(1))).count() == 1, port


def test_library_writes_one_file_per_cell(tmp_path):
    assert primitive_library.main([str(tmp_path)]) == 0
    assert sorted(path.stem for path in tmp_path.glob("*.gds")) == sorted(primitive_library.CELLS)
