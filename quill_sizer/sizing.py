import math
import multiprocessing
from concurrent.futures import ProcessPoolExecutor, ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from quill_sizer import avc, mismatch, ngspice, passives, tables
from quill_sizer.avc import FINGER, Corner, Design, ModelError
from quill_sizer.lookup import Lookup

# SEARCH RANGES
M1_LENGTHS = (1.0, 1.4, 1.6, 2.0, 2.4, 2.8, 4.0)
M1_GM_ID = (18, 20, 22, 24, 25, 26, 27, 28, 29, 30)
M1_UNITS = (1, 2)
UNIT_LENGTHS = (1.0, 2.0, 4.0)
MIRROR_LENGTHS = (2.0, 4.0, 8.0, 12.0)
LEAK_LENGTH = 20.0
MIRROR_MOST_FINGERS = 5
REFERENCE_CURRENTS = np.geomspace(10e-9, 600e-9, 24)

# Fixed by the circuit. The wide side of the beta multiplier is eight units, the replica is a quarter
# of M1, and the kick device is one finger of 1 um.
REFERENCE_RATIO = 8
REPLICA_SHARE = 4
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

# Drawing grid of the sizes (um) and the largest MIM square (um)
RESISTOR_STEP = 0.1
SIDE_STEP = 0.1
LARGEST_SIDE = 30.0

# Area per unit of each passive, for choosing between them, from the layout primitives' cells at
# tt_room: a res_xhigh_po snake of 0.35 um takes about 1.0 um2 per um of length (7376 ohm), and a MIM
# square about 1.07 times its side squared (2 fF per um2).
RESISTOR_AREA = 1.0 / 7376
CAPACITOR_AREA = 1.07 / 2e-15

# Filter search. The ripple at the worst corner is held to this share of the ripple row.
RIPPLE_ROW_SHARE = 0.8
DRAIN_CAPS = np.arange(1.0, 10.01, 0.5) * 1e-12
FILTER_CAPS = np.arange(0.5, 5.01, 0.2) * 1e-12

TYPICAL = "tt_room"

# Mismatch. The worst of the rows' samples is taken as the nominal less this many sigma, and each
# mismatch row is sized for this margin at tt_room. At most this many upsizing steps are taken.
MISMATCH_SIGMAS = 2.5
MISMATCH_MARGIN = 0.10
MISMATCH_STEPS = 6
WORST_CORNER_SIGMAS = 3


class SizingError(Exception):
    pass


@dataclass
class Record:
    devices: str
    size: str
    choice: str
    set_by: str
    rejected: list = field(default_factory=list)
    predicted: dict = field(default_factory=dict)


def _round(value, step):
    return round(round(value / step) * step, 6)


# PARALLEL WORK
# Workers are forked, so that they share the loaded tables instead of loading their own.

_SHARED = {}


def _parallel(function, items, jobs):
    if jobs <= 1 or len(items) <= 1:
        return [function(item) for item in items]
    with ProcessPoolExecutor(max_workers=jobs, mp_context=multiprocessing.get_context("fork")) as pool:
        return list(pool.map(function, items))


# CORNERS

def corner_context(specification, pdk, table_folder, folder, name):
    """One corner's tables and passives. A stale or missing table is an error, not a rebuild."""
    corner = specification.corners[name]
    path = tables.table_path(table_folder, name)
    table = tables.load(path)
    if table.record != tables.record(corner, pdk, tables.GRID, ngspice.version()):
        raise SizingError(f"the table {path} is stale: run quill-sizer tables")
    measured = passives.measure(corner, pdk, Path(folder) / name)
    return Corner(name, corner.vdd, Lookup(table, avc.NFET), Lookup(table, avc.PFET), measured)


def corner_contexts(specification, pdk, table_folder, folder, jobs):
    """Tables and passives of every corner of the specification."""
    names = list(specification.corners)
    with ThreadPoolExecutor(max_workers=max(1, jobs)) as pool:
        found = pool.map(lambda name: corner_context(specification, pdk, table_folder, Path(folder) / "passives",
                                                     name), names)
        return dict(zip(names, found))


# REFERENCE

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


def reference_curves(contexts, unit_length, mirror_length, mirror_fingers, jobs=1):
    _SHARED.update(contexts=contexts, design=_placeholder(unit_length, mirror_length, mirror_fingers))
    curves = _parallel(_reference_curve, list(contexts), jobs)
    resistance = {}
    for name, curve in zip(contexts, curves):
        if np.any(np.diff(curve) >= 0):
            raise SizingError(f"{name}: the reference resistance does not fall with current")
        resistance[name] = curve
    return Reference(unit_length, mirror_length, mirror_fingers, resistance)


def _reference_curve(name):
    return avc.reference_curve(_SHARED["contexts"][name], _SHARED["design"], REFERENCE_CURRENTS)


def _placeholder(unit_length=2.0, mirror_length=8.0, mirror_fingers=5):
    return Design(unit_length=unit_length, reference_ratio=REFERENCE_RATIO, reference_length=100.0,
                  mirror_length=mirror_length, mirror_fingers=mirror_fingers, output_fingers=2, leak_length=20.0,
                  sense_fingers=SENSE_FINGERS, sense_length=1.0, kick_length=KICK_LENGTH, m1_length=2.0, m1_fingers=4,
                  replica_fingers=1, bias_cap_side=20.0, bias_resistor_length=270.0, couple_side=20.0,
                  couple_count=2, load_length=60.0, drain_cap_side=27.0, drain_cap_count=3, filter_length=135.0,
                  filter_cap_side=28.0)


# M1 SEARCH

@dataclass
class Candidate:
    length: float
    gm_id: float
    units: int
    replica_current: float
    mirror: tuple = (5, 2)
    margin: float = -math.inf
    load: float = 0.0
    reason: str = ""


def _mean_currents(context, length, fingers, vb, tones, drain):
    """M1's mean current for several gate tones at one gate bias and drain voltage."""
    phases = avc.cos_phases()
    gates = np.concatenate([vb + amplitude * phases for amplitude in tones])
    current = FINGER * fingers * context.nfet.curve("id", length, gates, drain)
    return current.reshape(len(tones), -1).mean(axis=1)


def screen(candidate, contexts, reference, specification, replica_ratio):
    """Smallest margin of the gain and headroom rows over all corners, with RL re-centred. The drain
    voltage is held at the typical level of each tone and the replica's rectification is left out;
    the chosen design is then predicted in full."""
    conditions, budgets, rows = specification.conditions, specification.budgets, specification.rows
    low, high = conditions["gain_amplitudes"]
    loss = 1 - budgets["gate_loss_percent"] / 100
    ohms_tt = contexts[TYPICAL].passives.resistor(1.0)
    reference_tt = candidate.replica_current / replica_ratio
    fingers = REPLICA_SHARE * candidate.units

    try:
        resistance_tt = _reference_resistance(reference, TYPICAL, reference_tt)
        spans = {}
        for name, context in contexts.items():
            scale = context.passives.resistor(1.0) / ohms_tt
            replica = reference.current(name, resistance_tt * scale) * replica_ratio
            vb = avc.diode_vgs(context.nfet, replica, FINGER * candidate.units, candidate.length)
            top = context.vdd - 0.45
            idle, small = _mean_currents(context, candidate.length, fingers, vb, [0.0, low * loss], context.vdd - 0.05)
            large = _mean_currents(context, candidate.length, fingers, vb, [high * loss], top)[0]
            spans[name] = (scale, idle, small, large)
    except SizingError:
        candidate.reason = "the reference current that it needs is outside the range searched"
        return candidate
    except (ModelError, tables.TableError) as error:
        candidate.reason = str(error)
        return candidate

    gain_row, headroom_row = rows["conversion_gain"], rows["avc_headroom"]
    decibels = 20 * math.log10(high / low)

    def margins(load):
        worst = math.inf
        for name, (scale, idle, small, large) in spans.items():
            gain = scale * load * (large - small) / decibels * 1e3
            floor = contexts[name].vdd - scale * load * large
            worst = min(worst, gain / gain_row.low - 1, floor / headroom_row.low - 1)
        return worst

    # Gain rises and headroom falls with RL, so the best RL equalises the worst of each
    loads = np.geomspace(50e3, 5e6, 400)
    scores = np.array([margins(load) for load in loads])
    best = int(np.argmax(scores))
    load = float(loads[best])
    typical = spans[TYPICAL]
    checks = [
        (typical[2] * load >= budgets["top_gap_v"], "the output at 20 mV at tt_room is too close to vdd"),
        (contexts[TYPICAL].vdd - typical[3] * load >= budgets["typical_output_200m_v"],
         "the output at 200 mV at tt_room is below its budget"),
        (spans[specification.conditions["current_corner"]][3] <= budgets["avc_ua"] * 1e-6,
         "the AVC current at ff_hot exceeds its budget"),
    ]
    failed = [reason for ok, reason in checks if not ok]
    candidate.load = load
    candidate.margin = float(scores[best]) if not failed else -math.inf
    candidate.reason = failed[0] if failed else ""
    return candidate


def _reference_resistance(reference, corner_name, current):
    curve = reference.resistance[corner_name]
    if not REFERENCE_CURRENTS[0] < current < REFERENCE_CURRENTS[-1]:
        raise SizingError(f"reference current {current * 1e9:.1f} nA is outside the range searched")
    return float(np.exp(np.interp(math.log(current), np.log(REFERENCE_CURRENTS), np.log(curve))))


def mirror_ratio(replica_current, reference_current):
    """The mirror's (diode fingers, output fingers) whose ratio comes closest to the replica current
    over the reference current, the output never wider than the diode."""
    wanted = math.log(replica_current / reference_current)
    options = [(abs(math.log(output / diode) - wanted), diode, (diode, output))
               for diode in range(1, MIRROR_MOST_FINGERS + 1) for output in range(1, diode + 1)]
    return min(options)[2]


def search_m1(contexts, reference, specification, reference_current, report, jobs=1):
    """Every M1 length, idle gm/ID and width, screened at all corners. The replica carries M1's
    current density at M1's idle VGS, with its drain on its gate."""
    typical = contexts[TYPICAL]
    candidates, screened = [], []
    for length in M1_LENGTHS:
        for gm_id in M1_GM_ID:
            for units in M1_UNITS:
                try:
                    vgs = typical.nfet.vgs(gm_id, length, typical.vdd - 0.05)
                    replica = typical.nfet.look_up("id", length, vgs, vgs=vgs) * FINGER * units
                except tables.TableError as error:
                    screened.append(Candidate(length, gm_id, units, 0.0, reason=str(error)))
                    continue
                candidates.append(Candidate(length, gm_id, units, replica,
                                            mirror=mirror_ratio(replica, reference_current)))
    _SHARED.update(contexts=contexts, reference=reference, specification=specification)
    screened += _parallel(_screen, candidates, jobs)
    ranked = sorted(screened, key=lambda candidate: (-candidate.margin, candidate.length * candidate.units))
    report(f"size: screened {len(screened)} M1 candidates, best smallest margin {ranked[0].margin * 100:.1f} %")
    return ranked


def _screen(candidate):
    return screen(candidate, _SHARED["contexts"], _SHARED["reference"], _SHARED["specification"],
                  candidate.mirror[1] / candidate.mirror[0])


# PASSIVES AROUND M1

def coupling(context, design, budgets):
    """Cc: the smallest MIM that keeps the tone loss at M1's gate within budget, with the gate's wiring."""
    gate = avc.gate_capacitance(context, design, _idle_vb(context, design), context.vdd - 0.05)
    wiring = budgets["gate_wiring_ff"] * 1e-15
    loss = budgets["gate_loss_percent"] / 100
    wanted = (gate + wiring) * (1 - loss) / loss
    count, side = _squares(context.passives, wanted)
    return count, side, gate, wanted


def _squares(passives_at, farads):
    """The fewest equal MIM squares of at most the largest side that reach a capacitance."""
    count = max(1, math.ceil(farads / passives_at.capacitor(LARGEST_SIDE)))
    side = math.ceil(passives_at.capacitor_side(farads, count) / SIDE_STEP) * SIDE_STEP
    return count, round(side, 6)


def _idle_vb(context, design):
    state = avc.bias(context, design)
    return state.vb


def bias_network(contexts, design, specification):
    """Rb and Cb. Rb keeps the high-pass corner within budget at every corner, and Rb with Cb keeps the
    tone at the replica within budget at tt_room. Of the pairs that do both, the smallest area wins."""
    budgets, conditions = specification.budgets, specification.conditions
    typical = contexts[TYPICAL]
    state = avc.bias(typical, design)
    amplitude, frequency = conditions["ripple_amplitude"], min(conditions["headroom_frequencies"])
    corner_limit = budgets["highpass_khz"] * 1e3
    least_length = 0.0
    for context in contexts.values():
        couple = context.passives.capacitor(design.couple_side, design.couple_count)
        ohms = 1 / (2 * math.pi * corner_limit * couple)
        least_length = max(least_length, context.passives.resistor_length(ohms))

    options = []
    gate_load = avc.gate_capacitance(typical, design, state.vb, typical.vdd - 0.05)
    for length in np.arange(math.ceil(least_length / 10) * 10, 1500.1, 20.0):
        trial = design.but(bias_resistor_length=float(length))
        low, high = 1.0, LARGEST_SIDE
        if _replica_tone(typical, trial.but(bias_cap_side=high), state, amplitude, frequency, gate_load) > \
                budgets["replica_tone_mv"] * 1e-3:
            continue
        for _ in range(16):
            middle = (low + high) / 2
            tone = _replica_tone(typical, trial.but(bias_cap_side=middle), state, amplitude, frequency, gate_load)
            low, high = (middle, high) if tone > budgets["replica_tone_mv"] * 1e-3 else (low, middle)
        side = math.ceil(high / SIDE_STEP) * SIDE_STEP
        area = RESISTOR_AREA * typical.passives.resistor(length) + \
            CAPACITOR_AREA * typical.passives.capacitor(side)
        options.append((area, float(length), round(side, 6)))
    if not options:
        raise SizingError("no Rb and Cb keep the replica's tone within budget")
    options.sort()
    return options, least_length


def _replica_tone(context, design, state, amplitude, frequency, gate_load):
    return avc.tones(context, design, state, amplitude, frequency, 0.0, gate_load)[1]


# FILTER

def filter_sections(contexts, design, specification, wiring):
    """Cd, Rf and Cf with the least area that keep the ripple within budget at tt_room and within most
    of the ripple row at its worst corner, and the settling within budget at tt_room and at the corner
    of the slowest passives."""
    budgets, conditions = specification.budgets, specification.conditions
    frequency = conditions["ripple_frequency"]
    fraction = conditions["settling_fraction"]
    row = specification.rows["ripple"].high * 1e-3 * RIPPLE_ROW_SHARE
    harmonics = {}
    for name, context in contexts.items():
        point = avc.operating(context, design, avc.bias(context, design), conditions["ripple_amplitude"],
                              frequency, wiring)
        harmonics[name] = (np.fft.rfft(point.current) / avc.PHASES * 2)[1:5]

    # The worst corner is found with a filter sized at tt_room alone, then both are held
    limits = {TYPICAL: budgets["ripple_mv"] * 1e-3}
    slowest = max(contexts, key=lambda name: contexts[name].passives.resistor(100.0)
                  * contexts[name].passives.capacitor(20.0))
    settling_corners = [TYPICAL, slowest]
    best, rejected = _filter_search(contexts, design, harmonics, limits, frequency, fraction,
                                    budgets["settling_us"] * 1e-6, settling_corners)
    ripples = {name: avc.ripple_of(contexts[name], best[1], harmonics[name], frequency) for name in contexts}
    worst = max(ripples, key=ripples.get)
    limits[worst] = row
    best, rejected = _filter_search(contexts, design, harmonics, limits, frequency, fraction,
                                    budgets["settling_us"] * 1e-6, settling_corners)
    return best, rejected, worst, slowest


def _filter_search(contexts, design, harmonics, limits, frequency, fraction, settling_limit, settling_corners):
    typical = contexts[TYPICAL]

    def ratio(trial):
        return max(avc.ripple_of(contexts[name], trial, harmonics[name], frequency) / limit
                   for name, limit in limits.items())

    best = None
    rejected = {"ripple": 0, "settling": 0}
    for drain_cap in DRAIN_CAPS:
        count, side = _squares(typical.passives, drain_cap)
        for filter_cap in FILTER_CAPS:
            filter_side = _squares(typical.passives, filter_cap)[1]
            trial = design.but(drain_cap_side=side, drain_cap_count=count, filter_cap_side=filter_side)
            low, high = 10.0, 2000.0
            if ratio(trial.but(filter_length=high)) > 1:
                rejected["ripple"] += 1
                continue
            for _ in range(16):
                middle = (low + high) / 2
                low, high = (middle, high) if ratio(trial.but(filter_length=middle)) > 1 else (low, middle)
            length = round(math.ceil(high / RESISTOR_STEP) * RESISTOR_STEP, 6)
            trial = trial.but(filter_length=length)
            try:
                settling = max(avc.settling(contexts[name], trial, fraction) for name in settling_corners)
            except ModelError:
                settling = math.inf
            if settling > settling_limit:
                rejected["settling"] += 1
                continue
            area = CAPACITOR_AREA * (typical.passives.capacitor(side, count)
                                     + 2 * typical.passives.capacitor(filter_side)) \
                + 2 * RESISTOR_AREA * typical.passives.resistor(length)
            if best is None or area < best[0]:
                best = (area, trial, ratio(trial), settling)
    if best is None:
        raise SizingError("no filter keeps both ripple and settling within budget")
    return best, rejected


# FULL PREDICTION

def predict_all(contexts, design, specification, wiring, jobs=1):
    _SHARED.update(contexts=contexts, design=design, specification=specification, wiring=wiring)
    return dict(zip(contexts, _parallel(_predict, list(contexts), jobs)))


def _predict(name):
    specification = _SHARED["specification"]
    conditions = dict(specification.conditions, tones=specification.tones())
    return avc.predict(_SHARED["contexts"][name], _SHARED["design"], conditions, _SHARED["wiring"])[0]


def row_margins(figures, specification):
    """Smallest relative margin of each binding row over the corners, with the corner that sets it."""
    found = {}
    for row in specification.rows.values():
        figure = row.figure.split(".")[-1]
        worst = None
        for corner, values in figures.items():
            if figure not in values:
                continue
            value = values[figure]
            margin = value / row.low - 1 if math.isfinite(row.low) else 1 - value / row.high
            if worst is None or margin < worst[0]:
                worst = (margin, corner, value)
        if worst is not None:
            found[row.name] = worst
    return found


def recentre(figures, specification, spread=None):
    """The factor on RL that equalises the worst gain and headroom margins, with the drop and the gain
    both taken as proportional to RL. With a spread, the mismatch rows at tt_room count too, each against
    its target margin, with the nominal of tt_room and the spread's sigma, which scales with RL too."""
    gain_row, headroom_row = specification.rows["conversion_gain"], specification.rows["avc_headroom"]
    vdd = {name: specification.corners[name].vdd for name in figures}

    def worst(factor):
        margin = min(min(values["cg_mv_per_db"] * factor / gain_row.low - 1,
                         (vdd[name] - factor * (vdd[name] - values["avc_min_v"])) / headroom_row.low - 1)
                     for name, values in figures.items())
        if spread is not None:
            shifted = _scaled_spread(figures[TYPICAL], spread, factor, vdd[TYPICAL])
            margin = min(margin, min(mismatch_margins(shifted, specification).values()) - MISMATCH_MARGIN)
        return margin

    factors = np.linspace(0.8, 1.25, 451)
    return float(factors[int(np.argmax([worst(factor) for factor in factors]))])


def _scaled_spread(typical, spread, factor, vdd):
    nominal = {"cg_mv_per_db": typical["cg_mv_per_db"] * factor,
               "avc_min_v": vdd - factor * (vdd - typical["avc_min_v"])}
    sigma = {name: value * factor for name, value in spread.sigma.items()}
    return avc.Spread(nominal, sigma, spread.parts)


# MISMATCH

def mismatch_margins(spread, specification):
    """Margin of each mismatch row at tt_room, its worst sample taken as the nominal less MISMATCH_SIGMAS
    sigma."""
    found = {}
    for name, row in specification.sampled.items():
        figure = row.figure.split(".")[-1]
        worst = spread.nominal[figure] - MISMATCH_SIGMAS * spread.sigma[figure]
        found[name] = worst / row.low - 1 if math.isfinite(row.low) else 1 - worst / row.high
    return found


def predict_spread(context, design, specification, coefficients, wiring, jobs=1):
    conditions = dict(specification.conditions, tones=specification.tones())
    sigmas = avc.role_sigmas(design, coefficients, mismatch.device_sigma)
    _SHARED.update(spread_context=context, design=design, conditions=conditions, sigmas=sigmas, wiring=wiring)
    parts = dict(zip(avc.ROLES, _parallel(_role_part, list(avc.ROLES), jobs)))
    return avc.spread(context, design, conditions, sigmas, wiring, parts)


def _role_part(role):
    return avc.role_part(_SHARED["spread_context"], _SHARED["design"], _SHARED["conditions"],
                         _SHARED["sigmas"][role], role, _SHARED["wiring"])


def upsizing_moves(design):
    """The next larger size of each group of matched devices, where one is allowed. The replica grows by
    doubling its fingers with the mirror's output, so that it keeps M1's current density; the output
    stays no wider than the diode."""
    moves = {}
    longer = [length for length in UNIT_LENGTHS if length > design.unit_length]
    if longer:
        moves["reference pair"] = design.but(unit_length=longer[0])
    longer = [length for length in MIRROR_LENGTHS if length > design.mirror_length]
    if longer:
        moves["mirror"] = design.but(mirror_length=longer[0])
    if 2 * design.replica_fingers <= design.m1_fingers and 2 * design.output_fingers <= design.mirror_fingers:
        moves["replica"] = design.but(replica_fingers=2 * design.replica_fingers,
                                      output_fingers=2 * design.output_fingers)
    return moves


def gate_area(design):
    return sum(avc.role_area(design, role) for role in avc.ROLES)


def scaled_spread(spread, design, moved):
    """The spread that a move promises: each part scaled by the inverse root of its device's area."""
    parts = {}
    for role, part in spread.parts.items():
        scale = math.sqrt(avc.role_area(design, role) / avc.role_area(moved, role))
        parts[role] = {name: value * scale for name, value in part.items()}
    sigma = {name: math.sqrt(sum(part[name] ** 2 for part in parts.values())) for name in spread.nominal}
    return avc.Spread(spread.nominal, sigma, parts)


def expected_gain(spread, design, moved, specification):
    """The rise of the smaller mismatch margin that a move promises, per um2 of gate added."""
    before = min(mismatch_margins(spread, specification).values())
    after = min(mismatch_margins(scaled_spread(spread, design, moved), specification).values())
    return (after - before) / max(gate_area(moved) - gate_area(design), 1e-3)


# SIZING

def size(specification, pdk, table_folder, folder, jobs=1, report=print):
    contexts = corner_contexts(specification, pdk, table_folder, folder, jobs)
    typical = contexts[TYPICAL]
    budgets, conditions = specification.budgets, specification.conditions
    current_corner = conditions["current_corner"]

    # START-UP STACK
    stack = _placeholder().but(leak_length=LEAK_LENGTH)
    chain = {name: avc.leak_current(context, stack) for name, context in contexts.items()}
    report(f"size: start-up stack {min(chain.values()) * 1e9:.0f} nA to {max(chain.values()) * 1e9:.0f} nA")

    # REFERENCE TARGET AND M1
    curves = {}

    def curve(unit_length):
        if unit_length not in curves:
            curves[unit_length] = reference_curves(contexts, unit_length, 8.0, 5, jobs)
        return curves[unit_length]

    def search(unit_length):
        reference = curve(unit_length)
        target = _reference_target(reference, contexts, chain[current_corner], budgets, current_corner)
        return reference, search_m1(contexts, reference, specification, target, report, jobs)

    reference, ranked = search(2.0)
    unit_scores = {}
    for unit_length in UNIT_LENGTHS:
        trial = curve(unit_length)
        best = ranked[0]
        candidate = Candidate(best.length, best.gm_id, best.units, best.replica_current, mirror=best.mirror)
        screened = screen(candidate, contexts, trial, specification, best.mirror[1] / best.mirror[0])
        unit_scores[unit_length] = screened.margin
    unit_length = max(unit_scores, key=lambda length: (unit_scores[length], -length))
    if unit_length != 2.0:
        reference, ranked = search(unit_length)
    m1 = ranked[0]
    report(f"size: M1 {REPLICA_SHARE * m1.units} x 1/{m1.length:g} um at gm/ID {m1.gm_id:g}, "
           f"unit length {unit_length:g} um, screened margin {m1.margin * 100:.1f} %")

    # MIRROR
    diode, output = m1.mirror
    reference_current = m1.replica_current * diode / output
    mirror_length, mirror_notes = choose_mirror(contexts, unit_length, diode, output, reference_current, m1)

    design = _placeholder(unit_length, mirror_length, diode).but(
        output_fingers=output, leak_length=LEAK_LENGTH, m1_length=m1.length,
        m1_fingers=REPLICA_SHARE * m1.units, replica_fingers=m1.units,
        load_length=_round(typical.passives.resistor_length(m1.load), RESISTOR_STEP))
    report(f"size: mirror {diode}:{output} at L {mirror_length:g} um")
    design, figures, notes = complete(contexts, design, reference_current, chain, specification, jobs, report)

    # MISMATCH
    coefficients = mismatch.read(table_folder, pdk)
    design, figures, notes, spread, steps = size_for_mismatch(contexts, design, figures, notes, reference_current,
                                                              chain, specification, coefficients, jobs, report)
    corner_spreads = worst_corner_spreads(contexts, design, figures, specification, coefficients, jobs)
    for line in final_lines(design):
        report(line)

    notes.update(chain=chain, ranked=ranked, unit_scores=unit_scores, m1=m1, reference_current=reference_current,
                 mirror_notes=mirror_notes, spread=spread, steps=steps, corner_spreads=corner_spreads)
    return design, figures, notes, contexts


def final_lines(design):
    d = design
    return [
        "size: final design, after the mismatch stage",
        f"size:   M1 {d.m1_fingers} x 1/{d.m1_length:g} um, replica {d.replica_fingers} x 1/{d.m1_length:g} um, "
        f"RL {d.load_length:g} um",
        f"size:   reference 1/{d.unit_length:g} um and {d.reference_ratio} x 1/{d.unit_length:g} um, "
        f"Rref {d.reference_length:g} um, mirror {d.mirror_fingers}:{d.output_fingers} at L {d.mirror_length:g} um",
        f"size:   start-up sense {d.sense_fingers} x 1/{d.sense_length:g} um, Cc {d.couple_count} x "
        f"{d.couple_side:g} um, Rb {d.bias_resistor_length:g} um, Cb {d.bias_cap_side:g} um",
        f"size:   filter Cd {d.drain_cap_count} x {d.drain_cap_side:g} um, Rf {d.filter_length:g} um, "
        f"Cf {d.filter_cap_side:g} um",
    ]


def complete(contexts, design, reference_current, chain, specification, jobs, report, spread=None):
    """Everything after M1, the unit and the mirror are set: Rref, the start-up sense, Cc, the bias
    network, the filter and RL re-centred on the full prediction."""
    typical = contexts[TYPICAL]
    budgets = specification.budgets
    ohms = avc.reference_resistance(typical, design, reference_current)[0]
    design = design.but(reference_length=_round(typical.passives.resistor_length(ohms), RESISTOR_STEP))

    # START-UP SENSE
    gates = {name: avc.bias(context, design).nodes["ng"] for name, context in contexts.items()}
    sense_options = {}
    for length in SENSE_LENGTHS:
        sinks = {name: float(context.nfet.curve("id", length, [gates[name]], SENSE_DRAIN)[0]) * avc.FINGER
                 for name, context in contexts.items()}
        fingers = max(math.ceil(budgets["startup_sense_ratio"] * chain[name] / sinks[name]) for name in contexts)
        sense_options[length] = (fingers, sinks)
    sense_length = min(SENSE_LENGTHS, key=lambda length: (sense_options[length][0], -length))
    design = design.but(sense_fingers=sense_options[sense_length][0], sense_length=sense_length)
    report(f"size: Rref {design.reference_length:g} um, start-up sense {design.sense_fingers} x 1/{sense_length:g} um")

    # COUPLING AND BIAS NETWORK
    count, side, gate, wanted = coupling(typical, design, budgets)
    design = design.but(couple_side=side, couple_count=count)
    options, least_length = bias_network(contexts, design, specification)
    _, bias_length, bias_side = options[0]
    design = design.but(bias_resistor_length=bias_length, bias_cap_side=bias_side)
    report(f"size: Cc {count} x {side:g} um, Rb {bias_length:g} um, Cb {bias_side:g} um")

    # FILTER
    wiring = budgets["gate_wiring_ff"] * 1e-15
    (_, design, filter_ratio, filter_settling), filter_rejected, ripple_corner, settling_corner = \
        filter_sections(contexts, design, specification, wiring)
    report(f"size: filter Cd {design.drain_cap_count} x {design.drain_cap_side:g} um, Rf {design.filter_length:g} um, "
           f"Cf {design.filter_cap_side:g} um")

    # RL RE-CENTRED ON THE FULL PREDICTION
    figures = predict_all(contexts, design, specification, wiring, jobs)
    factor = recentre(figures, specification, spread)
    first_load = design.load_length
    design = design.but(load_length=_round(typical.passives.resistor_length(
        typical.passives.resistor(design.load_length) * factor), RESISTOR_STEP))
    figures = predict_all(contexts, design, specification, wiring, jobs)
    report(f"size: RL {first_load:g} um re-centred to {design.load_length:g} um on the full prediction")

    notes = dict(sense_options=sense_options, gate=gate, wanted=wanted, options=options, least_length=least_length,
                 filter=(filter_ratio, filter_settling, filter_rejected, ripple_corner, settling_corner),
                 first_load=first_load)
    return design, figures, notes


def size_for_mismatch(contexts, design, figures, notes, reference_current, chain, specification, coefficients,
                      jobs, report):
    """Enlarge the matched devices until both mismatch rows reach their target margin at tt_room. Each
    step takes the move that promises the most margin per um2 of gate, completes the design again with
    RL re-centred on the corners and the mismatch rows together, and keeps it only if every corner row
    is still met and the supply budgets hold."""
    wiring = specification.budgets["gate_wiring_ff"] * 1e-15
    typical = contexts[TYPICAL]
    spread = predict_spread(typical, design, specification, coefficients, wiring, jobs)
    steps = [("nominal sizing", design, spread, figures)]
    report(_spread_line("size: mismatch stage, on the nominal design", spread, specification))

    # RL alone first, since it costs no area
    if min(mismatch_margins(spread, specification).values()) < MISMATCH_MARGIN:
        trial, trial_figures, trial_notes = complete(contexts, design, reference_current, chain, specification,
                                                     jobs, lambda line: None, spread)
        if not _corner_problem(trial_figures, specification):
            design, figures, notes = trial, trial_figures, trial_notes
            spread = predict_spread(typical, design, specification, coefficients, wiring, jobs)
            steps.append(("load", design, spread, figures))
            report(_spread_line("size: mismatch after 'load'", spread, specification))

    refused = set()
    for _ in range(MISMATCH_STEPS):
        if min(mismatch_margins(spread, specification).values()) >= MISMATCH_MARGIN:
            break
        moves = {group: moved for group, moved in upsizing_moves(design).items() if group not in refused}
        if not moves:
            break
        group = max(moves, key=lambda name: expected_gain(spread, design, moves[name], specification))
        try:
            trial, trial_figures, trial_notes = complete(contexts, moves[group], reference_current, chain,
                                                         specification, jobs, lambda line: None,
                                                         scaled_spread(spread, design, moves[group]))
        except (SizingError, ModelError) as error:
            report(f"size: mismatch move '{group}' refused: {error}")
            refused.add(group)
            continue
        problem = _corner_problem(trial_figures, specification)
        if problem:
            report(f"size: mismatch move '{group}' refused: {problem}")
            refused.add(group)
            continue
        design, figures, notes = trial, trial_figures, trial_notes
        spread = predict_spread(typical, design, specification, coefficients, wiring, jobs)
        steps.append((group, design, spread, figures))
        report(_spread_line(f"size: mismatch after '{group}'", spread, specification))
    if min(mismatch_margins(spread, specification).values()) < MISMATCH_MARGIN:
        report(f"size: the mismatch rows stay below their {MISMATCH_MARGIN * 100:.0f} % target margin")
    return design, figures, notes, spread, steps


def _corner_problem(figures, specification):
    margins = row_margins(figures, specification)
    for name, (margin, corner, value) in margins.items():
        if margin < 0:
            return f"{name} {value:.4g} at {corner}"
    budgets, current_corner = specification.budgets, specification.conditions["current_corner"]
    at = figures[current_corner]
    for figure, budget in (("i_avc_ua", "avc_ua"), ("i_replica_ua", "replica_ua")):
        if at[figure] > budgets[budget]:
            return f"{figure} {at[figure]:.3f} uA at {current_corner} exceeds its budget of {budgets[budget]:g} uA"
    if at["i_reference_ua"] + at["i_startup_ua"] > budgets["reference_ua"]:
        return f"the reference and start-up exceed {budgets['reference_ua']:g} uA at {current_corner}"
    return ""


def _spread_line(prefix, spread, specification):
    margins = mismatch_margins(spread, specification)
    return (f"{prefix}: sigma {spread.sigma['cg_mv_per_db']:.2f} mV/dB and {spread.sigma['avc_min_v'] * 1e3:.1f} mV "
            f"at tt_room, margins " + ", ".join(f"{name} {value * 100:+.1f} %" for name, value in margins.items()))


def worst_corner_spreads(contexts, design, figures, specification, coefficients, jobs):
    """Each binding row of the mismatch rows at its worst corner, less WORST_CORNER_SIGMAS sigma there."""
    wiring = specification.budgets["gate_wiring_ff"] * 1e-15
    margins = row_margins(figures, specification)
    found, spreads = {}, {}
    for name, row in specification.sampled.items():
        plain = name.removesuffix("_mismatch")
        _, corner, value = margins[plain]

        # Both rows may be worst at one corner, whose spread is then predicted once
        if corner not in spreads:
            spreads[corner] = predict_spread(contexts[corner], design, specification, coefficients, wiring, jobs)
        spread = spreads[corner]
        figure = row.figure.split(".")[-1]
        found[plain] = (corner, value, spread.sigma[figure], value - WORST_CORNER_SIGMAS * spread.sigma[figure])
    return found


def _reference_target(reference, contexts, chain_current, budgets, corner_name):
    """The reference current at tt_room for which the reference and start-up take half their budget at
    the current corner."""
    wanted = (0.5 * budgets["reference_ua"] * 1e-6 - chain_current) / 2
    if wanted <= 0:
        raise SizingError("the start-up stack alone takes half the reference budget or more")
    ohms = _reference_resistance(reference, corner_name, wanted)
    scale = contexts[TYPICAL].passives.resistor(1.0) / contexts[corner_name].passives.resistor(1.0)
    return reference.current(TYPICAL, ohms * scale)


def choose_mirror(contexts, unit_length, diode, output, reference_current, m1):
    """The shortest mirror length whose output differs from its diode by at most MIRROR_ERROR at every
    corner, through the different drain voltages, and whose gm/ID at tt_room is at most MIRROR_GM_ID."""
    notes = {}
    for length in MIRROR_LENGTHS:
        design = _placeholder(unit_length, length, diode).but(output_fingers=output, m1_length=m1.length,
                                                               m1_fingers=REPLICA_SHARE * m1.units,
                                                               replica_fingers=m1.units)
        typical = contexts[TYPICAL]
        ohms = avc.reference_resistance(typical, design, reference_current)[0]
        design = design.but(reference_length=typical.passives.resistor_length(ohms))
        worst = 0.0
        try:
            for context in contexts.values():
                state = avc.bias(context, design)
                ideal = state.reference * output / diode
                worst = max(worst, abs(state.replica / ideal - 1))
        except ModelError:
            notes[length] = (math.inf, math.inf)
            continue
        vsg = typical.vdd - avc.bias(typical, design).nodes["pg"]
        gm_id = float(typical.pfet.curve("gm", length, [vsg], vsg)[0] / typical.pfet.curve("id", length, [vsg], vsg)[0])
        notes[length] = (worst, gm_id)
    for length in MIRROR_LENGTHS:
        worst, gm_id = notes[length]
        if worst <= MIRROR_ERROR and gm_id <= MIRROR_GM_ID:
            return length, notes
    raise SizingError("no mirror length keeps the replica current within its error and gm/ID")


# DECISION RECORDS

def decision_records(design, figures, notes, contexts, specification):
    typical = contexts[TYPICAL]
    passives_tt = typical.passives
    budgets, conditions = specification.budgets, specification.conditions
    margins = row_margins(figures, specification)
    m1 = notes["m1"]
    spread = notes["spread"]
    nominal = notes["steps"][0][1]
    current_corner = conditions["current_corner"]
    state = avc.bias(typical, design)
    idle_gm_id = float(typical.nfet.curve("gm", design.m1_length, [state.vb], typical.vdd - 0.05)[0]
                       / typical.nfet.curve("id", design.m1_length, [state.vb], typical.vdd - 0.05)[0])
    records = []

    def margin_text(row):
        margin, corner, value = margins[row]
        return f"{row} {value:.4g} at {corner} ({margin * 100:+.1f} %)"

    # M1 AND ITS REPLICA
    ranked = [candidate for candidate in notes["ranked"] if math.isfinite(candidate.margin)]
    near = [candidate for candidate in ranked[1:] if candidate.length == m1.length and candidate.units == m1.units][:2]
    other_lengths = [candidate for candidate in ranked[1:] if candidate.length != m1.length][:2]
    failed = [candidate for candidate in notes["ranked"] if not math.isfinite(candidate.margin)]
    rejected = [f"gm/ID {candidate.gm_id:g} /V at L {candidate.length:g} um: screened margin "
                f"{candidate.margin * 100:.1f} %, {_below(candidate.margin, m1.margin, 'less gate area')}"
                for candidate in near + other_lengths]
    reasons = {}
    for candidate in failed:
        reasons.setdefault(candidate.reason.split(":")[0] if "outside" in candidate.reason else candidate.reason,
                           0)
        reasons[candidate.reason.split(":")[0] if "outside" in candidate.reason else candidate.reason] += 1
    rejected += [f"{count} candidates: {reason}" for reason, count in sorted(reasons.items(), key=lambda item: -item[1])]
    rejected.append(f"{REPLICA_SHARE * (3 - m1.units)} fingers of M1: "
                    f"{_outcome(notes['ranked'], m1.length, m1.gm_id, 3 - m1.units, m1.margin)}")
    records.append(Record(
        "xm1, xreplica",
        f"{design.m1_fingers} x 1/{design.m1_length:g} um and {design.replica_fingers} x 1/{design.m1_length:g} um",
        f"gm/ID {m1.gm_id:g} /V at idle (tt_room, table), L {design.m1_length:g} um, W {design.m1_fingers:g} um",
        "gm/ID, L and W together give the largest smallest margin of conversion_gain and avc_headroom over the "
        f"{len(contexts)} corners, screened from the tables ({len(notes['ranked'])} candidates), within the budgets "
        f"of the output at 20 mV ({budgets['top_gap_v']:g} V below vdd), at 200 mV ({budgets['typical_output_200m_v']:g} V) "
        f"and the AVC current at {current_corner} ({budgets['avc_ua']:g} uA). The replica carries M1's current "
        f"density, with {design.m1_fingers // design.replica_fingers} times fewer fingers."
        + _mismatch_text(notes["steps"], "replica", f"{nominal.replica_fingers} finger"
                         + ("s" if nominal.replica_fingers > 1 else "") + " with the mirror's output"),
        rejected,
        {"idle gm/ID (table, with Vb)": f"{idle_gm_id:.1f} /V", "Vb at tt_room": f"{state.vb:.3f} V",
         "worst gain": margin_text("conversion_gain"), "worst headroom": margin_text("avc_headroom"),
         "mismatch, M1 and replica": _part_text(spread, ("m1", "replica"))}))

    # LOAD
    load = passives_tt.resistor(design.load_length)
    records.append(Record(
        "xload", f"res_xhigh_po 0.35 x {design.load_length:g} um",
        f"RL {load / 1e3:.0f} kohm at tt_room",
        "RL equalises the worst gain and the worst headroom margin: first from the screen, then re-centred "
        f"on the full prediction at every corner ({notes['first_load']:g} um before)",
        [f"a longer RL raises the gain and lowers the headroom, which is then the worse margin"],
        {"AVC current at 200 mV, " + current_corner: f"{figures[current_corner]['i_avc_ua']:.3f} uA "
         f"(budget {budgets['avc_ua']:g} uA)"}))

    # COUPLING
    couple = passives_tt.capacitor(design.couple_side, design.couple_count)
    records.append(Record(
        "xcouple", f"{design.couple_count} x cap_mim_m3_1 {design.couple_side:g} x {design.couple_side:g} um",
        f"Cc {couple * 1e12:.2f} pF",
        f"the tone loss at M1's gate is at most {budgets['gate_loss_percent']:g} % with M1's gate "
        f"({notes['gate'] * 1e15:.0f} fF, table, with overlaps) and {budgets['gate_wiring_ff']:g} fF of wiring",
        [f"a single square would exceed {LARGEST_SIDE:g} um"] if design.couple_count > 1 else [],
        {}))

    # BIAS NETWORK
    options = notes["options"]
    resistance = passives_tt.resistor(design.bias_resistor_length)
    held = passives_tt.capacitor(design.bias_cap_side)
    corner_khz = max(1 / (2 * math.pi * context.passives.resistor(design.bias_resistor_length)
                          * context.passives.capacitor(design.couple_side, design.couple_count)) / 1e3
                     for context in contexts.values())
    records.append(Record(
        "xrbias, xcbias",
        f"res_xhigh_po 0.35 x {design.bias_resistor_length:g} um, cap_mim_m3_1 {design.bias_cap_side:g} um square",
        f"Rb {resistance / 1e6:.2f} Mohm, Cb {held * 1e12:.2f} pF",
        f"Rb of at least {notes['least_length']:.0f} um keeps the high-pass corner within {budgets['highpass_khz']:g} kHz "
        f"at every corner, and Cb keeps the tone at the replica within {budgets['replica_tone_mv']:g} mV "
        f"(200 mV at 1 MHz, tt_room). Of the pairs that do both, the least area wins.",
        [f"Rb {length:g} um with Cb {side:g} um: {area:.1f} um2, "
         + (f"more than the chosen {options[0][0]:.1f} um2" if area > options[0][0]
            else "as much as the chosen pair, which has the shorter Rb")
         for area, length, side in options[1:3]],
        {"high-pass corner, highest": f"{corner_khz:.0f} kHz"}))

    # FILTER
    ratio, settling, filter_rejected, ripple_corner, settling_corner = notes["filter"]
    drain = passives_tt.capacitor(design.drain_cap_side, design.drain_cap_count)
    series = passives_tt.resistor(design.filter_length)
    filter_cap = passives_tt.capacitor(design.filter_cap_side)
    records.append(Record(
        "xcdrain, xrfilter, xcfilter, xrout, xcout",
        f"Cd {design.drain_cap_count} x {design.drain_cap_side:g} um, two sections of "
        f"res_xhigh_po 0.35 x {design.filter_length:g} um and cap_mim_m3_1 {design.filter_cap_side:g} um",
        f"Cd {drain * 1e12:.2f} pF, Rf {series / 1e6:.2f} Mohm, Cf {filter_cap * 1e12:.2f} pF",
        f"the least area whose ripple is within {budgets['ripple_mv']:g} mV at tt_room and within "
        f"{RIPPLE_ROW_SHARE * 100:.0f} % of the ripple row at {ripple_corner}, the worst corner, and whose settling to "
        f"{conditions['settling_fraction'] * 100:g} % is within {budgets['settling_us']:g} us at tt_room "
        f"and at {settling_corner}, the corner of the slowest passives",
        [line for count, line in (
            (filter_rejected["ripple"], f"{filter_rejected['ripple']} pairs of Cd and Cf could not reach the ripple "
                                        f"with Rf up to 2000 um"),
            (filter_rejected["settling"], f"{filter_rejected['settling']} pairs settled too slowly at the Rf that "
                                          f"met the ripple")) if count],
        {"time constants, tt_room": ", ".join(f"{value * 1e6:.2f}" for value in avc.time_constants(typical, design))
         + " us",
         "ripple, " + ripple_corner: f"{figures[ripple_corner]['ripple_mv']:.2f} mV",
         "settling, " + settling_corner: f"{figures[settling_corner]['settling_us']:.1f} us"}))

    # REFERENCE
    unit_scores = notes["unit_scores"]
    unit_gm_id = float(typical.nfet.curve("gm", design.unit_length, [state.nodes["ng"]], state.nodes["ng"])[0]
                       / typical.nfet.curve("id", design.unit_length, [state.nodes["ng"]], state.nodes["ng"])[0])
    records.append(Record(
        "xdiode, xwide, xreference",
        f"1/{design.unit_length:g} um and {design.reference_ratio} x 1/{design.unit_length:g} um, "
        f"res_xhigh_po 0.35 x {design.reference_length:g} um",
        f"Iref {state.reference * 1e9:.1f} nA at tt_room, unit gm/ID {unit_gm_id:.1f} /V, "
        f"Rref {passives_tt.resistor(design.reference_length) / 1e3:.0f} kohm",
        f"the unit length gives the best screened margin with the chosen M1; Iref puts the reference and "
        f"start-up at half their {current_corner} budget ({budgets['reference_ua']:g} uA); Rref solved from the "
        f"tables with the wide side's body effect."
        + _mismatch_text(notes["steps"], "reference pair", f"a unit length of {nominal.unit_length:g} um"),
        [f"unit length {length:g} um: screened margin {score * 100:.1f} %, "
         f"{_below(score, unit_scores[design.unit_length], 'the shorter unit')}"
         for length, score in sorted(unit_scores.items()) if length != design.unit_length]
        + [f"K = {REFERENCE_RATIO} is kept from the first cut: a smaller K raises the share of the pair's "
           f"threshold mismatch in Iref"],
        {"reference and start-up, " + current_corner:
         f"{figures[current_corner]['i_reference_ua'] + figures[current_corner]['i_startup_ua']:.3f} uA",
         "mismatch, unit and wide device": _part_text(spread, ("unit", "wide"))}))

    # MIRROR
    mirror_notes = notes["mirror_notes"]
    records.append(Record(
        "xmirror, xreturn, xoutput",
        f"{design.mirror_fingers} x 1/{design.mirror_length:g} um (diode and return), "
        f"{design.output_fingers} x 1/{design.mirror_length:g} um (output)",
        f"ratio {design.output_fingers}:{design.mirror_fingers}, L {design.mirror_length:g} um, "
        f"gm/ID {mirror_notes[design.mirror_length][1]:.1f} /V",
        f"the ratio comes closest to the replica current over the reference target with at most "
        f"{MIRROR_MOST_FINGERS} fingers on the diode, since each finger is a device that the benches evaluate "
        f"on the extracted netlist; L is the shortest whose output differs from its diode by at most "
        f"{MIRROR_ERROR * 100:g} % at every corner with gm/ID at most {MIRROR_GM_ID:g} /V."
        + _mismatch_text(notes["steps"], "mirror", f"L {nominal.mirror_length:g} um")
        + (f" The output grew from {nominal.output_fingers} to {design.output_fingers} fingers with the replica."
           if design.output_fingers != nominal.output_fingers else ""),
        [_mirror_rejection(length, error, gm_id, design.mirror_length)
         for length, (error, gm_id) in sorted(mirror_notes.items()) if length != design.mirror_length],
        {"replica current, " + current_corner: f"{figures[current_corner]['i_replica_ua']:.4f} uA "
         f"(budget {budgets['replica_ua']:g} uA)",
         "mismatch, diode, return and output": _part_text(spread, ("mirror", "return", "output"))}))

    # START-UP
    chain = notes["chain"]
    sense_options = notes["sense_options"]
    sinks = sense_options[design.sense_length][1]
    ratio_worst = min(design.sense_fingers * sinks[name] / chain[name] for name in chain)
    records.append(Record(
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
         for length, (fingers, _) in sorted(sense_options.items()) if length != design.sense_length]
        + [f"{design.sense_fingers - 1} sense fingers: below {budgets['startup_sense_ratio']:g} times the pull-up "
           f"at one corner at least"],
        {"worst sense ratio": f"{ratio_worst:.2f}"}))
    return records


def _mirror_rejection(length, error, gm_id, chosen):
    if not math.isfinite(error):
        return f"L {length:g} um: the bias does not solve at every corner"
    found = f"L {length:g} um: output error {error * 100:.1f} %, gm/ID {gm_id:.1f} /V"
    reasons = [f"its error is above {MIRROR_ERROR * 100:g} %"] if error > MIRROR_ERROR else []
    reasons += [f"its gm/ID is above {MIRROR_GM_ID:g} /V"] if gm_id > MIRROR_GM_ID else []
    if not reasons:
        reasons = [f"longer than L {chosen:g} um, which meets both"]
    return f"{found}, {' and '.join(reasons)}"


def _part_text(spread, roles):
    """The part of each mismatch row's sigma that some matched devices carry, together."""
    cg = math.sqrt(sum(spread.parts[role]["cg_mv_per_db"] ** 2 for role in roles))
    floor = math.sqrt(sum(spread.parts[role]["avc_min_v"] ** 2 for role in roles))
    return (f"{floor * 1e3:.1f} mV of {spread.sigma['avc_min_v'] * 1e3:.1f} mV on the output at 200 mV and "
            f"{cg:.2f} of {spread.sigma['cg_mv_per_db']:.2f} mV/dB on the gain (tt_room)")


def _mismatch_text(steps, group, before):
    """What the mismatch stage did to a group of matched devices."""
    taken = [name for name, *_ in steps[1:]]
    if group in taken:
        return f" Mismatch then enlarged it from {before}, the move that promised the most margin per um2 of gate."
    return ""


def _outcome(ranked, length, gm_id, units, chosen):
    for candidate in ranked:
        if candidate.length == length and candidate.gm_id == gm_id and candidate.units == units:
            if math.isfinite(candidate.margin):
                return (f"screened margin {candidate.margin * 100:.1f} %, "
                        f"{_below(candidate.margin, chosen, 'less gate area')}")
            return candidate.reason
    return "not screened"


def _below(margin, chosen, tie):
    if margin < chosen:
        return f"below the chosen {chosen * 100:.1f} %"
    return f"as good as the chosen, which has {tie}"


def records_text(records):
    width = max(len(record.devices) for record in records)
    lines = [f"{'devices':{width}}  size", f"{'-' * width}  {'-' * 4}"]
    lines += [f"{record.devices:{width}}  {record.size}" for record in records]
    lines.append("")
    for record in records:
        lines += [f"{record.devices}: {record.size}", f"  chosen   {record.choice}", f"  set by   {record.set_by}"]
        lines += [f"  rejected {line}" for line in record.rejected]
        lines += [f"  predicts {key}: {value}" for key, value in record.predicted.items()]
        lines.append("")
    return "\n".join(lines)


# MISMATCH SUMMARY

def mismatch_table(notes, specification):
    """Rows of the mismatch stage's steps and of each row's worst corner less three sigma."""
    steps = []
    for name, design, spread, _ in notes["steps"]:
        margins = mismatch_margins(spread, specification)
        steps.append([name, f"{gate_area(design):.1f}", f"{spread.sigma['cg_mv_per_db']:.2f}",
                      f"{spread.sigma['avc_min_v'] * 1e3:.1f}"]
                     + [f"{margins[row] * 100:+.1f} %" for row in specification.sampled])
    corners = []
    for row, (corner, value, sigma, less) in notes["corner_spreads"].items():
        unit = "mV/dB" if row == "conversion_gain" else "V"
        form = "{:.2f}" if row == "conversion_gain" else "{:.3f}"
        limit = specification.rows[row].low
        corners.append([row, corner, form.format(value), form.format(sigma), form.format(less),
                        f"{form.format(limit)} {unit}"])
    step_titles = ["Step", "Gate um2", "sigma cg mV/dB", "sigma avc_min mV"] + \
        [f"{row} margin" for row in specification.sampled]
    corner_titles = ["Row", "Worst corner", "Figure", "Sigma there", "Less 3 sigma", "Limit"]
    return (step_titles, steps), (corner_titles, corners)


def _plain_table(titles, rows):
    widths = [max(len(str(cell)) for cell in column) for column in zip(titles, *rows)]
    lines = ["  ".join(str(cell).ljust(width) for cell, width in zip(titles, widths)).rstrip()]
    lines += ["  ".join(str(cell).ljust(width) for cell, width in zip(row, widths)).rstrip() for row in rows]
    return lines


def _rst_table(titles, rows):
    widths = [max(len(str(cell)) for cell in column) for column in zip(titles, *rows)]
    rule = "  ".join("=" * width for width in widths)
    lines = [rule, "  ".join(str(cell).ljust(width) for cell, width in zip(titles, widths)).rstrip(), rule]
    lines += ["  ".join(str(cell).ljust(width) for cell, width in zip(row, widths)).rstrip() for row in rows]
    return lines + [rule]


def mismatch_text(notes, specification):
    (step_titles, steps), (corner_titles, corners) = mismatch_table(notes, specification)
    return "\n".join(_plain_table(step_titles, steps) + [""] + _plain_table(corner_titles, corners))


def mismatch_rst(notes, specification):
    (step_titles, steps), (corner_titles, corners) = mismatch_table(notes, specification)
    return ["Mismatch", "--------", "",
            "Sigma is predicted at tt_room from the kit's threshold coefficients, each finger drawn apart as",
            "in the extracted netlist. A row's margin takes its worst sample as the nominal less "
            f"{MISMATCH_SIGMAS:g} sigma,",
            f"and the matched devices are enlarged until both margins reach {MISMATCH_MARGIN * 100:.0f} percent.",
            ""] + _rst_table(step_titles, steps) + [
            "", "Each binding row at its worst corner, less three sigma predicted there:", ""] + \
        _rst_table(corner_titles, corners) + [""]


# AVC OUTPUT AGAINST AMPLITUDE

SWEEP_AMPLITUDES = (0.0, 0.01, 0.02, 0.05, 0.1, 0.15, 0.2)


def amplitude_sweep(contexts, design, specification, wiring):
    """Predicted AVC output at the gain's frequency over the amplitudes, at the check corners."""
    frequency = specification.conditions["gain_frequency"]
    sweep = {}
    for name in specification.conditions["check_corners"]:
        context = contexts[name]
        state = avc.bias(context, design)
        sweep[name] = [avc.operating(context, design, state, amplitude, frequency, wiring).output
                       for amplitude in SWEEP_AMPLITUDES]
    return sweep


def sweep_text(sweep):
    lines = [f"{'amplitude':9}" + "".join(f"{name:>10}" for name in sweep)]
    for index, amplitude in enumerate(SWEEP_AMPLITUDES):
        lines.append(f"{amplitude * 1e3:6.0f} mV" + "".join(f"{values[index]:10.3f}" for values in sweep.values()))
    return "\n".join(lines)


FIGURE_COLUMNS = (("cg_mv_per_db", "cg (mV/dB)", "{:.2f}"), ("avc_min_v", "avc_min (V)", "{:.3f}"),
                  ("out_20m_v", "out 20 mV (V)", "{:.3f}"), ("flatness_mv", "flatness (mV)", "{:.2f}"),
                  ("ripple_mv", "ripple (mV)", "{:.2f}"), ("settling_us", "settling (us)", "{:.1f}"),
                  ("i_avc_ua", "AVC (uA)", "{:.3f}"))


def figures_text(figures):
    header = f"{'corner':9}" + "".join(f"{title:>15}" for _, title, _ in FIGURE_COLUMNS)
    lines = [header]
    for name, values in figures.items():
        lines.append(f"{name:9}" + "".join(f"{form.format(values[key]):>15}" for key, _, form in FIGURE_COLUMNS))
    return "\n".join(lines)


def records_rst(records, figures, sweep, source, mismatch_lines=()):
    lines = [
        "Detector sizing",
        "===============",
        "",
        f"Written by ``quill-sizer size detector`` from {source} and the tables. Do not edit: size again.",
        "Each record gives the devices, their sizes, the choice, what set it, the alternatives that",
        "were rejected and the predicted figures. The predictions include the budget's wiring",
        "capacitance at M1's gate.",
        "",
    ]
    for record in records:
        title = f"{record.devices}"
        lines += [title, "-" * len(title), "", f"{record.size}.", "", f"* Chosen: {record.choice}.",
                  f"* Set by: {record.set_by.rstrip('.')}."]
        lines += [f"* Rejected: {line.rstrip('.')}." for line in record.rejected]
        lines += [f"* Predicted {key}: {value}." for key, value in record.predicted.items()]
        lines.append("")
    lines += ["Predicted figures", "-----------------", ""]
    widths = [9] + [max(len(title), 8) for _, title, _ in FIGURE_COLUMNS]
    rule = "  ".join("=" * width for width in widths)
    lines += [rule, "  ".join(title.ljust(width) for title, width in
                             zip(["Corner"] + [title for _, title, _ in FIGURE_COLUMNS], widths)).rstrip(), rule]
    for name, values in figures.items():
        cells = [name] + [form.format(values[key]) for key, _, form in FIGURE_COLUMNS]
        lines.append("  ".join(cell.ljust(width) for cell, width in zip(cells, widths)).rstrip())
    lines += [rule, ""]

    lines += list(mismatch_lines)
    lines += ["Output against amplitude", "------------------------", "",
              "The predicted AVC output (V) at the gain's frequency, with the wiring budget at M1's gate.", ""]
    widths = [9] + [max(len(name), 7) for name in sweep]
    rule = "  ".join("=" * width for width in widths)
    lines += [rule, "  ".join(title.ljust(width) for title, width in
                             zip(["Amplitude"] + list(sweep), widths)).rstrip(), rule]
    for index, amplitude in enumerate(SWEEP_AMPLITUDES):
        cells = [f"{amplitude * 1e3:.0f} mV"] + [f"{values[index]:.3f}" for values in sweep.values()]
        lines.append("  ".join(cell.ljust(width) for cell, width in zip(cells, widths)).rstrip())
    lines += [rule, ""]
    return "\n".join(lines)
