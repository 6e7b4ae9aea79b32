import math
from dataclasses import dataclass

import numpy as np
from scipy.optimize import brentq

from quill_sizer import sized_netlist
from quill_sizer.devices import FINGER, DIODE_STEPS, ModelError, Sizes, diode_vgs, gm_id, invert
from quill_sizer.sized_netlist import fet, resistor
from quill_sizer.sizing import RESISTOR_STEP, SHARED, TYPICAL, Record, SizingError, below, parallel, round_to

NFET = "nfet_01v8_lvt"
PFET = "pfet_01v8_lvt"
LEAK_STACK = 4


@dataclass(frozen=True)
class BiasSizes(Sizes):
    unit_length: float
    reference_ratio: int
    reference_length: float
    mirror_length: float
    mirror_fingers: int
    output_fingers: int
    leak_length: float
    sense_fingers: int
    sense_length: float
    kick_length: float


# MATCHED DEVICES

ROLES = {"unit": "nfet", "wide": "nfet", "mirror": "pfet", "return": "pfet", "output": "pfet"}


def role_size(design, role):
    """Fingers and length of a matched device."""
    return {
        "unit": (1, design.unit_length),
        "wide": (design.reference_ratio, design.unit_length),
        "mirror": (design.mirror_fingers, design.mirror_length),
        "return": (design.mirror_fingers, design.mirror_length),
        "output": (design.output_fingers, design.mirror_length),
    }[role]


# REFERENCE

def reference_resistance(corner, design, current):
    """The reference resistance at which the beta multiplier carries a current, and its node voltages.
    The wide side's source rises by the drop, which lifts its threshold through the body."""
    vdd = corner.vdd
    mirror_vsg = diode_vgs(corner.device("mirror"), current, FINGER * design.mirror_fingers, design.mirror_length)
    returned = current * mirror_gain(corner, design, "return", mirror_vsg)
    unit_vgs = diode_vgs(corner.device("unit"), returned, FINGER, design.unit_length)
    wide = corner.device("wide")
    per_finger = current / design.reference_ratio

    source = 0.05
    for _ in range(6):
        drain = vdd - mirror_vsg - source
        if drain <= 0:
            raise ModelError(f"{corner.name}: the wide reference device has no drain voltage at {current:.3g} A")
        per_um = wide.curve("id", design.unit_length, DIODE_STEPS, drain, source)
        wide_vgs = invert(per_um, per_finger / FINGER, DIODE_STEPS, f"wide reference device at {corner.name}")
        updated = unit_vgs - wide_vgs
        if updated <= 0:
            raise ModelError(f"{corner.name}: the beta multiplier has no drop at {current:.3g} A")
        if abs(updated - source) < 1e-5:
            source = updated
            break
        source = updated
    return source / current, {"ng": unit_vgs, "pg": vdd - mirror_vsg, "source": source}


def reference_curve(corner, design, currents):
    """Reference resistance over a range of currents, for interpolation."""
    return np.array([reference_resistance(corner, design, current)[0] for current in currents])


def reference_current(corner, design, resistance):
    """The beta multiplier's current for a reference resistance."""
    def residual(logarithm):
        return math.log(reference_resistance(corner, design, math.exp(logarithm))[0]) - math.log(resistance)

    # The range of currents that the tables can solve the beta multiplier at
    low, high = 5e-9, 2e-6
    while True:
        try:
            residual(math.log(low))
            break
        except ModelError:
            low *= 1.25
            if low > high:
                raise
    while True:
        try:
            residual(math.log(high))
            break
        except ModelError:
            high /= 1.25
            if high < low:
                raise
    try:
        current = math.exp(brentq(residual, math.log(low), math.log(high), xtol=1e-5))
    except ValueError:
        raise ModelError(f"{corner.name}: no reference current between {low * 1e9:.0f} nA and "
                         f"{high * 1e9:.0f} nA for {resistance / 1e3:.0f} kohm") from None
    return current, reference_resistance(corner, design, current)[1]


def reference_point(corner, design):
    """The reference current and node voltages of the drawn reference resistor."""
    return reference_current(corner, design, corner.passives.resistor(design.reference_length))


def mirror_gain(corner, design, role, vsg):
    """Current of a pfet beside the mirror's diode, over the diode's, at equal VSG and VSD."""
    diode = corner.device("mirror").curve("id", design.mirror_length, [vsg], vsg)[0]
    return float(corner.device(role).curve("id", design.mirror_length, [vsg], vsg)[0] / diode)


def mirror_output(corner, design, current, nodes, load_voltage):
    """Current of the output pfet into a node at load_voltage, against the mirror's diode."""
    vdd = corner.vdd
    vsg = vdd - nodes["pg"]
    diode = corner.device("mirror").curve("id", design.mirror_length, [vsg], vsg)[0]
    output = corner.device("output").curve("id", design.mirror_length, [vsg], vdd - load_voltage)[0]
    return current * design.output_fingers / design.mirror_fingers * output / diode


def return_current(corner, design, nodes):
    vdd = corner.vdd
    vsg = vdd - nodes["pg"]
    return FINGER * design.mirror_fingers * corner.device("return").curve(
        "id", design.mirror_length, [vsg], vdd - nodes["ng"])[0]


def leak_current(corner, design):
    """Current of the start-up pull-up, a stack of long pfets with grounded gates, into a grounded node."""
    pfet, vdd = corner.pfet, corner.vdd
    steps = np.linspace(0.0, vdd, 241)

    def bottom(current):
        source = vdd
        for _ in range(LEAK_STACK - 1):
            per_um = pfet.curve_vds("id", design.leak_length, source, steps[steps <= source], vdd - source)
            if current / FINGER >= per_um[-1]:
                return -current
            drop = float(np.interp(current / FINGER, per_um, steps[:len(per_um)]))
            source -= drop
        return FINGER * pfet.curve("id", design.leak_length, [source], source, vdd - source)[0] - current

    try:
        return brentq(bottom, 1e-10, 5e-6, xtol=1e-12, rtol=1e-6)
    except ValueError:
        raise ModelError(f"{corner.name}: the start-up stack carries no current between 0.1 nA and 5 uA") from None


# OPERATING POINT

@dataclass
class Point:
    """The reference, its nodes, and the output current into its load with the load's voltage."""
    reference: float
    nodes: dict
    replica: float
    vb: float


def operating(corner, design, load):
    """The bias with a diode load, whose voltage at a current is load(current). The output current is
    solved once at the ideal mirror ratio and once more at the load voltage that it gives."""
    reference, nodes = reference_point(corner, design)
    vb = load(reference * design.output_fingers / design.mirror_fingers)
    replica = mirror_output(corner, design, reference, nodes, vb)
    vb = load(replica)
    return Point(reference, nodes, replica, vb)


def figures(corner, design, state):
    """The bias's branch currents (uA)."""
    return {
        "i_reference_ua": (state.reference + return_current(corner, design, state.nodes)) * 1e6,
        "i_startup_ua": leak_current(corner, design) * 1e6,
        "i_replica_ua": state.replica * 1e6,
    }


# SIZING

# Search ranges
UNIT_LENGTHS = (1.0, 2.0, 4.0)
MIRROR_LENGTHS = (2.0, 4.0, 8.0, 12.0)
LEAK_LENGTH = 20.0
MIRROR_MOST_FINGERS = 5
REFERENCE_CURRENTS = np.geomspace(10e-9, 600e-9, 24)

# Fixed by the circuit. The wide side of the beta multiplier is eight units, and the kick device is one
# finger of 1 um.
REFERENCE_RATIO = 8
SENSE_FINGERS = 4
KICK_LENGTH = 1.0

# The start-up sense device shares the unit's gate, and its length is the one of these that needs the
# fewest fingers, since each finger is a device that the benches evaluate on the extracted netlist.
# Its drain is taken at this voltage (V), where the start node may rise while the pull-up runs.
SENSE_LENGTHS = (0.51, 0.71, 1.0)
SENSE_DRAIN = 0.2

# Mirror: an output that differs from its diode by more than this through its higher drain voltage
# is rejected, and so is a mirror pfet above this gm/ID at tt_room, since the mirror's current
# mismatch is its gm/ID times its threshold mismatch.
MIRROR_ERROR = 0.05
MIRROR_GM_ID = 17.0


def pull_up(contexts, design):
    """The start-up pull-up's current at every corner."""
    return {name: leak_current(context, design) for name, context in contexts.items()}


@dataclass
class Reference:
    unit_length: float
    mirror_length: float
    mirror_fingers: int
    resistance: dict

    def current(self, corner_name, ohms):
        """The reference current for a resistance at a corner, from the precomputed curve."""
        curve = self.resistance[corner_name]
        if not curve[0] > ohms > curve[-1]:
            raise SizingError(f"{corner_name}: {ohms / 1e3:.0f} kohm is outside the reference's range "
                              f"({curve[-1] / 1e3:.0f} to {curve[0] / 1e3:.0f} kohm)")
        return float(np.exp(np.interp(-math.log(ohms), -np.log(curve), np.log(REFERENCE_CURRENTS))))

    def ohms(self, corner_name, current):
        """The resistance for a reference current at a corner, from the precomputed curve."""
        curve = self.resistance[corner_name]
        if not REFERENCE_CURRENTS[0] < current < REFERENCE_CURRENTS[-1]:
            raise SizingError(f"reference current {current * 1e9:.1f} nA is outside the range searched")
        return float(np.exp(np.interp(math.log(current), np.log(REFERENCE_CURRENTS), np.log(curve))))


def reference_curves(contexts, design, jobs=1):
    SHARED.update(contexts=contexts, design=design)
    curves = parallel(_reference_curve, list(contexts), jobs)
    resistance = {}
    for name, curve in zip(contexts, curves):
        if np.any(np.diff(curve) >= 0):
            raise SizingError(f"{name}: the reference resistance does not fall with current")
        resistance[name] = curve
    return Reference(design.unit_length, design.mirror_length, design.mirror_fingers, resistance)


def _reference_curve(name):
    return reference_curve(SHARED["contexts"][name], SHARED["design"], REFERENCE_CURRENTS)


def reference_target(reference, contexts, chain_current, budgets, corner_name):
    """The reference current at tt_room for which the reference and start-up take half their budget at
    the current corner."""
    wanted = (0.5 * budgets["reference_ua"] * 1e-6 - chain_current) / 2
    if wanted <= 0:
        raise SizingError("the start-up stack alone takes half the reference budget or more")
    ohms = reference.ohms(corner_name, wanted)
    scale = contexts[TYPICAL].passives.resistor(1.0) / contexts[corner_name].passives.resistor(1.0)
    return reference.current(TYPICAL, ohms * scale)


def mirror_ratio(replica_current, reference_current):
    """The mirror's (diode fingers, output fingers) whose ratio comes closest to the replica current
    over the reference current, the output never wider than the diode."""
    wanted = math.log(replica_current / reference_current)
    options = [(abs(math.log(output / diode) - wanted), diode, (diode, output))
               for diode in range(1, MIRROR_MOST_FINGERS + 1) for output in range(1, diode + 1)]
    return min(options)[2]


def reference_resistor(context, design, current):
    """Rref's length for a reference current at a corner, on the drawing grid."""
    ohms = reference_resistance(context, design, current)[0]
    return round_to(context.passives.resistor_length(ohms), RESISTOR_STEP)


def choose_mirror(contexts, trials, operating_point):
    """The shortest mirror length whose output differs from its diode by at most MIRROR_ERROR at every
    corner, through the different drain voltages, and whose gm/ID at tt_room is at most MIRROR_GM_ID.
    trials holds a design for each length, and operating_point solves the bias with its load."""
    notes = {}
    typical = contexts[TYPICAL]
    for length, design in trials.items():
        worst = 0.0
        states = {}
        try:
            for name, context in contexts.items():
                states[name] = operating_point(context, design)
                ideal = states[name].reference * design.output_fingers / design.mirror_fingers
                worst = max(worst, abs(states[name].replica / ideal - 1))
        except ModelError:
            notes[length] = (math.inf, math.inf)
            continue
        vsg = typical.vdd - states[TYPICAL].nodes["pg"]
        notes[length] = (worst, gm_id(typical.pfet, length, vsg, vsg))
    for length in trials:
        worst, found = notes[length]
        if worst <= MIRROR_ERROR and found <= MIRROR_GM_ID:
            return length, notes
    raise SizingError("no mirror length keeps the replica current within its error and gm/ID")


def sense_options(contexts, design, chain, budgets):
    """Fingers of the start-up sense device at each length: the fewest that sink the ratio of the
    pull-up's current that the budget asks at every corner, and what one finger sinks there."""
    gates = {name: reference_point(context, design)[1]["ng"] for name, context in contexts.items()}
    options = {}
    for length in SENSE_LENGTHS:
        sinks = {name: float(context.nfet.curve("id", length, [gates[name]], SENSE_DRAIN)[0]) * FINGER
                 for name, context in contexts.items()}
        fingers = max(math.ceil(budgets["startup_sense_ratio"] * chain[name] / sinks[name]) for name in contexts)
        options[length] = (fingers, sinks)
    length = min(SENSE_LENGTHS, key=lambda length: (options[length][0], -length))
    return length, options


# DECISION RECORDS

def records(design, figures_at, notes, contexts, specification, state, steps_text, part_text):
    """Records of the reference, the mirror and the start-up. state is the bias at tt_room, steps_text says
    what the mismatch stage did to a group, and part_text gives the mismatch rows' sigma that some matched
    devices carry."""
    typical = contexts[TYPICAL]
    passives_tt = typical.passives
    budgets, conditions = specification.budgets, specification.conditions
    current_corner = conditions["current_corner"]
    nominal = notes["steps"][0][1]
    reference, nodes = state.reference, state.nodes
    found = []

    # REFERENCE
    unit_scores = notes["unit_scores"]
    unit_gm_id = gm_id(typical.nfet, design.unit_length, nodes["ng"], nodes["ng"])
    found.append(Record(
        "xdiode, xwide, xreference",
        f"1/{design.unit_length:g} um and {design.reference_ratio} x 1/{design.unit_length:g} um, "
        f"res_xhigh_po 0.35 x {design.reference_length:g} um",
        f"Iref {reference * 1e9:.1f} nA at tt_room, unit gm/ID {unit_gm_id:.1f} /V, "
        f"Rref {passives_tt.resistor(design.reference_length) / 1e3:.0f} kohm",
        f"the unit length gives the best screened margin with the chosen M1; Iref puts the reference and "
        f"start-up at half their {current_corner} budget ({budgets['reference_ua']:g} uA); Rref solved from the "
        f"tables with the wide side's body effect."
        + steps_text("reference pair", f"a unit length of {nominal.unit_length:g} um"),
        [f"unit length {length:g} um: screened margin {score * 100:.1f} %, "
         f"{below(score, unit_scores[design.unit_length], 'the shorter unit')}"
         for length, score in sorted(unit_scores.items()) if length != design.unit_length]
        + [f"K = {REFERENCE_RATIO} is kept from the first cut: a smaller K raises the share of the pair's "
           f"threshold mismatch in Iref"],
        {"reference and start-up, " + current_corner:
         f"{figures_at[current_corner]['i_reference_ua'] + figures_at[current_corner]['i_startup_ua']:.3f} uA",
         "mismatch, unit and wide device": part_text(("unit", "wide"))}))

    # MIRROR
    mirror_notes = notes["mirror_notes"]
    found.append(Record(
        "xmirror, xreturn, xoutput",
        f"{design.mirror_fingers} x 1/{design.mirror_length:g} um (diode and return), "
        f"{design.output_fingers} x 1/{design.mirror_length:g} um (output)",
        f"ratio {design.output_fingers}:{design.mirror_fingers}, L {design.mirror_length:g} um, "
        f"gm/ID {mirror_notes[design.mirror_length][1]:.1f} /V",
        f"the ratio comes closest to the replica current over the reference target with at most "
        f"{MIRROR_MOST_FINGERS} fingers on the diode, since each finger is a device that the benches evaluate "
        f"on the extracted netlist; L is the shortest whose output differs from its diode by at most "
        f"{MIRROR_ERROR * 100:g} % at every corner with gm/ID at most {MIRROR_GM_ID:g} /V."
        + steps_text("mirror", f"L {nominal.mirror_length:g} um")
        + (f" The output grew from {nominal.output_fingers} to {design.output_fingers} fingers with the replica."
           if design.output_fingers != nominal.output_fingers else ""),
        [mirror_rejection(length, error, found_gm_id, design.mirror_length)
         for length, (error, found_gm_id) in sorted(mirror_notes.items()) if length != design.mirror_length],
        {"replica current, " + current_corner: f"{figures_at[current_corner]['i_replica_ua']:.4f} uA "
         f"(budget {budgets['replica_ua']:g} uA)",
         "mismatch, diode, return and output": part_text(("mirror", "return", "output"))}))

    # START-UP
    chain = notes["chain"]
    options = notes["sense_options"]
    sinks = options[design.sense_length][1]
    ratio_worst = min(design.sense_fingers * sinks[name] / chain[name] for name in chain)
    found.append(Record(
        "xleak1 to xleak4, xsense, xkick",
        f"4 x pfet 1/{design.leak_length:g} um in series, {design.sense_fingers} x 1/{design.sense_length:g} um, "
        f"1/{design.kick_length:g} um",
        f"pull-up {min(chain.values()) * 1e9:.0f} nA to {max(chain.values()) * 1e9:.0f} nA",
        f"the pull-up is the weakest that the tables hold (L {LEAK_LENGTH:g} um, their longest); the sense device "
        f"has the fewest fingers that sink {budgets['startup_sense_ratio']:g} times the pull-up at every corner "
        f"with its drain at {SENSE_DRAIN:g} V; the kick device is off while the reference runs and is not sized "
        f"by a figure",
        [f"sense L {length:g} um: {fingers} fingers, "
         + (f"more than {design.sense_fingers}" if fingers > design.sense_fingers
            else f"as many, at a shorter L than {design.sense_length:g} um")
         for length, (fingers, _) in sorted(options.items()) if length != design.sense_length]
        + [f"{design.sense_fingers - 1} sense fingers: below {budgets['startup_sense_ratio']:g} times the pull-up "
           f"at one corner at least"],
        {"worst sense ratio": f"{ratio_worst:.2f}"}))
    return found


def mirror_rejection(length, error, found_gm_id, chosen):
    if not math.isfinite(error):
        return f"L {length:g} um: the bias does not solve at every corner"
    found = f"L {length:g} um: output error {error * 100:.1f} %, gm/ID {found_gm_id:.1f} /V"
    reasons = [f"its error is above {MIRROR_ERROR * 100:g} %"] if error > MIRROR_ERROR else []
    reasons += [f"its gm/ID is above {MIRROR_GM_ID:g} /V"] if found_gm_id > MIRROR_GM_ID else []
    if not reasons:
        reasons = [f"longer than L {chosen:g} um, which meets both"]
    return f"{found}, {' and '.join(reasons)}"


# NETLIST

SUBCIRCUIT = "bias"
MODELS = {name: NFET for name in ("xdiode", "xwide", "xsense", "xkick")}
MODELS.update({name: PFET for name in ("xmirror", "xreturn", "xoutput", "xleak1", "xleak2", "xleak3", "xleak4")})
MODELS["xreference"] = "res_xhigh_po"


def subcircuit(design):
    d = design
    lines = [
        f".subckt {SUBCIRCUIT} vdd vss ibias",
        "",
        "* BETA MULTIPLIER",
        fet("xdiode", "ng ng vss vss", NFET, d.unit_length),
        fet("xwide", "pg ng source vss", NFET, d.unit_length, d.reference_ratio),
        resistor("xreference", "source vss", d.reference_length),
        fet("xmirror", "pg pg vdd vdd", PFET, d.mirror_length, d.mirror_fingers),
        fet("xreturn", "ng pg vdd vdd", PFET, d.mirror_length, d.mirror_fingers),
        fet("xoutput", "ibias pg vdd vdd", PFET, d.mirror_length, d.output_fingers),
        "",
        "* START-UP",
    ]
    above = "vdd"
    for index in range(1, LEAK_STACK + 1):
        under = "start" if index == LEAK_STACK else f"leak{index}"
        lines.append(fet(f"xleak{index}", f"{under} vss {above} vdd", PFET, d.leak_length))
        above = under
    lines += [
        fet("xsense", "start ng vss vss", NFET, d.sense_length, d.sense_fingers),
        fet("xkick", "pg start vss vss", NFET, d.kick_length),
        ".ends",
    ]
    return lines


def read(reader):
    """The bias's sizes in a netlist that the tool wrote."""
    reader.same_length(SUBCIRCUIT, "xdiode", ("xwide",))
    reader.same_length(SUBCIRCUIT, "xmirror", ("xreturn", "xoutput"))
    if reader.fingers(SUBCIRCUIT, "xreturn") != reader.fingers(SUBCIRCUIT, "xmirror"):
        raise sized_netlist.DesignError(f"{reader.path}: bias xreturn and xmirror differ in fingers")
    leak_lengths = {reader.length(SUBCIRCUIT, f"xleak{index}") for index in range(1, LEAK_STACK + 1)}
    if len(leak_lengths) != 1:
        raise sized_netlist.DesignError(f"{reader.path}: the start-up stack has unequal lengths")
    return dict(
        unit_length=reader.length(SUBCIRCUIT, "xdiode"),
        reference_ratio=reader.fingers(SUBCIRCUIT, "xwide"),
        reference_length=reader.resistor_length(SUBCIRCUIT, "xreference"),
        mirror_length=reader.length(SUBCIRCUIT, "xmirror"),
        mirror_fingers=reader.fingers(SUBCIRCUIT, "xmirror"),
        output_fingers=reader.fingers(SUBCIRCUIT, "xoutput"),
        leak_length=leak_lengths.pop(),
        sense_fingers=reader.fingers(SUBCIRCUIT, "xsense"),
        sense_length=reader.length(SUBCIRCUIT, "xsense"),
        kick_length=reader.length(SUBCIRCUIT, "xkick"),
    )
