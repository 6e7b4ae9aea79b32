import math
from dataclasses import dataclass

import numpy as np
from scipy.optimize import brentq

from quill_sizer import sized_netlist, symbolic, tables
from quill_sizer.devices import FINGER, PHASES, ModelError, Sizes, cos_phases, diode_vgs, gm_id
from quill_sizer.sized_netlist import capacitor, fet, resistor
from quill_sizer.sizing import (CAPACITOR_AREA, LARGEST_SIDE, RESISTOR_AREA, RESISTOR_STEP, SHARED, SIDE_STEP,
                                TYPICAL, Record, SizingError, below, parallel, squares)
from quill_sizer.specification import tag
from quill_sizer.tables import TableError

NFET = "nfet_01v8_lvt"


@dataclass(frozen=True)
class AvcSizes(Sizes):
    m1_length: float
    m1_fingers: int
    replica_fingers: int
    bias_cap_side: float
    bias_resistor_length: float
    couple_side: float
    couple_count: int
    load_length: float
    drain_cap_side: float
    drain_cap_count: int
    filter_length: float
    filter_cap_side: float


# MATCHED DEVICES

ROLES = {"replica": "nfet", "m1": "nfet"}


def role_size(design, role):
    """Fingers and length of a matched device."""
    return {
        "replica": (design.replica_fingers, design.m1_length),
        "m1": (design.m1_fingers, design.m1_length),
    }[role]


# BIAS AND COUPLING

def replica_vgs(corner, design, current):
    """Vb: the replica's VGS at the current that the bias feeds it."""
    return diode_vgs(corner.device("replica"), current, FINGER * design.replica_fingers, design.m1_length)


def gate_capacitance(corner, design, vb, drain, amplitude=0.0):
    """M1's gate capacitance with overlaps, averaged over the tone at its gate."""
    gate = vb + amplitude * cos_phases()
    m1 = corner.device("m1")
    parts = [m1.curve(quantity, design.m1_length, gate, drain) for quantity in ("cgg", "cgso", "cgdo", "cgbo")]
    return FINGER * design.m1_fingers * float(np.mean(sum(parts)))


@dataclass(frozen=True)
class Loads:
    """What other circuits hang on the AVC's nodes: on the replica's node a capacitance behind a series
    resistance (bias, bias_resistance), and on its output a capacitance (output), in farads and ohms."""
    bias: float = 0.0
    bias_resistance: float = 0.0
    output: float = 0.0

    def bias_admittance(self, omega):
        if self.bias == 0.0:
            return 0.0
        return 1 / (self.bias_resistance + 1 / (1j * omega * self.bias))


NO_LOADS = Loads()


def tones(corner, design, state, amplitude, frequency, gate_wiring, gate_load, loads=NO_LOADS):
    """Tone amplitudes at M1's gate and at the replica, through Cc, Rb and Cb."""
    omega = 2 * math.pi * frequency
    passives = corner.passives
    couple = passives.capacitor(design.couple_side, design.couple_count)
    held = passives.capacitor(design.bias_cap_side)
    resistance = passives.resistor(design.bias_resistor_length)
    replica_width = FINGER * design.replica_fingers
    replica_device = corner.device("replica")
    conductance = replica_width * float(
        replica_device.curve("gm", design.m1_length, [state.vb], state.vb)[0]
        + replica_device.curve("gds", design.m1_length, [state.vb], state.vb)[0])
    replica_gate = replica_width * float(sum(
        replica_device.curve(quantity, design.m1_length, [state.vb], state.vb)[0]
        for quantity in ("cgg", "cgso", "cgdo", "cgbo")))

    gate_node = 1j * omega * (couple + gate_load + gate_wiring) + 1 / resistance
    replica_node = 1 / resistance + conductance + 1j * omega * (held + replica_gate) + loads.bias_admittance(omega)
    matrix = np.array([[gate_node, -1 / resistance], [-1 / resistance, replica_node]])
    gate, replica = np.linalg.solve(matrix, np.array([1j * omega * couple * amplitude, 0.0]))
    return abs(gate), abs(replica)


def shifted_vb(corner, design, state, replica_tone):
    """Vb once the replica rectifies the tone that reaches it: its mean current stays the mirror's."""
    if replica_tone < 1e-6:
        return state.vb
    swing = replica_tone * cos_phases()
    width = FINGER * design.replica_fingers
    replica_device = corner.device("replica")

    def residual(vb):
        return width * float(np.mean(replica_device.curve("id", design.m1_length, vb + swing, state.vb))) \
            - state.replica

    return brentq(residual, state.vb - 0.3, state.vb + 0.05, xtol=1e-6)


def m1_current(corner, design, gate_dc, gate_tone, drain):
    """M1's current over one period of the tone, at each phase."""
    gate = gate_dc + gate_tone * cos_phases()
    return FINGER * design.m1_fingers * corner.device("m1").curve("id", design.m1_length, gate, drain)


@dataclass
class Point:
    amplitude: float
    frequency: float
    output: float
    current: np.ndarray
    gate_tone: float
    replica_tone: float
    gate_dc: float


def operating(corner, design, state, amplitude, frequency, gate_wiring=0.0, loads=NO_LOADS):
    """The AVC output at one tone: M1's current averaged over the tone, solved against RL. The drain is
    solved by bisection, since a wide M1 leaves saturation and its current then falls with the drain."""
    load = corner.passives.resistor(design.load_length)
    drain = corner.vdd - 0.2
    gate_load = gate_capacitance(corner, design, state.vb, drain)
    gate_tone = replica_tone = 0.0
    gate_dc = state.vb
    for _ in range(3):
        if amplitude > 0:
            gate_tone, replica_tone = tones(corner, design, state, amplitude, frequency, gate_wiring, gate_load,
                                            loads)
            gate_dc = shifted_vb(corner, design, state, replica_tone)

        def excess(voltage):
            return voltage - corner.vdd + load * float(np.mean(m1_current(corner, design, gate_dc, gate_tone,
                                                                           voltage)))

        drain = brentq(excess, 0.0, corner.vdd, xtol=1e-6)
        gate_load = gate_capacitance(corner, design, gate_dc, drain, gate_tone)
    current = m1_current(corner, design, gate_dc, gate_tone, drain)
    return Point(amplitude, frequency, drain, current, gate_tone, replica_tone, gate_dc)


# FILTER

def ladder(corner, design, output_load=0.0):
    """Conductance and capacitance matrices of the drain, filter and output nodes."""
    passives = corner.passives
    load = passives.resistor(design.load_length)
    series = passives.resistor(design.filter_length)
    drain_cap = passives.capacitor(design.drain_cap_side, design.drain_cap_count)
    filter_cap = passives.capacitor(design.filter_cap_side)
    conductance = np.array([[1 / load + 1 / series, -1 / series, 0.0],
                            [-1 / series, 2 / series, -1 / series],
                            [0.0, -1 / series, 1 / series]])
    capacitance = np.diag([drain_cap, filter_cap, filter_cap + output_load])
    return conductance, capacitance


def time_constants(corner, design, output_load=0.0):
    conductance, capacitance = ladder(corner, design, output_load)
    rates = np.linalg.eigvals(np.linalg.solve(capacitance, conductance))
    return sorted((1 / rates.real).tolist())


def ripple(corner, design, point, harmonics=4, output_load=0.0):
    """Peak-to-peak output ripple from M1's harmonic currents through the ladder."""
    spectrum = np.fft.rfft(point.current) / PHASES * 2
    return ripple_of(corner, design, spectrum[1:harmonics + 1], point.frequency, output_load)


def ripple_of(corner, design, harmonics, frequency, output_load=0.0):
    conductance, capacitance = ladder(corner, design, output_load)
    times = np.linspace(0, 1, 256, endpoint=False)
    wave = np.zeros_like(times)
    for order, current in enumerate(harmonics, start=1):
        response = np.linalg.solve(conductance + 2j * math.pi * order * frequency * capacitance,
                                   np.array([1.0, 0.0, 0.0]))[2]
        wave += np.real(current * response * np.exp(2j * math.pi * order * times))
    return float(wave.max() - wave.min())


def settling(corner, design, fraction, horizon=400e-6, step=0.05e-6, output_load=0.0):
    """Time for the output to come within a fraction of its final value after a current step at the
    drain, from the ladder's modes."""
    conductance, capacitance = ladder(corner, design, output_load)
    rates, vectors = np.linalg.eig(np.linalg.solve(capacitance, conductance))
    final = np.linalg.solve(conductance, np.array([1.0, 0.0, 0.0]))
    weights = np.linalg.solve(vectors, -final)
    grid = np.arange(0, horizon, step)
    distance = np.real((vectors[2] * weights) @ np.exp(-np.outer(rates, grid)))
    outside = np.nonzero(np.abs(distance) > fraction * abs(final[2]))[0]
    if len(outside) and outside[-1] == len(grid) - 1:
        raise ModelError(f"{corner.name}: the output does not settle within {horizon * 1e6:.0f} us")
    return float(grid[outside[-1] + 1]) if len(outside) else 0.0


# SMALL AMPLITUDES

def curvature(corner, design, gate_dc, drain, step=0.01):
    """I'' of M1 at its bias, by central differences of the table's gm."""
    gm = corner.device("m1").curve("gm", design.m1_length, [gate_dc - step, gate_dc + step], drain)
    return FINGER * design.m1_fingers * float(gm[1] - gm[0]) / (2 * step)


def small_drop(corner, design, idle, gate_tone):
    """(1/2) * I'' * rL * Va^2 * <cos^2>, the output drop of a small tone at M1's gate."""
    load = corner.passives.resistor(design.load_length)
    second = curvature(corner, design, idle.gate_dc, idle.output)
    return 0.5 * second * load * gate_tone ** 2 * float(symbolic.cos_squared_mean())


# FIGURES

def predict(corner, design, state, conditions, gate_wiring=0.0, loads=NO_LOADS):
    """Every predicted figure of the AVC at one corner, with the bias's operating point and the loads that
    other circuits put on its nodes."""
    try:
        idle = operating(corner, design, state, 0.0, conditions["gain_frequency"], gate_wiring, loads)
        points = {}
        for amplitude, frequency in conditions["tones"]:
            points[(amplitude, frequency)] = operating(corner, design, state, amplitude, frequency, gate_wiring,
                                                       loads)
    except (TableError, ValueError) as error:
        raise ModelError(f"{corner.name}: {error}") from None

    low, high = conditions["gain_amplitudes"]
    gain_frequency = conditions["gain_frequency"]
    figures = {
        "out_idle_v": idle.output,
        "cg_mv_per_db": (points[(low, gain_frequency)].output - points[(high, gain_frequency)].output)
        / (20 * math.log10(high / low)) * 1e3,
        "avc_min_v": min(points[(conditions["headroom_amplitude"], frequency)].output
                         for frequency in conditions["headroom_frequencies"]),
    }
    for amplitude in conditions["small_amplitudes"]:
        point = points[(amplitude, gain_frequency)]
        figures[f"out_{tag(amplitude, 1e3)}m_v"] = point.output
        figures[f"drop_{tag(amplitude, 1e3)}m_mv"] = small_drop(corner, design, idle, point.gate_tone) * 1e3
    figures[f"out_{tag(high, 1e3)}m_v"] = points[(high, gain_frequency)].output

    first, last = conditions["flatness_frequencies"]
    for name, amplitude in (("flatness_mv", conditions["flatness_amplitude"]),
                            ("flatness_200m_mv", conditions["headroom_amplitude"])):
        figures[name] = abs(points[(amplitude, first)].output - points[(amplitude, last)].output) * 1e3
    ripple_point = points[(conditions["ripple_amplitude"], conditions["ripple_frequency"])]
    figures["ripple_mv"] = ripple(corner, design, ripple_point, output_load=loads.output) * 1e3
    figures["settling_us"] = settling(corner, design, conditions["settling_fraction"],
                                      output_load=loads.output) * 1e6
    figures["i_avc_ua"] = float(np.mean(points[(high, gain_frequency)].current)) * 1e6
    return figures, {"idle": idle, "points": points}


def row_figures(corner, design, state, conditions, gate_wiring=0.0, loads=NO_LOADS):
    """The figures of the two mismatch rows: the conversion gain and the lowest output at the headroom
    amplitude over its frequencies."""
    try:
        low, high = conditions["gain_amplitudes"]
        frequency = conditions["gain_frequency"]
        headroom = conditions["headroom_amplitude"]
        outputs = {tone: operating(corner, design, state, headroom, tone, gate_wiring, loads).output
                   for tone in conditions["headroom_frequencies"]}
        small = operating(corner, design, state, low, frequency, gate_wiring, loads).output
        large = outputs[frequency] if headroom == high and frequency in outputs else \
            operating(corner, design, state, high, frequency, gate_wiring, loads).output
    except (TableError, ValueError) as error:
        raise ModelError(f"{corner.name}: {error}") from None
    return {"cg_mv_per_db": (small - large) / (20 * math.log10(high / low)) * 1e3, "avc_min_v": min(outputs.values())}


def part_text(spread, roles):
    """The part of each mismatch row's sigma that some matched devices carry, together."""
    cg = math.sqrt(sum(spread.parts[role]["cg_mv_per_db"] ** 2 for role in roles))
    floor = math.sqrt(sum(spread.parts[role]["avc_min_v"] ** 2 for role in roles))
    return (f"{floor * 1e3:.1f} mV of {spread.sigma['avc_min_v'] * 1e3:.1f} mV on the output at 200 mV and "
            f"{cg:.2f} of {spread.sigma['cg_mv_per_db']:.2f} mV/dB on the gain (tt_room)")


# SIZING

# Search ranges
M1_LENGTHS = (1.0, 1.4, 1.6, 2.0, 2.4, 2.8, 4.0)
M1_GM_ID = (18, 20, 22, 24, 25, 26, 27, 28, 29, 30)
M1_UNITS = (1, 2)

# The replica is a quarter of M1
REPLICA_SHARE = 4

# Filter search. The ripple at the worst corner is held to this share of the ripple row.
RIPPLE_ROW_SHARE = 0.8
DRAIN_CAPS = np.arange(1.0, 10.01, 0.5) * 1e-12
FILTER_CAPS = np.arange(0.5, 5.01, 0.2) * 1e-12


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


def _mean_currents(context, length, fingers, vb, amplitudes, drain):
    """M1's mean current for several gate tones at one gate bias and drain voltage."""
    phases = cos_phases()
    gates = np.concatenate([vb + amplitude * phases for amplitude in amplitudes])
    current = FINGER * fingers * context.nfet.curve("id", length, gates, drain)
    return current.reshape(len(amplitudes), -1).mean(axis=1)


def screen(candidate, contexts, reference, specification, replica_ratio):
    """Smallest margin of the gain and headroom rows over all corners, with RL re-centred. The drain
    voltage is held at the typical level of each tone and the replica's rectification is left out;
    the chosen design is then predicted in full. reference is the bias's current against resistance
    at every corner."""
    conditions, budgets, rows = specification.conditions, specification.budgets, specification.rows
    low, high = conditions["gain_amplitudes"]
    loss = 1 - budgets["gate_loss_percent"] / 100
    ohms_tt = contexts[TYPICAL].passives.resistor(1.0)
    reference_tt = candidate.replica_current / replica_ratio
    fingers = REPLICA_SHARE * candidate.units

    try:
        resistance_tt = reference.ohms(TYPICAL, reference_tt)
        spans = {}
        for name, context in contexts.items():
            scale = context.passives.resistor(1.0) / ohms_tt
            replica = reference.current(name, resistance_tt * scale) * replica_ratio
            vb = diode_vgs(context.nfet, replica, FINGER * candidate.units, candidate.length)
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


def search_m1(contexts, reference, specification, mirror_of, report, jobs=1):
    """Every M1 length, idle gm/ID and width, screened at all corners. The replica carries M1's
    current density at M1's idle VGS, with its drain on its gate, and mirror_of gives the bias's mirror
    for the replica's current."""
    typical = contexts[TYPICAL]
    candidates, screened = [], []
    for length in M1_LENGTHS:
        for target in M1_GM_ID:
            for units in M1_UNITS:
                try:
                    vgs = typical.nfet.vgs(target, length, typical.vdd - 0.05)
                    replica = typical.nfet.look_up("id", length, vgs, vgs=vgs) * FINGER * units
                except tables.TableError as error:
                    screened.append(Candidate(length, target, units, 0.0, reason=str(error)))
                    continue
                candidates.append(Candidate(length, target, units, replica, mirror=mirror_of(replica)))
    SHARED.update(contexts=contexts, reference=reference, specification=specification)
    screened += parallel(_screen, candidates, jobs)
    ranked = sorted(screened, key=lambda candidate: (-candidate.margin, candidate.length * candidate.units))
    report(f"size: screened {len(screened)} M1 candidates, best smallest margin {ranked[0].margin * 100:.1f} %")
    return ranked


def _screen(candidate):
    return screen(candidate, SHARED["contexts"], SHARED["reference"], SHARED["specification"],
                  candidate.mirror[1] / candidate.mirror[0])


# PASSIVES AROUND M1

def coupling(context, design, state, budgets):
    """Cc: the smallest MIM that keeps the tone loss at M1's gate within budget, with the gate's wiring."""
    gate = gate_capacitance(context, design, state.vb, context.vdd - 0.05)
    wiring = budgets["gate_wiring_ff"] * 1e-15
    loss = budgets["gate_loss_percent"] / 100
    wanted = (gate + wiring) * (1 - loss) / loss
    count, side = squares(context.passives, wanted)
    return count, side, gate, wanted


def bias_network(contexts, design, state, specification):
    """Rb and Cb. Rb keeps the high-pass corner within budget at every corner, and Rb with Cb keeps the
    tone at the replica within budget at tt_room, where the bias is at state. Of the pairs that do both,
    the smallest area wins."""
    budgets, conditions = specification.budgets, specification.conditions
    typical = contexts[TYPICAL]
    amplitude, frequency = conditions["ripple_amplitude"], min(conditions["headroom_frequencies"])
    corner_limit = budgets["highpass_khz"] * 1e3
    least_length = 0.0
    for context in contexts.values():
        couple = context.passives.capacitor(design.couple_side, design.couple_count)
        ohms = 1 / (2 * math.pi * corner_limit * couple)
        least_length = max(least_length, context.passives.resistor_length(ohms))

    options = []
    gate_load = gate_capacitance(typical, design, state.vb, typical.vdd - 0.05)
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
    return tones(context, design, state, amplitude, frequency, 0.0, gate_load)[1]


# FILTER SEARCH

def filter_sections(contexts, design, specification, wiring, operating_point):
    """Cd, Rf and Cf with the least area that keep the ripple within budget at tt_room and within most
    of the ripple row at its worst corner, and the settling within budget at tt_room and at the corner
    of the slowest passives. operating_point gives the bias at a corner."""
    budgets, conditions = specification.budgets, specification.conditions
    frequency = conditions["ripple_frequency"]
    fraction = conditions["settling_fraction"]
    row = specification.rows["ripple"].high * 1e-3 * RIPPLE_ROW_SHARE
    harmonics = {}
    for name, context in contexts.items():
        point = operating(context, design, operating_point(context, design), conditions["ripple_amplitude"],
                          frequency, wiring)
        harmonics[name] = (np.fft.rfft(point.current) / PHASES * 2)[1:5]

    # The worst corner is found with a filter sized at tt_room alone, then both are held
    limits = {TYPICAL: budgets["ripple_mv"] * 1e-3}
    slowest = max(contexts, key=lambda name: contexts[name].passives.resistor(100.0)
                  * contexts[name].passives.capacitor(20.0))
    settling_corners = [TYPICAL, slowest]
    best, rejected = _filter_search(contexts, design, harmonics, limits, frequency, fraction,
                                    budgets["settling_us"] * 1e-6, settling_corners)
    ripples = {name: ripple_of(contexts[name], best[1], harmonics[name], frequency) for name in contexts}
    worst = max(ripples, key=ripples.get)
    limits[worst] = row
    best, rejected = _filter_search(contexts, design, harmonics, limits, frequency, fraction,
                                    budgets["settling_us"] * 1e-6, settling_corners)
    return best, rejected, worst, slowest


def _filter_search(contexts, design, harmonics, limits, frequency, fraction, settling_limit, settling_corners):
    typical = contexts[TYPICAL]

    def ratio(trial):
        return max(ripple_of(contexts[name], trial, harmonics[name], frequency) / limit
                   for name, limit in limits.items())

    best = None
    rejected = {"ripple": 0, "settling": 0}
    for drain_cap in DRAIN_CAPS:
        count, side = squares(typical.passives, drain_cap)
        for filter_cap in FILTER_CAPS:
            filter_side = squares(typical.passives, filter_cap)[1]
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
                slowest = max(settling(contexts[name], trial, fraction) for name in settling_corners)
            except ModelError:
                slowest = math.inf
            if slowest > settling_limit:
                rejected["settling"] += 1
                continue
            area = CAPACITOR_AREA * (typical.passives.capacitor(side, count)
                                     + 2 * typical.passives.capacitor(filter_side)) \
                + 2 * RESISTOR_AREA * typical.passives.resistor(length)
            if best is None or area < best[0]:
                best = (area, trial, ratio(trial), slowest)
    if best is None:
        raise SizingError("no filter keeps both ripple and settling within budget")
    return best, rejected


# DECISION RECORDS

def records(design, figures, notes, contexts, specification, margins, state, steps_text, part_text_of):
    """Records of M1 and its replica, RL, Cc, the bias network and the filter. margins holds each row's
    worst margin, state is the bias at tt_room, steps_text says what the mismatch stage did to a group, and part_text_of gives the
    mismatch rows' sigma that some matched devices carry."""
    typical = contexts[TYPICAL]
    passives_tt = typical.passives
    budgets, conditions = specification.budgets, specification.conditions
    m1 = notes["m1"]
    nominal = notes["steps"][0][1]
    current_corner = conditions["current_corner"]
    idle_gm_id = gm_id(typical.nfet, design.m1_length, state.vb, typical.vdd - 0.05)
    found = []

    def margin_text(row):
        margin, corner, value = margins[row]
        return f"{row} {value:.4g} at {corner} ({margin * 100:+.1f} %)"

    # M1 AND ITS REPLICA
    ranked = [candidate for candidate in notes["ranked"] if math.isfinite(candidate.margin)]
    near = [candidate for candidate in ranked[1:] if candidate.length == m1.length and candidate.units == m1.units][:2]
    other_lengths = [candidate for candidate in ranked[1:] if candidate.length != m1.length][:2]
    failed = [candidate for candidate in notes["ranked"] if not math.isfinite(candidate.margin)]
    rejected = [f"gm/ID {candidate.gm_id:g} /V at L {candidate.length:g} um: screened margin "
                f"{candidate.margin * 100:.1f} %, {below(candidate.margin, m1.margin, 'less gate area')}"
                for candidate in near + other_lengths]
    reasons = {}
    for candidate in failed:
        reason = candidate.reason.split(":")[0] if "outside" in candidate.reason else candidate.reason
        reasons[reason] = reasons.get(reason, 0) + 1
    rejected += [f"{count} candidates: {reason}" for reason, count in sorted(reasons.items(), key=lambda item: -item[1])]
    rejected.append(f"{REPLICA_SHARE * (3 - m1.units)} fingers of M1: "
                    f"{outcome(notes['ranked'], m1.length, m1.gm_id, 3 - m1.units, m1.margin)}")
    found.append(Record(
        "xm1, xreplica",
        f"{design.m1_fingers} x 1/{design.m1_length:g} um and {design.replica_fingers} x 1/{design.m1_length:g} um",
        f"gm/ID {m1.gm_id:g} /V at idle (tt_room, table), L {design.m1_length:g} um, W {design.m1_fingers:g} um",
        "gm/ID, L and W together give the largest smallest margin of conversion_gain and avc_headroom over the "
        f"{len(contexts)} corners, screened from the tables ({len(notes['ranked'])} candidates), within the budgets "
        f"of the output at 20 mV ({budgets['top_gap_v']:g} V below vdd), at 200 mV ({budgets['typical_output_200m_v']:g} V) "
        f"and the AVC current at {current_corner} ({budgets['avc_ua']:g} uA). The replica carries M1's current "
        f"density, with {design.m1_fingers // design.replica_fingers} times fewer fingers."
        + steps_text("replica", f"{nominal.replica_fingers} finger"
                     + ("s" if nominal.replica_fingers > 1 else "") + " with the mirror's output"),
        rejected,
        {"idle gm/ID (table, with Vb)": f"{idle_gm_id:.1f} /V", "Vb at tt_room": f"{state.vb:.3f} V",
         "worst gain": margin_text("conversion_gain"), "worst headroom": margin_text("avc_headroom"),
         "mismatch, M1 and replica": part_text_of(("m1", "replica"))}))

    # LOAD
    load = passives_tt.resistor(design.load_length)
    found.append(Record(
        "xload", f"res_xhigh_po 0.35 x {design.load_length:g} um",
        f"RL {load / 1e3:.0f} kohm at tt_room",
        "RL equalises the worst gain and the worst headroom margin: first from the screen, then re-centred "
        f"on the full prediction at every corner ({notes['first_load']:g} um before)",
        ["a longer RL raises the gain and lowers the headroom, which is then the worse margin"],
        {"AVC current at 200 mV, " + current_corner: f"{figures[current_corner]['i_avc_ua']:.3f} uA "
         f"(budget {budgets['avc_ua']:g} uA)"}))

    # COUPLING
    couple = passives_tt.capacitor(design.couple_side, design.couple_count)
    found.append(Record(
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
    found.append(Record(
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
    ratio, slowest, filter_rejected, ripple_corner, settling_corner = notes["filter"]
    drain = passives_tt.capacitor(design.drain_cap_side, design.drain_cap_count)
    series = passives_tt.resistor(design.filter_length)
    filter_cap = passives_tt.capacitor(design.filter_cap_side)
    found.append(Record(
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
        {"time constants, tt_room": ", ".join(f"{value * 1e6:.2f}" for value in time_constants(typical, design))
         + " us",
         "ripple, " + ripple_corner: f"{figures[ripple_corner]['ripple_mv']:.2f} mV",
         "settling, " + settling_corner: f"{figures[settling_corner]['settling_us']:.1f} us"}))
    return found


def outcome(ranked, length, target, units, chosen):
    for candidate in ranked:
        if candidate.length == length and candidate.gm_id == target and candidate.units == units:
            if math.isfinite(candidate.margin):
                return (f"screened margin {candidate.margin * 100:.1f} %, "
                        f"{below(candidate.margin, chosen, 'less gate area')}")
            return candidate.reason
    return "not screened"


# OUTPUT AGAINST AMPLITUDE

SWEEP_AMPLITUDES = (0.0, 0.01, 0.02, 0.05, 0.1, 0.15, 0.2)


def amplitude_sweep(contexts, design, specification, wiring, operating_point):
    """Predicted AVC output at the gain's frequency over the amplitudes, at the check corners."""
    frequency = specification.conditions["gain_frequency"]
    sweep = {}
    for name in specification.conditions["check_corners"]:
        context = contexts[name]
        state = operating_point(context, design)
        sweep[name] = [operating(context, design, state, amplitude, frequency, wiring).output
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


# NETLIST

SUBCIRCUIT = "avc"
MODELS = {"xm1": NFET, "xreplica": NFET}
MODELS.update({name: "res_xhigh_po" for name in ("xrbias", "xload", "xrfilter", "xrout")})


def subcircuit(design):
    d = design
    return [
        f".subckt {SUBCIRCUIT} vdd vss in ibias avc_out",
        "",
        "* BIAS AND COUPLING",
        fet("xreplica", "ibias ibias vss vss", NFET, d.m1_length, d.replica_fingers),
        capacitor("xcbias", "ibias vss", d.bias_cap_side),
        resistor("xrbias", "ibias gate", d.bias_resistor_length),
        capacitor("xcouple", "gate in", d.couple_side, d.couple_count),
        "",
        "* SQUARE-LAW DEVICE AND LOAD",
        fet("xm1", "drain gate vss vss", NFET, d.m1_length, d.m1_fingers),
        resistor("xload", "vdd drain", d.load_length),
        capacitor("xcdrain", "drain vss", d.drain_cap_side, d.drain_cap_count),
        "",
        "* FILTER",
        resistor("xrfilter", "drain filter", d.filter_length),
        capacitor("xcfilter", "filter vss", d.filter_cap_side),
        resistor("xrout", "filter avc_out", d.filter_length),
        capacitor("xcout", "avc_out vss", d.filter_cap_side),
        ".ends",
    ]


def read(reader):
    """The AVC's sizes in a netlist that the tool wrote."""
    reader.same_length(SUBCIRCUIT, "xm1", ("xreplica",))
    filter_lengths = {reader.resistor_length(SUBCIRCUIT, name) for name in ("xrfilter", "xrout")}
    filter_sides = {reader.square(SUBCIRCUIT, name) for name in ("xcfilter", "xcout")}
    if len(filter_lengths) != 1 or len(filter_sides) != 1:
        raise sized_netlist.DesignError(f"{reader.path}: the two filter sections differ")
    return dict(
        m1_length=reader.length(SUBCIRCUIT, "xm1"),
        m1_fingers=reader.fingers(SUBCIRCUIT, "xm1"),
        replica_fingers=reader.fingers(SUBCIRCUIT, "xreplica"),
        bias_cap_side=reader.square(SUBCIRCUIT, "xcbias"),
        bias_resistor_length=reader.resistor_length(SUBCIRCUIT, "xrbias"),
        couple_side=reader.square(SUBCIRCUIT, "xcouple"),
        couple_count=reader.fingers(SUBCIRCUIT, "xcouple"),
        load_length=reader.resistor_length(SUBCIRCUIT, "xload"),
        drain_cap_side=reader.square(SUBCIRCUIT, "xcdrain"),
        drain_cap_count=reader.fingers(SUBCIRCUIT, "xcdrain"),
        filter_length=filter_lengths.pop(),
        filter_cap_side=filter_sides.pop(),
    )
