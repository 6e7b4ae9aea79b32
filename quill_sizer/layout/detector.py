import sys
from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as db

from quill_sizer import netlist
from quill_sizer.layout import floorplans, layers, primitives
from quill_sizer.layout.parts import Parts, Unit, device_kind

DEFAULT_NETLIST = "netlists/detector.spice"
DEFAULT_GDS = "build/gds/detector.gds"

SUPPLIES = ("vdd", "vss")

# The hold node is high impedance, and a step on a wire beside it moves the
# held level. Its tracks keep the track either side free along their run,
# and its lane stands between the supplies' lanes. The lanes of the tone's
# input and the peak output lie on the other side of it from the AVC's
# output, which comes next to it, and from the bias, which a coupled tone
# or edge would move.
SHIELDED = ("hold",)
AGGRESSORS = ("in", "peak")
SENSITIVE = ("avc_out",)

# WIRING (nm)
# Tracks run along the channels on met2, and columns on met3 carry each pin
# to its track. A MIM top plate comes down on met4 and meets its track
# through via3 and via2. Trunks on met3 at the left join a net's tracks.
TRACK_WIDTH = 340
TRACK_PITCH = 540
TRACK_GAP = 300
COLUMN_WIDTH = 400
COLUMN_PITCH = 800
WIRE_END = 200
PAD = 370
MET1_PAD = 320
MET3_PAD = 500
MINIMUM_RUN = 700
LANE_MARGIN = 1000
PAD_CLEARANCE = 200

# Room around a channel. Other met3 keeps 1.34 um from a MIM plate, which
# sets the margin on a MIM row's side.
MARGIN = 400
MIM_MARGIN = 1700
EDGE = 300
ROW_GAP = 1300
BLOCK_GAP = 1600


# BLOCKS

class Crowded(Exception):
    def __init__(self, block, unit, terminal):
        super().__init__(f"{block}: no column for {unit.instance} {terminal}")
        self.unit = unit


@dataclass
class Pin:
    unit: Unit
    terminal: str
    net: str
    layer: str
    box: db.Box
    row: int
    flexible: bool
    direction: str = "up"
    channel: int = 0
    column: int = 0

    def turn(self, direction):
        self.direction = direction
        self.channel = self.row + 1 if direction == "up" else self.row
        return self


@dataclass
class Channel:
    bottom: int = 0
    top: int = 0
    margins: tuple = (EDGE, EDGE)
    tracks: dict = field(default_factory=dict)
    spans: dict = field(default_factory=dict)
    count: int = 0

    def track_y(self, net):
        return self.bottom + self.margins[0] + self.tracks[net] * TRACK_PITCH + TRACK_WIDTH // 2


class Block:
    def __init__(self, layout, subcircuit, port_lanes, reach=None, widened=()):
        self.layout = layout
        self.subcircuit = subcircuit
        self.parts = Parts(layout, subcircuit, widened)
        self.rows = floorplans.rows(self.parts)
        self.port_lanes = dict(port_lanes)
        self.reach = dict(reach or {})
        self.lanes = {}
        self._place_columns()
        self._place_rows()
        self._draw()

    # Placement along the rows
    def _place_columns(self):
        for row in self.rows:
            x = 0
            previous = None
            for unit in row.units:
                if previous is not None:
                    x += round(primitives.spacing(previous.device, unit.device) * 1000)
                unit.x = x
                x += unit.device.box.width()
                previous = unit

        self.pins = []
        for index, row in enumerate(self.rows):
            for unit in row.units:
                centre = unit.device.box.center().y
                for terminal, net in unit.nets.items():
                    layer, box = unit.device.pins[terminal][0]
                    box = box.moved(unit.trans.disp.x, 0)
                    direction = row.direction
                    if direction == "both":
                        direction = "up" if box.center().y > centre else "down"
                    pin = Pin(unit, terminal, net, layer, box, index, row.direction == "both")
                    pin.turn(direction)
                    self.pins.append(pin)

        self.channels = [Channel() for _ in range(len(self.rows) + 1)]
        self.keepouts = {}
        self.placed = {}
        self.taken = {}
        missed = []
        for channel in range(len(self.channels)):
            missed += self._assign_columns([pin for pin in self.pins if pin.channel == channel])

        # A pin of a row that routes both ways may turn to the other channel.
        for pin in missed:
            if not pin.flexible or self._assign_columns([pin.turn("down" if pin.direction == "up" else "up")]):
                raise Crowded(self.subcircuit.name, pin.unit, pin.terminal)

        channels_of = {}
        for pin in self.pins:
            channels_of.setdefault(pin.net, set()).add(pin.channel)
        trunk_nets = [net for net in self.subcircuit.ports]
        trunk_nets += sorted(net for net, found in channels_of.items()
                             if len(found) > 1 and net not in trunk_nets)
        lane = 0
        for net in trunk_nets:
            if net in self.port_lanes:
                self.lanes[net] = self.port_lanes[net]
            else:
                self.lanes[net] = lane
                lane += 1
        self.own_lanes = lane

        for index, channel in enumerate(self.channels):
            spans = {}
            for pin in self.pins:
                if pin.channel == index:
                    low, high = spans.get(pin.net, (pin.column, pin.column))
                    spans[pin.net] = (min(low, pin.column), max(high, pin.column))
            intervals = []
            for net, (low, high) in spans.items():
                if net in self.lanes:
                    low = lane_x(self.lanes[net])
                intervals.append((low - WIRE_END, high + WIRE_END, net))
            ends = []
            for low, high, net in sorted(intervals):
                if net in SHIELDED:
                    track = _guarded_track(ends, low, high)
                else:
                    for track, end in enumerate(ends):
                        if end + TRACK_GAP <= low:
                            ends[track] = high
                            break
                    else:
                        track = len(ends)
                        ends.append(high)
                channel.tracks[net] = track
            channel.spans = {net: (low, high) for low, high, net in intervals}
            channel.count = len(ends)

    def _pads(self, pin, x):
        # Pads drawn at a pin: met1 widened round via1, and met2 round via2
        y = pin.box.center().y
        pads = []
        if pin.layer == "met1":
            pads.append(("met1", db.Box(x - MET1_PAD // 2, pin.box.bottom, x + MET1_PAD // 2, pin.box.top), 140))
        if pin.layer in ("met1", "met2"):
            pads.append(("met2", db.Box(x - PAD // 2, y - PAD // 2, x + PAD // 2, y + PAD // 2), PAD_CLEARANCE))
        return pads

    def _free(self, pin, x):
        unit = pin.unit
        for layer, pad, clearance in self._pads(pin, x):
            key = (id(unit), layer)
            if key not in self.keepouts:
                shapes = unit.device.cell.begin_shapes_rec(layers.index(self.layout, layer))
                self.keepouts[key] = db.Region(shapes).merged().moved(unit.trans.disp.x, 0)
            region = self.keepouts[key]
            if layer == pin.layer:
                region = region.not_interacting(db.Region(pin.box))
            for net, other_layer, other in self.placed.get(id(unit), []):
                # A pad of the same net may overlap this one, but not come near it.
                if other_layer == layer and not (net == pin.net and other.overlaps(pad)):
                    region = region + db.Region(other)
            if not region.interacting(db.Region(pad.enlarged(clearance - 1))).is_empty():
                return False
        return True

    @staticmethod
    def _window(pin):
        box = pin.box
        if pin.layer in ("met1", "met2"):
            return box.left, box.right
        if pin.layer == "met3":
            plate = pin.unit.box
            return plate.left + COLUMN_WIDTH // 2, plate.right - COLUMN_WIDTH // 2
        return box.left + 300, box.right - 300

    def _shared(self, pin, taken, low, high):
        # A column of the same net serves again where no other is near it.
        for x, net in taken:
            if net == pin.net and low <= x <= high and self._free(pin, x):
                if all(other == x or abs(other - x) >= COLUMN_PITCH for other, _ in taken):
                    return x
        return None

    def _assign_columns(self, pins):
        """Columns at least a pitch apart in each channel, earliest deadline
        first. Returns the pins that found none."""
        missed = []
        for pin in sorted(pins, key=lambda pin: self._window(pin)[1]):
            taken = self.taken.setdefault(pin.channel, [])
            low, high = self._window(pin)
            x = self._shared(pin, taken, low, high)
            while x is None and low <= high:
                x = _snap_up(low)
                clash = [column for column, _ in taken if abs(column - x) < COLUMN_PITCH]
                if clash:
                    low, x = max(clash) + COLUMN_PITCH, None
                elif not self._free(pin, x):
                    low, x = x + 20, None
            if x is None:
                missed.append(pin)
                continue
            pin.column = x
            taken.append((x, pin.net))
            for layer, pad, _ in self._pads(pin, x):
                self.placed.setdefault(id(pin.unit), []).append((pin.net, layer, pad))
        return missed

    # Placement up the block
    def _place_rows(self):
        mim = [any(unit.device.kind == "cap_mim_m3_1" for unit in row.units) for row in self.rows]
        y = 0
        for index, channel in enumerate(self.channels):
            below = index > 0
            above = index < len(self.rows)
            low = (MIM_MARGIN if mim[index - 1] else MARGIN) if below else EDGE
            high = (MIM_MARGIN if mim[index] else MARGIN) if above else EDGE
            channel.margins = (low, high)
            channel.bottom = y
            if channel.count:
                height = low + channel.count * TRACK_PITCH - (TRACK_PITCH - TRACK_WIDTH) + high
            else:
                height = ROW_GAP if below and above else 0
            channel.top = y + height
            y = channel.top
            if above:
                row = self.rows[index]
                for unit in row.units:
                    unit.y = y
                y += max(unit.device.box.height() for unit in row.units)
        self.height = y
        for pin in self.pins:
            pin.box = pin.unit.device.pins[pin.terminal][0][1].transformed(pin.unit.trans)

    # Drawing
    def _shape(self, layer, box):
        self.cell.shapes(layers.index(self.layout, layer)).insert(box)

    def _via(self, cut, x, y):
        half = primitives.CUTS[cut][0] // 2
        self._shape(cut, db.Box(x - half, y - half, x + half, y + half))

    def _draw(self):
        self.cell = self.layout.create_cell(self.subcircuit.name)
        for row in self.rows:
            for unit in row.units:
                self.cell.insert(db.CellInstArray(unit.device.cell.cell_index(), unit.trans))

        for pin in self.pins:
            self._draw_pin(pin)

        for index, channel in enumerate(self.channels):
            for net, track in channel.tracks.items():
                y = channel.track_y(net)
                low, high = channel.spans[net]
                self._shape("met2", db.Box(low, y - TRACK_WIDTH // 2, high, y + TRACK_WIDTH // 2))
                if net in self.lanes:
                    self._via("via2", lane_x(self.lanes[net]), y)

        for net, lane in self.lanes.items():
            span = self.trunk_span(net)
            if span:
                x = lane_x(lane)
                self._shape("met3", db.Box(x - COLUMN_WIDTH // 2, span[0], x + COLUMN_WIDTH // 2, span[1]))

    def trunk_span(self, net):
        """A trunk runs between the net's tracks, and on to the block's edge
        where the net goes on to a block below or above."""
        ys = [channel.track_y(net) for channel in self.channels if net in channel.tracks]
        down, up = self.reach.get(net, (False, False))
        if not ys:
            return (0, self.height) if down and up else None
        low = 0 if down else min(ys) - WIRE_END
        high = self.height if up else max(ys) + WIRE_END
        return low, max(high, low + MINIMUM_RUN)

    def _draw_pin(self, pin):
        channel = self.channels[pin.channel]
        x = pin.column
        track = channel.track_y(pin.net)
        half = COLUMN_WIDTH // 2
        box = pin.box
        if pin.layer in ("met1", "met2"):
            anchor = box.center().y
            if pin.layer == "met1":
                self._via("via1", x, anchor)
                self._shape("met1", db.Box(x - MET1_PAD // 2, box.bottom, x + MET1_PAD // 2, box.top))
            self._shape("met2", db.Box(x - PAD // 2, anchor - PAD // 2, x + PAD // 2, anchor + PAD // 2))
            self._via("via2", x, anchor)
            wire = "met3"
        else:
            anchor = box.top - 500 if pin.direction == "up" else box.bottom + 500
            wire = pin.layer
        low, high = sorted((anchor, track))
        low, high = low - WIRE_END, high + WIRE_END
        if high - low < MINIMUM_RUN:
            if track > anchor:
                low = high - MINIMUM_RUN
            else:
                high = low + MINIMUM_RUN
        self._shape(wire, db.Box(x - half, low, x + half, high))
        if wire == "met4":
            self._via("via3", x, track)
            self._shape("met3", db.Box(x - MET3_PAD // 2, track - MET3_PAD // 2,
                                       x + MET3_PAD // 2, track + MET3_PAD // 2))
        self._via("via2", x, track)


def _guarded_track(ends, low, high):
    # The first track whose neighbours are free too, all three then held to high
    track = 1
    while any(end + TRACK_GAP > low for end in ends[track - 1:track + 2]):
        track += 1
    while len(ends) < track + 2:
        ends.append(-TRACK_GAP - 1)
    for guard in (track - 1, track, track + 1):
        ends[guard] = high
    return track


def lane_x(lane):
    return -(LANE_MARGIN + COLUMN_WIDTH // 2 + lane * COLUMN_PITCH)


def _snap_up(value):
    return -((-value) // primitives.GRID) * primitives.GRID


# TOP CELL

@dataclass
class Result:
    layout: db.Layout
    top: db.Cell
    blocks: dict
    units: dict


def _top_subcircuit(subcircuits):
    used = {instance.target for subcircuit in subcircuits for instance in subcircuit.instances}
    tops = [subcircuit for subcircuit in subcircuits if subcircuit.name not in used]
    if not tops:
        raise ValueError("the netlist has no top subcircuit")
    return tops[-1]


def generate(netlist_path):
    subcircuits = netlist.read(netlist_path)
    by_name = {subcircuit.name: subcircuit for subcircuit in subcircuits}
    top_circuit = _top_subcircuit(subcircuits)

    # Every top-level net that reaches a block gets its own lane, so that
    # blocks stacked one over another join along their lanes.
    for instance in top_circuit.instances:
        if instance.target not in by_name:
            device_kind(top_circuit, instance)
            raise ValueError(f"{top_circuit.name} {instance.name}: devices in the top cell are not "
                             f"placed; put them in a subcircuit")
    nets = []
    for net in top_circuit.ports + [node for instance in top_circuit.instances for node in instance.nodes]:
        if net not in nets:
            nets.append(net)

    instances = []
    for instance in top_circuit.instances:
        subcircuit = by_name[instance.target]
        if any(subcircuit is other for _, other in instances):
            raise ValueError(f"{top_circuit.name} {instance.name}: {subcircuit.name} is placed twice, "
                             f"which the generator does not do")
        for inner in subcircuit.instances:
            if inner.target in by_name:
                raise ValueError(f"{subcircuit.name} {inner.name}: subcircuits are placed only from "
                                 f"the top cell")
        instances.append((instance, subcircuit))

    # A block's own lanes lie next to it and the top-level lanes outside
    # them, so that the ports stay at the left edge. The blocks are drawn once
    # to count their own lanes, and again with the top-level lanes moved out.
    order = _interleaved(nets)
    inner = 0
    while True:
        layout = db.Layout()
        layout.dbu = 0.001
        top = layout.create_cell(top_circuit.name)
        global_lanes = {net: inner + lane for lane, net in enumerate(order)}
        blocks, units, placed = _stack(layout, top, instances, global_lanes)
        needed = max((block.own_lanes for block in blocks.values()), default=0)
        if needed <= inner:
            break
        inner = needed

    # Joins between the first and the last block of each shared net
    met3 = layers.index(layout, "met3")
    for net, lane in global_lanes.items():
        holders = [(block, block_y) for instance, _, block, block_y in placed if net in instance.nodes]
        if len(holders) > 1:
            (first, first_y), (_, last_y) = holders[0], holders[-1]
            x = lane_x(lane)
            top.shapes(met3).insert(db.Box(x - COLUMN_WIDTH // 2, first_y + first.height,
                                           x + COLUMN_WIDTH // 2, last_y))

    # Port labels at the foot of each port's trunk, in its lowest block
    pins = {}
    for port in top_circuit.ports:
        for instance, subcircuit, block, block_y in placed:
            if port in instance.nodes:
                inner = subcircuit.ports[instance.nodes.index(port)]
                span = block.trunk_span(inner)
                if span is None:
                    continue
                x = lane_x(global_lanes[port])
                pins[port] = [("met3", db.Box(x - COLUMN_WIDTH // 2, block_y + span[0],
                                              x + COLUMN_WIDTH // 2, block_y + span[0] + 1000))]
                break
        else:
            raise ValueError(f"{top_circuit.name}: port {port} reaches no device")
    primitives.label(layout, top, pins)

    # Devices of an attempt that was drawn again are left over as top cells.
    while len(layout.top_cells()) > 1:
        for cell in layout.top_cells():
            if cell.cell_index() != top.cell_index():
                layout.delete_cell(cell.cell_index())
    return Result(layout, top, blocks, units)


def _stack(layout, top, instances, global_lanes):
    # Blocks are stacked in netlist order, bottom first.
    blocks = {}
    units = {}
    placed = []
    y = 0
    for index, (instance, subcircuit) in enumerate(instances):
        below = {node for other, _ in instances[:index] for node in other.nodes}
        above = {node for other, _ in instances[index + 1:] for node in other.nodes}
        port_lanes = {}
        reach = {}
        for port, node in zip(subcircuit.ports, instance.nodes):
            port_lanes[port] = global_lanes[node]
            reach[port] = (node in below, node in above)
        widened = set()
        while True:
            try:
                block = Block(layout, subcircuit, port_lanes, reach, widened)
                break
            except Crowded as crowded:
                if crowded.unit.device.kind not in ("nfet_01v8_lvt", "pfet_01v8_lvt") or \
                        crowded.unit.instance in widened:
                    raise RuntimeError(str(crowded)) from None
                widened.add(crowded.unit.instance)
        blocks[subcircuit.name] = block
        for name, found in block.parts.units.items():
            units[(subcircuit.name, name)] = [unit.device for unit in found]
        top.insert(db.CellInstArray(block.cell.cell_index(), db.Trans(0, y)))
        placed.append((instance, subcircuit, block, y))
        y += block.height + BLOCK_GAP
    return blocks, units, placed


def _interleaved(nets):
    # Supply lanes stand between signal lanes, to keep signals apart. A
    # shielded net takes two of them, one either side, and stands between
    # the aggressors and the other signals.
    signals = [net for net in nets if net not in SUPPLIES]
    supplies = [net for net in nets if net in SUPPLIES]
    groups = [[net] for net in signals if net in AGGRESSORS]
    for net in signals:
        if net in SHIELDED and len(supplies) >= 2:
            groups.append([supplies.pop(0), net, supplies.pop(0)])
        elif net in SHIELDED:
            groups.append([net])
    rest = [net for net in signals if net not in AGGRESSORS and net not in SHIELDED]
    groups += [[net] for net in rest if net in SENSITIVE] + [[net] for net in rest if net not in SENSITIVE]
    order = []
    while groups or supplies:
        if groups:
            order += groups.pop(0)
        if supplies:
            order.append(supplies.pop(0))
    return order


def build(netlist_path=DEFAULT_NETLIST, gds_path=DEFAULT_GDS):
    result = generate(netlist_path)
    gds_path = Path(gds_path)
    gds_path.parent.mkdir(parents=True, exist_ok=True)
    result.layout.write(str(gds_path))
    return result


def main(argv):
    if len(argv) > 2:
        print("usage: python -m quill_sizer.layout.detector [NETLIST] [GDS]", file=sys.stderr)
        return 2
    netlist_path = argv[0] if argv else DEFAULT_NETLIST
    gds_path = argv[1] if len(argv) > 1 else DEFAULT_GDS
    try:
        result = build(netlist_path, gds_path)
    except ValueError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    box = result.top.bbox()
    print(f"{result.top.name}: {gds_path}, {box.width() / 1000:g} by {box.height() / 1000:g} um")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
