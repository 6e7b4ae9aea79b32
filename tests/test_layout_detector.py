import re
from pathlib import Path

import klayout.db as db
import pytest

from quill_sizer import netlist
from quill_sizer.layout import detector, layers, primitives

ROOT = Path(__file__).resolve().parents[1]
NETLIST = ROOT / "netlists" / "detector.spice"


@pytest.fixture(scope="module")
def result():
    return detector.generate(NETLIST)


def patched(tmp_path, old, new, count=1):
    text = NETLIST.read_text()
    assert text.count(old) == count, old
    path = tmp_path / "detector.spice"
    path.write_text(text.replace(old, new))
    return path


def resized(tmp_path, subcircuit, lengths):
    """The netlist with every transistor of one subcircuit at the length of its kind."""
    text = NETLIST.read_text()
    start = text.index(f".subckt {subcircuit} ")
    end = text.index(".ends", start)

    def length(match):
        line = match.group(0)
        for device, l in lengths.items():
            if f"__{device} " in line:
                line = re.sub(r"\bl=[0-9.]+", f"l={l:g}", line)
        return line

    path = tmp_path / "detector.spice"
    path.write_text(text[:start] + re.sub(r"^x.*$", length, text[start:end], flags=re.MULTILINE) + text[end:])
    return path


def with_length(tmp_path, instance, l):
    text = NETLIST.read_text()
    line = next(line for line in text.splitlines() if line.startswith(f"{instance} "))
    path = tmp_path / "detector.spice"
    path.write_text(text.replace(line, re.sub(r"\bl=[0-9.]+", f"l={l:g}", line)))
    return path


def drawn(layout, cell, name):
    return db.Region(cell.begin_shapes_rec(layers.index(layout, name))).merged()


def body_length(layout, device):
    body = drawn(layout, device.cell, "poly_res")
    width = round(device.params["w"] * 1000)
    polygon = next(body.each())
    turns = (polygon.num_points() - 4) // 2
    return (body.area() / width - (1 - primitives.CORNER_CHOP) * width * turns) / 1000


# DEVICES

def test_every_instance_is_drawn_at_its_netlist_size(result):
    subcircuits = netlist.read(NETLIST)
    for subcircuit in subcircuits[:-1]:
        for instance in subcircuit.instances:
            devices = result.units[(subcircuit.name, instance.name)]
            w, l, m = instance.params["w"], instance.params["l"], instance.m
            kinds = {device.kind for device in devices}
            assert kinds == {instance.target.removeprefix("sky130_fd_pr__")}, instance.name
            if devices[0].kind.endswith("fet_01v8_lvt"):
                total = sum(device.params["w"] * device.params["fingers"] for device in devices)
                assert total == pytest.approx(w * m), instance.name
                assert {device.params["l"] for device in devices} == {l}
            elif devices[0].kind == "cap_mim_m3_1":
                assert len(devices) == m
                assert all((device.params["w"], device.params["l"]) == (w, l) for device in devices)
            else:
                assert len(devices) == m
                for device in devices:
                    assert device.params["w"] == w
                    assert body_length(result.layout, device) == pytest.approx(l, abs=0.005)


def test_each_resistor_is_one_snake(result):
    for (block, name), devices in result.units.items():
        if devices[0].kind == "res_xhigh_po":
            assert len(devices) == 1
            assert drawn(result.layout, devices[0].cell, "poly_res").count() == 1
            contacts = [shape for shape in drawn(result.layout, devices[0].cell, "licon").each()
                        if shape.bbox().height() == 2000]
            assert len(contacts) == 2, name


def test_blocks_follow_the_subcircuits(result):
    children = {result.layout.cell(index).name for index in result.top.each_child_cell()}
    top = netlist.read(NETLIST)[-1]
    assert children == {instance.target for instance in top.instances} == {"bias", "avc", "peak_detector"}
    for name, block in result.blocks.items():
        placed = {result.layout.cell(index).name for index in block.cell.each_child_cell()}
        expected = {device.cell.name for (owner, _), devices in result.units.items() if owner == name
                    for device in devices}
        assert placed == expected


def row_of(block, name):
    for index, row in enumerate(block.rows):
        order = [unit.instance for unit in row.units]
        if name in order:
            return index, order
    raise AssertionError(name)


def test_m1_and_its_replica_share_a_row_of_equal_fingers(result):
    block = result.blocks["avc"]
    _, order = row_of(block, "xm1")
    assert order[:3] == ["xm1", "xreplica", "xm1"]
    fingers = result.units[("avc", "xm1")] + result.units[("avc", "xreplica")]
    assert {device.params["w"] for device in fingers} == {1.0}
    row = next(row for row in block.rows if row.units[0].instance == "xm1")
    assert row.units[0].device.params["dummies"][0] == 1
    assert row.units[2].device.params["dummies"][1] == 1


def test_beta_multiplier_nfets_sit_together(result):
    _, order = row_of(result.blocks["bias"], "xdiode")
    assert order[:3] == ["xwide", "xdiode", "xwide"]


@pytest.mark.parametrize("main, reference", [("xina", "xinb"), ("xmirb", "xmira"), ("xsrca", "xsrcb")])
def test_peak_detector_pairs_are_matched_groups(result, main, reference):
    block = result.blocks["peak_detector"]
    index, order = row_of(block, reference)
    start = order.index(main)
    assert order[start:start + 3] == [main, reference, main]
    units = block.rows[index].units[start:start + 3]
    assert units[0].device.params["dummies"][0] == 1
    assert units[2].device.params["dummies"][1] == 1
    assert len({unit.device.params["w"] for unit in units}) == 1
    fingers = [unit.device.params["fingers"] for unit in units]
    assert fingers[0] + fingers[2] == sum(device.params["fingers"] for device in result.units[("peak_detector", main)])


def test_peak_detector_rows_hold_one_kind_each(result):
    rows = result.blocks["peak_detector"].rows
    kinds = [{unit.device.kind for unit in row.units} for row in rows]
    assert kinds[0] == {"cap_mim_m3_1"}
    assert all(found in ({"nfet_01v8_lvt"}, {"nfet_01v8_lvt", "res_xhigh_po"}, {"pfet_01v8_lvt"})
               for found in kinds[1:])
    assert sum("res_xhigh_po" in found for found in kinds) == 1


@pytest.mark.parametrize("nfet, pfet", [(1.0, 1.0), (8.0, 20.0), (20.0, 20.0)])
def test_peak_detector_is_drawn_at_other_lengths(tmp_path, nfet, pfet):
    path = resized(tmp_path, "peak_detector", {"nfet_01v8_lvt": nfet, "pfet_01v8_lvt": pfet})
    other = detector.generate(path)
    peak = next(subcircuit for subcircuit in netlist.read(path) if subcircuit.name == "peak_detector")
    for instance in peak.instances:
        devices = other.units[("peak_detector", instance.name)]
        if devices[0].kind.endswith("fet_01v8_lvt"):
            assert {device.params["l"] for device in devices} == {instance.params["l"]}
            assert sum(device.params["fingers"] for device in devices) * devices[0].params["w"] == \
                pytest.approx(instance.params["w"] * instance.m)


def test_peak_detector_is_drawn_with_the_shortest_nfets(tmp_path):
    detector.generate(resized(tmp_path, "peak_detector", {"nfet_01v8_lvt": 0.5}))


def test_a_wider_m1_keeps_the_replicas_finger_width(tmp_path):
    path = patched(tmp_path, "xm1 drain gate vss vss sky130_fd_pr__nfet_01v8_lvt w=1",
                   "xm1 drain gate vss vss sky130_fd_pr__nfet_01v8_lvt w=4")
    wide = detector.generate(path)
    devices = wide.units[("avc", "xm1")]
    assert {device.params["w"] for device in devices} == {1.0}
    assert sum(device.params["fingers"] for device in devices) == 16
    replica = next(line for line in NETLIST.read_text().splitlines() if line.startswith("xreplica "))
    assert [device.params["fingers"] for device in wide.units[("avc", "xreplica")]] == [int(replica.split("m=")[1])]


def test_a_removed_instance_is_absent(tmp_path, result):
    path = patched(tmp_path, "xkick pg start vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=1\n", "")
    smaller = detector.generate(path)
    assert ("bias", "xkick") not in smaller.units
    assert set(smaller.units) == set(result.units) - {("bias", "xkick")}


# PORTS

def test_every_port_is_labelled_on_metal_in_the_top_cell(result):
    layout, top = result.layout, result.top
    labels = {}
    for layer in layers.ROUTING:
        for shape in top.shapes(layers.label_index(layout, layer)).each():
            labels.setdefault(shape.text.string, []).append((layer, shape.text.trans.disp))
    ports = netlist.read(NETLIST)[-1].ports
    assert sorted(labels) == sorted(ports)
    assert {"rst", "hold", "peak"} <= set(ports)
    for port, found in labels.items():
        assert len(found) == 1, port
        layer, point = found[0]
        assert layer != "li1"
        metal = drawn(layout, top, layer)
        assert metal.interacting(db.Region(db.Box(point, point).enlarged(1))).count() == 1, port


def test_port_labels_lie_at_the_left_edge(result):
    left = result.top.bbox().left
    for layer in layers.ROUTING:
        for shape in result.top.shapes(layers.label_index(result.layout, layer)).each():
            assert shape.text.trans.disp.x - left < 10000


def test_top_level_lanes_lie_outside_each_blocks_own_lanes(result):
    for name, block in result.blocks.items():
        own = [detector.lane_x(lane) for net, lane in block.lanes.items() if net not in block.port_lanes]
        ports = [detector.lane_x(lane) for lane in block.port_lanes.values()]
        assert own and max(ports) < min(own), name
        assert block.own_lanes == len(own)


# SHIELDED HOLD
def test_the_hold_lane_stands_between_the_supplies(result):
    lanes = result.blocks["peak_detector"].port_lanes
    beside = {net for net, lane in lanes.items() if abs(lane - lanes["hold"]) == 1}
    assert beside == {"vdd", "vss"}


def test_the_aggressors_lie_beyond_the_shield_from_the_avc_output():
    order = detector._interleaved(["vdd", "vss", "in", "rst", "avc_out", "hold", "peak", "ibias"])
    assert order == ["in", "peak", "vdd", "hold", "vss", "avc_out", "rst", "ibias"]


def test_without_a_shielded_net_the_supplies_stand_between_signals():
    assert detector._interleaved(["vdd", "vss", "rst", "avc_out", "ibias"]) == \
        ["avc_out", "vdd", "rst", "vss", "ibias"]


def test_with_one_supply_the_hold_is_not_shielded():
    assert detector._interleaved(["vss", "avc_out", "hold"]) == ["hold", "vss", "avc_out"]


def test_no_other_track_runs_beside_the_hold(result):
    for name, block in result.blocks.items():
        for index, channel in enumerate(block.channels):
            if "hold" not in channel.tracks:
                continue
            low, high = channel.spans["hold"]
            for net, track in channel.tracks.items():
                other_low, other_high = channel.spans[net]
                if net != "hold" and abs(track - channel.tracks["hold"]) == 1:
                    assert other_high + detector.TRACK_GAP <= low or high + detector.TRACK_GAP <= other_low, \
                        (name, index, net)


# A neighbour that ends a gap before the hold starts is free, and one that ends a unit later is not
@pytest.mark.parametrize("low, track", [(detector.TRACK_GAP, 1), (detector.TRACK_GAP - 1, 4)])
def test_the_guarded_track_skips_neighbours_too_close(low, track):
    ends = [0, 0, 0]
    assert detector._guarded_track(ends, low, 5000) == track
    assert ends[track - 1:track + 2] == [5000, 5000, 5000]


def test_a_guarded_track_in_an_empty_channel_is_the_second():
    ends = []
    assert detector._guarded_track(ends, 0, 900) == 1
    assert ends == [900, 900, 900]


# FAULTS

def test_an_unknown_device_kind_raises_naming_it(tmp_path):
    path = patched(tmp_path, "xkick pg start vss vss sky130_fd_pr__nfet_01v8_lvt",
                   "xkick pg start vss vss sky130_fd_pr__nfet_01v8")
    with pytest.raises(ValueError, match=r"bias xkick: .*sky130_fd_pr__nfet_01v8\b"):
        detector.generate(path)


def test_a_device_of_another_kit_raises(tmp_path):
    path = patched(tmp_path, "xload vdd drain vss sky130_fd_pr__res_xhigh_po",
                   "xload vdd drain vss nokit_res")
    with pytest.raises(ValueError, match="undefined subcircuit nokit_res"):
        detector.generate(path)


def test_a_missing_size_raises_naming_the_instance(tmp_path):
    path = patched(tmp_path, "xkick pg start vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=1",
                   "xkick pg start vss vss sky130_fd_pr__nfet_01v8_lvt w=1")
    with pytest.raises(ValueError, match="bias xkick: l is missing"):
        detector.generate(path)


def test_a_size_past_a_limit_raises_naming_the_instance(tmp_path):
    path = with_length(tmp_path, "xleak1", 20.005)
    with pytest.raises(ValueError, match=re.escape("bias xleak1: pfet_01v8_lvt l = 20.005 um is above")):
        detector.generate(path)


def test_an_nfet_past_its_length_limit_raises_naming_the_instance(tmp_path):
    path = with_length(tmp_path, "xmira", 20.005)
    with pytest.raises(ValueError, match=re.escape("peak_detector xmira: nfet_01v8_lvt l = 20.005 um is above")):
        detector.generate(path)


def test_a_missing_netlist_raises(tmp_path):
    with pytest.raises(ValueError, match="no such netlist"):
        detector.generate(tmp_path / "absent.spice")


def test_the_entry_writes_the_layout(tmp_path, capsys):
    gds = tmp_path / "out" / "detector.gds"
    assert detector.main([str(NETLIST), str(gds)]) == 0
    layout = db.Layout()
    layout.read(str(gds))
    assert [cell.name for cell in layout.top_cells()] == ["detector"]
    assert "detector" in capsys.readouterr().out


def test_the_entry_fails_on_a_bad_netlist(tmp_path, capsys):
    assert detector.main([str(tmp_path / "absent.spice"), str(tmp_path / "x.gds")]) == 1
    assert "no such netlist" in capsys.readouterr().err
    assert not (tmp_path / "x.gds").exists()


def test_a_second_ground_raises(tmp_path):
    path = patched(tmp_path, "xload vdd drain vss", "xload vdd drain gnd")
    with pytest.raises(ValueError, match="avc xload: its substrate terminal is on gnd"):
        detector.generate(path)
