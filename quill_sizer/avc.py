import math
from dataclasses import dataclass, field, replace

import numpy as np
from scipy.optimize import brentq

from quill_sizer import symbolic
from quill_sizer.specification import tag
from quill_sizer.lookup import Lookup
from quill_sizer.tables import TableError

NFET = "nfet_01v8_lvt"
PFET = "pfet_01v8_lvt"
FINGER = 1.0
PHASES = 64
LEAK_STACK = 4

# Fine VGS steps of a solved diode, and the VDS at which it starts
DIODE_STEPS = np.linspace(0.0, 1.2, 481)
DIODE_START = 0.45


class ModelError(Exception):
    pass


@dataclass(frozen=True)
class Design:
    # BIAS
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

    # AVC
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

    def but(self, **changes):
        return replace(self, **changes)


@dataclass
class Corner:
    """One corner's tables and passives, with the supply, and the threshold and current-factor shifts
    of any matched device."""
    name: str
    vdd: float
    nfet: Lookup
    pfet: Lookup
    passives: object
    shifts: dict = field(default_factory=dict)

    def device(self, role):
        lookup = self.nfet if ROLES[role] == NFET else self.pfet
        if role in self.shifts:
            return Shifted(lookup, *self.shifts[role])
        return lookup

    def but(self, **shifts):
        return replace(self, shifts=dict(self.shifts, **shifts))


# MATCHED DEVICES

ROLES = {"unit": NFET, "wide": NFET, "mirror": PFET, "return": PFET, "output": PFET, "replica": NFET, "m1": NFET}
SCALED = ("id", "gm", "gds")


class Shifted:
    """A device's lookup with its threshold magnitude raised by a voltage and its current factor scaled."""

    def __init__(self, lookup, threshold, factor):
        self.lookup, self.threshold, self.factor = lookup, threshold, factor
        self.device, self.corner = lookup.device, lookup.corner

    def _gate(self, vgs):
        axis = self.lookup.axes["vgs"]
        return np.clip(np.asarray(vgs, dtype=float) - self.threshold, axis[0], axis[-1])

    def curve(self, quantity, length, vgs, vds, vsb=0.0):
        values = self.lookup.curve(quantity, length, self._gate(vgs), vds, vsb)
        return values * self.factor if quantity in SCALED else values

    def curve_vds(self, quantity, length, vgs, vds, vsb=0.0):
        values = self.lookup.curve_vds(quantity, length, float(self._gate(vgs)), vds, vsb)
        return values * self.factor if quantity in SCALED else values


def role_size(design, role):
    """Fingers and length of a matched device."""
    return {
        "unit": (1, design.unit_length),
        "wide": (design.reference_ratio, design.unit_length),
        "mirror": (design.mirror_fingers, design.mirror_length),
        "return": (design.mirror_fingers, design.mirror_length),
        "output": (design.output_fingers, design.mirror_length),
        "replica": (design.replica_fingers, design.m1_length),
        "m1": (design.m1_fingers, design.m1_length),
    }[role]


def role_area(design, role):
    """Gate area of a matched device in um2, all its fingers together."""
    fingers, length = role_size(design, role)
    return FINGER * fingers * length


# DEVICES

def diode_vgs(lookup, current, width, length, vsb=0.0):
    """VGS of a diode-connected device carrying a current, with its VDS equal to VGS."""
    vds = DIODE_START
    for _ in range(4):
        per_um = lookup.curve("id", length, DIODE_STEPS, vds, vsb)
        vgs = _invert(per_um, current / width, DIODE_STEPS, f"{lookup.device.name} diode at {lookup.corner}")
        if abs(vgs - vds) < 1e-4:
            break
        vds = min(max(vgs, 0.0), 1.2)
    return vgs


def _invert(per_um, target, axis, what):
    """The VGS at which a rising current reaches a target, interpolated in its logarithm."""
    positive = per_um > 0
    if target <= per_um[positive].min() or target >= per_um.max():
        raise ModelError(f"{what}: {target:.3g} A/um is outside the table's currents")
    index = int(np.argmax(per_um >= target))
    low, high = math.log(max(per_um[index - 1], 1e-30)), math.log(per_um[index])
    fraction = (math.log(target) - low) / (high - low)
    return float(axis[index - 1] + fraction * (axis[index] - axis[index - 1]))


def cos_phases():
    return np.cos(2 * np.pi * np.arange(PHASES) / PHASES)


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
        wide_vgs = _invert(per_um, per_finger / FINGER, DIODE_STEPS, f"wide reference device at {corner.name}")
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


# AVC

@dataclass
class Bias:
    reference: float
    nodes: dict
    replica: float
    vb: float


def bias(corner, design):
    resistance = corner.passives.resistor(design.reference_length)
    reference, nodes = reference_current(corner, design, resistance)
    replica_device = corner.device("replica")
    vb = diode_vgs(replica_device, reference * design.output_fingers / design.mirror_fingers,
                   FINGER * design.replica_fingers, design.m1_length)
    replica = mirror_output(corner, design, reference, nodes, vb)
    vb = diode_vgs(replica_device, replica, FINGER * design.replica_fingers, design.m1_length)
    return Bias(reference, nodes, replica, vb)


def gate_capacitance(corner, design, vb, drain, amplitude=0.0):
    """M1's gate capacitance with overlaps, averaged over the tone at its gate."""
    gate = vb + amplitude * cos_phases()
    m1 = corner.device("m1")
    parts = [m1.curve(quantity, design.m1_length, gate, drain) for quantity in ("cgg", "cgso", "cgdo", "cgbo")]
    return FINGER * design.m1_fingers * float(np.mean(sum(parts)))


def tones(corner, design, state, amplitude, frequency, gate_wiring, gate_load):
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
    replica_node = 1 / resistance + conductance + 1j * omega * (held + replica_gate)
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


def operating(corner, design, state, amplitude, frequency, gate_wiring=0.0):
    """The AVC output at one tone: M1's current averaged over the tone, solved against RL. The drain is
    solved by bisection, since a wide M1 leaves saturation and its current then falls with the drain."""
    load = corner.passives.resistor(design.load_length)
    drain = corner.vdd - 0.2
    gate_load = gate_capacitance(corner, design, state.vb, drain)
    gate_tone = replica_tone = 0.0
    gate_dc = state.vb
    for _ in range(3):
        if amplitude > 0:
            gate_tone, replica_tone = tones(corner, design, state, amplitude, frequency, gate_wiring, gate_load)
            gate_dc = shifted_vb(corner, design, state, replica_tone)

        def excess(voltage):
            return voltage - corner.vdd + load * float(np.mean(m1_current(corner, design, gate_dc, gate_tone,
                                                                           voltage)))

        drain = brentq(excess, 0.0, corner.vdd, xtol=1e-6)
        gate_load = gate_capacitance(corner, design, gate_dc, drain, gate_tone)
    current = m1_current(corner, design, gate_dc, gate_tone, drain)
    return Point(amplitude, frequency, drain, current, gate_tone, replica_tone, gate_dc)


# FILTER

def ladder(corner, design):
    """Conductance and capacitance matrices of the drain, filter and output nodes."""
    passives = corner.passives
    load = passives.resistor(design.load_length)
    series = passives.resistor(design.filter_length)
    drain_cap = passives.capacitor(design.drain_cap_side, design.drain_cap_count)
    filter_cap = passives.capacitor(design.filter_cap_side)
    conductance = np.array([[1 / load + 1 / series, -1 / series, 0.0],
                            [-1 / series, 2 / series, -1 / series],
                            [0.0, -1 / series, 1 / series]])
    capacitance = np.diag([drain_cap, filter_cap, filter_cap])
    return conductance, capacitance


def time_constants(corner, design):
    conductance, capacitance = ladder(corner, design)
    rates = np.linalg.eigvals(np.linalg.solve(capacitance, conductance))
    return sorted((1 / rates.real).tolist())


def ripple(corner, design, point, harmonics=4):
    """Peak-to-peak output ripple from M1's harmonic currents through the ladder."""
    spectrum = np.fft.rfft(point.current) / PHASES * 2
    return ripple_of(corner, design, spectrum[1:harmonics + 1], point.frequency)


def ripple_of(corner, design, harmonics, frequency):
    conductance, capacitance = ladder(corner, design)
    times = np.linspace(0, 1, 256, endpoint=False)
    wave = np.zeros_like(times)
    for order, current in enumerate(harmonics, start=1):
        response = np.linalg.solve(conductance + 2j * math.pi * order * frequency * capacitance,
                                   np.array([1.0, 0.0, 0.0]))[2]
        wave += np.real(current * response * np.exp(2j * math.pi * order * times))
    return float(wave.max() - wave.min())


def settling(corner, design, fraction, horizon=400e-6, step=0.05e-6):
    """Time for the output to come within a fraction of its final value after a current step at the
    drain, from the ladder's modes."""
    conductance, capacitance = ladder(corner, design)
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

def predict(corner, design, conditions, gate_wiring=0.0):
    """Every predicted figure of the AVC and bias at one corner."""
    try:
        state = bias(corner, design)
        idle = operating(corner, design, state, 0.0, conditions["gain_frequency"], gate_wiring)
        points = {}
        for amplitude, frequency in conditions["tones"]:
            points[(amplitude, frequency)] = operating(corner, design, state, amplitude, frequency, gate_wiring)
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
    figures["ripple_mv"] = ripple(corner, design, ripple_point) * 1e3
    figures["settling_us"] = settling(corner, design, conditions["settling_fraction"]) * 1e6

    figures["i_reference_ua"] = (state.reference + return_current(corner, design, state.nodes)) * 1e6
    figures["i_startup_ua"] = leak_current(corner, design) * 1e6
    figures["i_replica_ua"] = state.replica * 1e6
    figures["i_avc_ua"] = float(np.mean(points[(high, gain_frequency)].current)) * 1e6
    return figures, {"bias": state, "idle": idle, "points": points}


# MISMATCH SPREAD

def row_figures(corner, design, conditions, gate_wiring=0.0):
    """The figures of the two mismatch rows: the conversion gain and the lowest output at the headroom
    amplitude over its frequencies."""
    try:
        state = bias(corner, design)
        low, high = conditions["gain_amplitudes"]
        frequency = conditions["gain_frequency"]
        headroom = conditions["headroom_amplitude"]
        outputs = {tone: operating(corner, design, state, headroom, tone, gate_wiring).output
                   for tone in conditions["headroom_frequencies"]}
        small = operating(corner, design, state, low, frequency, gate_wiring).output
        large = outputs[frequency] if headroom == high and frequency in outputs else \
            operating(corner, design, state, high, frequency, gate_wiring).output
    except (TableError, ValueError) as error:
        raise ModelError(f"{corner.name}: {error}") from None
    return {"cg_mv_per_db": (small - large) / (20 * math.log10(high / low)) * 1e3, "avc_min_v": min(outputs.values())}


@dataclass
class Spread:
    nominal: dict
    sigma: dict
    parts: dict


def spread(corner, design, conditions, sigmas, gate_wiring=0.0, parts=None):
    """Sigma of the mismatch rows' figures. Each matched device takes its one-sigma threshold shift,
    with the current-factor shift that the kit draws in step with it, up and down, and the halved
    difference is its part. The parts are independent and add in quadrature."""
    nominal = row_figures(corner, design, conditions, gate_wiring)
    if parts is None:
        parts = {role: role_part(corner, design, conditions, sigmas[role], role, gate_wiring) for role in ROLES}
    sigma = {name: math.sqrt(sum(part[name] ** 2 for part in parts.values())) for name in nominal}
    return Spread(nominal, sigma, parts)


def role_part(corner, design, conditions, device, role, gate_wiring=0.0):
    moved = []
    for sign in (1, -1):
        shift = (sign * device.vt_v, 1 + sign * device.correlation * device.beta)
        moved.append(row_figures(corner.but(**{role: shift}), design, conditions, gate_wiring))
    return {name: (moved[0][name] - moved[1][name]) / 2 for name in moved[0]}


def role_sigmas(design, coefficients, device_sigma):
    """Each matched device's sigma, its fingers drawn apart as in the extracted netlist."""
    found = {}
    for role, device in ROLES.items():
        fingers, length = role_size(design, role)
        found[role] = device_sigma(coefficients[device], FINGER, length, fingers)
    return found
