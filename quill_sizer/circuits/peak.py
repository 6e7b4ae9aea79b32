import math
from dataclasses import dataclass

import numpy as np
from scipy.optimize import brentq

from quill_sizer import mismatch, sized_netlist
from quill_sizer.devices import FINGER, ModelError, Sizes, diode_vgs, invert
from quill_sizer.sized_netlist import capacitor, fet, resistor

NFET = "nfet_01v8_lvt"
PFET = "pfet_01v8_lvt"

# Fixed by the circuit. The current sources and their diodes are the longest pfets in the tables, which
# gives them the lowest gm/ID at their current. The sinks copy the replica and take its length. The
# second stage's sink and the peak comparator's load are two fingers of it.
SOURCE_LENGTH = 20.0
SINK_FINGERS = 2
INVERTER_LENGTH = 1.0

# The sinks' gates sit behind an RC filter from the replica's node, which carries the tone that leaks
# through Rb. Without it the tone moves the OTA's tail, which couples back into the AVC's output and
# halves its ripple at 1 MHz in a way that no prediction follows. The filter's capacitor is fixed, and
# its resistor attenuates the lowest tone this many times.
QUIET_SIDE = 20.0
QUIET_ATTENUATION = 10

# The Miller capacitor across the second stage is the least MIM square that the layout draws. Without
# it the loop charges the hold in bursts, and a 10 um one lets the hold overshoot by up to 24 mV after
# reset (studies/peak_loop.py).
MILLER_SIDE = 5.0
AVC_RESET_LENGTH = 1.0

# The follower's tail is switched off by the comparator while the loop charges, so that near vdd it does
# not take the current that the stack can still pass. Its switch is a short nfet.
FOLLOWER_GATE_LENGTH = 1.0
OUT1_RESET_LENGTH = 2.0

# Hold times that the budgets and predictions are stated over (s)
DROOP_TIME = 200e-6
SWEEP_TIME = 4.5e-3

BOLTZMANN_OVER_Q = 8.617e-5


@dataclass(frozen=True)
class PeakSizes(Sizes):
    pair_length: float
    pair_fingers: int
    source_fingers: int
    diode_fingers: int
    cascode_length: float
    fold_length: float
    fold_fingers: int
    drive_length: float
    clamp_length: float
    upper_length: float
    lower_length: float
    limit_fingers: int
    follower_length: float
    follower_fingers: int
    follower_mirror_length: float
    follower_tail_length: float
    zero_length: float
    hold_side: float
    hold_count: int
    comparator_length: float
    reset_length: float
    quiet_length: float


# The AVC's mismatch stage moves none of the peak detector's devices
ROLES = {}


# DEVICE PAIRS
# Pairs whose mismatch adds to the OTA's offset, or to the follower's error, each with its kind,
# fingers and length. The tool's AVC mismatch stage does not move them.

def offset_pairs(design):
    d = design
    return {
        "pair": (NFET, d.pair_fingers, d.pair_length),
        "sources": (PFET, d.source_fingers, SOURCE_LENGTH),
        "fold mirror": (NFET, d.fold_fingers, d.fold_length),
    }


def follower_pairs(design):
    d = design
    return {
        "follower pair": (NFET, d.follower_fingers, d.follower_length),
        "follower mirror": (PFET, d.follower_fingers, d.follower_mirror_length),
    }


# TABLE HELPERS

def body(lookup, vsb):
    """A source-to-body voltage within the table. The OTA's tail rises up to 20 mV above the table's top
    at sf_hot with the highest input, which it is read at; that moves the pair's threshold by about 2 mV."""
    return min(max(vsb, 0.0), float(lookup.axes["vsb"][-1]))


def current(lookup, length, vgs, vds, vsb=0.0, fingers=1):
    return FINGER * fingers * float(lookup.curve("id", length, [vgs], vds, vsb)[0])


# Gate steps of a solved device that is not a diode, which may sit below zero
GATE_STEPS = np.linspace(-0.6, 1.2, 721)


def gate_for(lookup, length, target, vds, vsb=0.0, fingers=1, what="device"):
    """VGS at which a device carries a current at a given VDS."""
    per_um = lookup.curve("id", length, GATE_STEPS, vds, vsb)
    return invert(per_um, target / (FINGER * fingers), GATE_STEPS, f"{what} at {lookup.corner}")


def saturation_vds(lookup, length, vgs, vsb=0.0, share=0.95, step=0.1):
    """The least VDS at which a device carries a share of its current at VDS one step higher. In weak
    inversion that is about three thermal voltages."""
    steps = np.linspace(0.05, 0.6, 56)
    values = lookup.curve_vds("id", length, vgs, steps, vsb)
    higher = lookup.curve_vds("id", length, vgs, steps + step, vsb)
    return float(steps[int(np.argmax(values >= share * higher))])


def conductance_ratio(lookup, length, vgs, vds):
    return float(lookup.curve("gm", length, [vgs], vds)[0] / lookup.curve("id", length, [vgs], vds)[0])


# OPERATING POINT

@dataclass
class Stage:
    """The OTA's first stage at one input level: node voltages, currents and gm of each part."""
    vin: float
    vb: float
    unit: float
    tail: float
    tail_current: float
    source_gate: float
    cascode_gate: float
    fold: float
    source_current: float
    fold_current: float
    gm: dict
    gm_id: dict
    saturation: dict
    vdd: float

    @property
    def ceiling(self):
        """The highest input at which the pair and its sources stay saturated. The pair's headroom falls
        one for one with the input, while the sources' does not depend on it."""
        if self.vdd - self.fold < self.saturation["sources"]:
            return -math.inf
        return self.vin + (self.fold - self.tail) - self.saturation["pair"]


def sink_current(corner, design, vb, vds, fingers=1, length=None):
    """A sink that copies the replica at its gate Vb."""
    return current(corner.nfet, design.m1_length if length is None else length, vb, vds, 0.0, fingers)


def first_stage(corner, design, vb, vin):
    n, p, vdd = corner.nfet, corner.pfet, corner.vdd
    d = design

    # BIAS DIODES
    unit = sink_current(corner, design, vb, 0.6)
    source_vsg = diode_vgs(p, unit, FINGER * d.diode_fingers, SOURCE_LENGTH)
    unit = sink_current(corner, design, vb, vdd - source_vsg)
    source_vsg = diode_vgs(p, unit, FINGER * d.diode_fingers, SOURCE_LENGTH)
    cascode_unit = sink_current(corner, design, vb, vdd - 0.6)
    cascode_vsg = diode_vgs(p, cascode_unit, FINGER, SOURCE_LENGTH)

    # TAIL, SOURCES AND FOLD
    fold, tail = vdd - 0.15, vin - 0.5
    for _ in range(6):
        tail_current = sink_current(corner, design, vb, max(tail, 0.05))
        vgs = gate_for(n, d.pair_length, tail_current / 2, max(fold - tail, 0.05), body(n, tail),
                       d.pair_fingers, "OTA pair")
        tail = vin - vgs
        source_current = current(p, SOURCE_LENGTH, source_vsg, max(vdd - fold, 0.05), 0.0, d.source_fingers)
        fold_current = source_current - tail_current / 2
        if fold_current <= 0:
            raise ModelError(f"{corner.name}: the OTA's sources carry less than half its tail")
        cascode = gate_for(p, d.cascode_length, fold_current, 0.4, max(vdd - fold, 0.0), 1, "OTA cascode")
        fold = vdd - cascode_vsg + cascode
    fold_vgs = diode_vgs(n, fold_current, FINGER * d.fold_fingers, d.fold_length)

    gm_id = {
        "pair": conductance_ratio(n, d.pair_length, vgs, fold - tail),
        "sources": conductance_ratio(p, SOURCE_LENGTH, source_vsg, vdd - fold),
        "fold mirror": conductance_ratio(n, d.fold_length, fold_vgs, fold_vgs),
    }
    currents = {"pair": tail_current / 2, "sources": source_current, "fold mirror": fold_current}
    saturation = {"pair": saturation_vds(n, d.pair_length, vgs, body(n, tail)),
                  "sources": saturation_vds(p, SOURCE_LENGTH, source_vsg)}
    stage = Stage(vin, vb, unit, tail, tail_current, vdd - source_vsg, vdd - cascode_vsg, fold, source_current,
                  fold_current, {name: gm_id[name] * currents[name] for name in gm_id}, gm_id, saturation, vdd)
    return stage


def steered_share(stage):
    """The share of the tail that the fold keeps on the side into which the pair steers all of it. Where
    it is below zero, that side's source cannot carry the tail, and the pair's drain and the tail fall."""
    return (stage.source_current - stage.tail_current) / stage.tail_current


def lowest_vopa(corner, design, vb, out1):
    """vopa with the second stage's pfet at its gate out1, against its sink."""
    n, p, vdd = corner.nfet, corner.pfet, corner.vdd
    grid = np.linspace(0.05, vdd - 0.05, 231)
    sink = np.array([sink_current(corner, design, vb, vds, SINK_FINGERS) for vds in grid])
    drive = FINGER * p.curve_vds("id", design.drive_length, vdd - out1, vdd - grid)
    below = np.nonzero(drive <= sink)[0]
    return float(grid[below[0]]) if len(below) else float(grid[-1])


# TURN-ROUND
# While the loop charges at its limit, the first stage drives its whole tail current into out1. The
# clamp, an nfet diode from out1 to vopa, takes that current, so that out1 stops a diode drop above vopa
# and close to where the second stage's pfet turns vopa up, in place of rising to vdd.

# A gate this far below the source is off, and the tables end below it
OFF_GATE = -0.5


@dataclass
class Charging:
    """out1 and vopa while the loop charges, and what the loop must move to turn the stack off."""
    out1: float
    vopa: float
    switch: float
    off: float
    charge: float
    time: float


def charging(corner, design, vb, stage):
    """out1 and vopa while the loop charges, with the clamp carrying the first stage's tail current.
    Where the clamp's drop would put out1 above the first stage's top, out1 sits at the top and the
    clamp carries less."""
    n, vdd = corner.nfet, corner.vdd
    d = design
    tail = stage.tail_current
    sink_top = SINK_FINGERS * sink_current(corner, design, vb, vdd - 0.05)
    if tail >= sink_top:
        raise ModelError(f"{corner.name}: the first stage's tail ({tail * 1e9:.1f} nA) is not below the second "
                         f"stage's sink ({sink_top * 1e9:.1f} nA), so the clamp would turn the stack off")

    def clamp_drop(vopa):
        return diode_vgs(n, tail, FINGER, d.clamp_length, body(n, vopa))

    def excess(vopa):
        out1 = vopa + clamp_drop(vopa)
        drive = current(corner.pfet, d.drive_length, max(vdd - out1, OFF_GATE), vdd - vopa)
        return drive + tail - SINK_FINGERS * sink_current(corner, design, vb, vopa)

    bottom = 0.05
    vopa = bottom if excess(bottom) <= 0 else brentq(excess, bottom, vdd - 0.05, xtol=1e-5)
    out1 = vopa + clamp_drop(vopa)
    if out1 <= stage.fold:
        return out1, vopa

    def excess_at_top(vopa):
        drop = stage.fold - vopa
        clamp = current(n, d.clamp_length, drop, drop, body(n, vopa))
        drive = current(corner.pfet, d.drive_length, vdd - stage.fold, vdd - vopa)
        return drive + clamp - SINK_FINGERS * sink_current(corner, design, vb, vopa)

    # A second stage that lifts vopa above out1's top leaves the clamp reversed and the stack off
    if excess_at_top(stage.fold) >= 0:
        return stage.fold, lowest_vopa(corner, design, vb, stage.fold)
    vopa = bottom if excess_at_top(bottom) <= 0 else brentq(excess_at_top, bottom, stage.fold, xtol=1e-5)
    return stage.fold, vopa


def limit_current(stage, design):
    return design.limit_fingers * stage.unit / design.diode_fingers


def turn_round(corner, design, vb, stage, levels, threshold, wiring):
    """The charge that the first stage moves to turn the stack off once the charging node passes the
    input, out1 down to where the second stage's pfet holds vopa at the lower pfet's threshold below the
    input against the sink, and vopa up to that level through the Miller capacitor and the clamp's gate,
    and the time it takes. The pair's current into out1 grows with the charging node's lead at the hold's
    slope, gm times the slope times the time, until it steers the whole tail. The levels are out1 and vopa
    while the loop charges."""
    p, n, vdd = corner.pfet, corner.nfet, corner.vdd
    d = design
    out1, vopa = levels
    off = stage.vin - threshold
    sink = SINK_FINGERS * sink_current(corner, design, vb, off)
    switch = vdd - gate_for(p, d.drive_length, sink, vdd - off, 0.0, 1, "second stage")
    drop = max(out1 - vopa, 0.0)
    clamp_gate = gate_load(n, d.clamp_length, drop, drop, body(n, vopa))
    across = corner.passives.capacitor(MILLER_SIDE) + clamp_gate
    loads = (gate_load(p, d.drive_length, vdd - switch, vdd - vopa)
             + gate_load(p, d.comparator_length, vdd - switch, 0.6) + across + wiring)
    charge = loads * max(out1 - switch, 0.0) + across * max(off - vopa, 0.0)
    slope = limit_current(stage, d) / corner.passives.capacitor(d.hold_side, d.hold_count)
    return Charging(out1, vopa, switch, off, charge, steering_time(charge, stage.gm["pair"] * slope,
                                                                   stage.tail_current))


def steering_time(charge, ramp, tail):
    """The time in which a current that rises at a ramp (A/s) and stops at the tail delivers a charge."""
    saturated = tail / ramp
    if charge <= tail * saturated / 2:
        return math.sqrt(2 * charge / ramp)
    return saturated / 2 + charge / tail


def zero_time(corner, design):
    """Rz times Cs: the time by which the zero leads the hold at any charging current (s)."""
    d = design
    return corner.passives.resistor(d.zero_length) * corner.passives.capacitor(d.hold_side, d.hold_count)


# LOADS ON THE AVC
# The sinks' gates hang on the replica's node, and the OTA's input pair on the AVC's output.

SINK_GATES = 3 + 2 * SINK_FINGERS


def gate_load(lookup, length, vgs, vds, vsb=0.0, fingers=1):
    return FINGER * fingers * float(sum(lookup.curve(quantity, length, [vgs], vds, vsb)[0]
                                        for quantity in ("cgg", "cgso", "cgdo", "cgbo")))


def quiet_capacitance(corner, design, vb):
    """The filter's capacitor with the sinks' gates behind it (F)."""
    n = corner.nfet
    d = design
    return (corner.passives.capacitor(QUIET_SIDE) + gate_load(n, d.m1_length, vb, 0.6, 0.0, SINK_GATES)
            + gate_load(n, d.follower_tail_length, vb, 0.4))


def loads(corner, design, vb, level):
    """What the peak detector hangs on the AVC: the filter's capacitance behind its resistor on the
    replica's node, and the OTA's input pair, balanced at a level, on the output (F, ohm, F)."""
    n = corner.nfet
    d = design
    tail_current = sink_current(corner, design, vb, 0.5)
    vgs = gate_for(n, d.pair_length, tail_current / 2, 0.4, body(n, level - 0.5), d.pair_fingers, "OTA pair")
    output = gate_load(n, d.pair_length, vgs, 0.4, body(n, level - vgs), d.pair_fingers)
    return quiet_capacitance(corner, design, vb), corner.passives.resistor(d.quiet_length), output


# BUDGETS AT ONE CORNER

def offset_sigma(stage, design, coefficients):
    """Sigma of the OTA's input offset (V) and each pair's part, its fingers drawn apart."""
    parts = {}
    pair_gm = stage.gm["pair"]
    for name, (device, fingers, length) in offset_pairs(design).items():
        sigma = mismatch.device_sigma(coefficients[device], FINGER, length, fingers)
        relative = sigma.current(stage.gm_id[name])
        share = stage.gm[name] / stage.gm_id[name]
        parts[name] = math.sqrt(2.0) * relative * share / pair_gm
    return math.sqrt(sum(value ** 2 for value in parts.values())), parts


def follower_sigma(corner, design, vb, hold, coefficients):
    """Sigma of the follower's error (V): its pair and its pfet mirror, referred to its input."""
    n, p, vdd = corner.nfet, corner.pfet, corner.vdd
    d = design
    tail_current = sink_current(corner, design, vb, 0.4, 1, d.follower_tail_length)
    half = tail_current / 2
    mirror_vsg = diode_vgs(p, half, FINGER * d.follower_fingers, d.follower_mirror_length)
    tail = hold - gate_for(n, d.follower_length, half, max(vdd - mirror_vsg - (hold - 0.5), 0.05), 0.3,
                           d.follower_fingers, "follower pair")
    pair_vgs = hold - tail
    pair_gm_id = conductance_ratio(n, d.follower_length, pair_vgs, max(vdd - mirror_vsg - tail, 0.05))
    mirror_gm_id = conductance_ratio(p, d.follower_mirror_length, mirror_vsg, mirror_vsg)
    parts = {}
    for name, (device, fingers, length), gm_id in zip(follower_pairs(design), follower_pairs(design).values(),
                                                       (pair_gm_id, mirror_gm_id)):
        sigma = mismatch.device_sigma(coefficients[device], FINGER, length, fingers)
        parts[name] = math.sqrt(2.0) * sigma.current(gm_id) / pair_gm_id
    return math.sqrt(sum(value ** 2 for value in parts.values())), tail_current


def follower_shortfall(corner, design, vb, hold, temperature):
    """How far the follower's output falls short of the hold near the top of its range (V, negative).
    There its output pfet runs at a VSD of a few thermal voltages, in weak inversion, and carries less
    than its diode, so the pair moves by n Ut ln(1 - exp(-VSD / Ut)) to match them."""
    thermal = BOLTZMANN_OVER_Q * (temperature + 273.15)
    n, vdd = corner.nfet, corner.vdd
    d = design
    half = sink_current(corner, design, vb, 0.4, 1, d.follower_tail_length) / 2
    tail = hold - gate_for(n, d.follower_length, half, 0.3, body(n, hold - 0.5), d.follower_fingers,
                           "follower pair")
    slope = 1 / conductance_ratio(n, d.follower_length, hold - tail, 0.3)

    def residual(mid):
        return hold - mid + slope * math.log(1 - math.exp(-(vdd - mid) / thermal))

    return brentq(residual, hold - 0.3, vdd - 1e-6, xtol=1e-7) - hold


def hold_leakage(corner, design, hold, error, temperature):
    """Currents into the hold node while holding (A, positive charges it): the stack's pfet next to the
    hold, off with its gate at vdd and the midpoint an error away from the hold, and the reset nfet, off
    with its gate at ground. The higher of the midpoint and the hold is the pfet's source."""
    n, p, vdd = corner.nfet, corner.pfet, corner.vdd
    d = design
    stack = 0.0
    if error:
        thermal = BOLTZMANN_OVER_Q * (temperature + 273.15)
        source = hold + max(error, 0.0)
        saturated = current(p, d.lower_length, source - vdd, 0.2, max(vdd - source, 0.0))
        stack = math.copysign(saturated * (1 - math.exp(-abs(error) / thermal)), error)
    reset = -current(n, d.reset_length, 0.0, max(hold, 0.05))
    return {"stack": stack, "reset": reset}


def worst_leakage(corner, design, hold, shortfall, error, temperature):
    """The leakage with the follower's mismatch error added in the sense that leaks more."""
    found = [hold_leakage(corner, design, hold, shortfall + sign * error, temperature) for sign in (1, -1)]
    return max(found, key=lambda leakage: abs(sum(leakage.values())))


def vopa_top(corner, design, vb):
    """vopa while the loop holds: the second stage's pfet, hard on, in triode against its sink."""
    p, vdd = corner.pfet, corner.vdd
    sink = SINK_FINGERS * sink_current(corner, design, vb, vdd)
    resistance = 0.05 / current(p, design.drive_length, vdd, 0.05)
    return vdd - sink * resistance


def upper_leakage(corner, design, vb, hold):
    """The stack's upper pfet, off with its gate at vopa's top, into the midpoint at a hold level, which
    the follower sinks. The lowest hold gives it the most drain voltage."""
    vsg = corner.vdd - vopa_top(corner, design, vb)
    return current(corner.pfet, design.upper_length, vsg, max(corner.vdd - hold, 0.05))


def branches(corner, design, vb, stage):
    """Supply current of each of the peak detector's branches while it holds (A)."""
    d = design

    # While the loop holds, vopa and the comparator's node both sit at vdd
    sinks = SINK_FINGERS * sink_current(corner, design, vb, corner.vdd)
    follower = sink_current(corner, design, vb, 0.4, 1, d.follower_tail_length)
    return {
        "i_ota_ua": stage.unit + sink_current(corner, design, vb, 0.6) + 2 * stage.source_current,
        "i_output_ua": 2 * sinks,
        "i_follower_ua": follower,
    }


def overdrive(corner, design, stage, vopa):
    """The stack's lower pfet's overdrive with its gate at vopa and its source at the OTA's input, and its
    threshold (V)."""
    highest = stage.vin
    threshold = float(corner.pfet.curve("vth", design.lower_length, [highest - vopa], 0.6,
                                        corner.vdd - highest)[0])
    return highest - vopa - threshold, threshold


@dataclass
class Figures:
    stage: Stage
    ceiling: float
    steered: float
    vopa: float
    overdrive: float
    turn: Charging
    zero_time: float
    leakage: dict
    upper: float
    follower_error: float
    follower_tail: float
    branches: dict


def predict(corner, design, given, coefficients, wiring):
    """The peak detector's budgets at one corner, with the OTA's input and the hold at the highest AVC
    output, the upper pfet's leakage at the lowest, and a wiring capacitance on out1."""
    vb, highest, temperature = given.vb, given.highest, given.temperature
    stage = first_stage(corner, design, vb, highest)
    levels = charging(corner, design, vb, stage)
    margin, threshold = overdrive(corner, design, stage, levels[1])
    turn = turn_round(corner, design, vb, stage, levels, threshold, wiring)
    error, tail = follower_sigma(corner, design, vb, highest, coefficients)
    shortfall = follower_shortfall(corner, design, vb, highest, temperature)
    return Figures(stage, stage.ceiling, steered_share(stage), turn.vopa, margin, turn, zero_time(corner, design),
                   worst_leakage(corner, design, highest, shortfall, ERROR_SIGMAS * error, temperature),
                   upper_leakage(corner, design, vb, given.lowest), error, tail, branches(corner, design, vb, stage))


def check_figures(corner, design, vb, hold, temperature, idle):
    """What the prediction check compares with ngspice on the nominal netlist. With the hold forced to a
    level above the AVC's output, each branch's supply current (uA), the share of the tail that the fold
    keeps with the pair steered, and the hold node's leakage (pA, positive charging it); without mismatch
    the follower's only error is its shortfall near the top. With the hold forced low, so that the loop
    charges with the AVC at its idle output, out1 and vopa (V)."""
    stage = first_stage(corner, design, vb, hold)
    found = {name: value * 1e6 for name, value in branches(corner, design, vb, stage).items()}
    found["steered_share"] = steered_share(stage)
    shortfall = follower_shortfall(corner, design, vb, hold, temperature)
    found["leak_pa"] = sum(hold_leakage(corner, design, hold, shortfall, temperature).values()) * 1e12
    found["out1_charging_v"], found["vopa_charging_v"] = charging(corner, design, vb,
                                                                  first_stage(corner, design, vb, idle))
    return found


def droop(figures, design, passives):
    """Change of the held level over the droop time (V), from the net leakage."""
    return sum(figures.leakage.values()) * DROOP_TIME / passives.capacitor(design.hold_side, design.hold_count)


# INPUTS FROM THE OTHER CIRCUITS
# Each step takes the circuit's inputs at every corner: Vb (the replica's VGS, which every sink copies),
# the highest AVC output that the OTA must take, the lowest that the hold may keep, and the temperature.

@dataclass(frozen=True)
class Inputs:
    vb: float
    highest: float
    lowest: float
    temperature: float


# The follower's worst error is taken at three sigma. Leakage corners: fs is the fast pfet, sf the fast
# nfet.
ERROR_SIGMAS = 3
LEAKAGE_CORNERS = ("fs_hot", "sf_hot")


# NETLIST

SUBCIRCUIT = "peak_detector"
MODELS = {name: NFET for name in ("xbiasn", "xcascn", "xtail", "xina", "xinb", "xmira", "xmirb", "xsink", "xclamp",
                                   "xftail", "xfa", "xfb", "xfgate", "xcompload", "xinvn", "xrout1", "xrhold", "xravc")}
MODELS.update({name: PFET for name in ("xbiasp", "xcascp", "xsrca", "xsrcb", "xcasa", "xcasb", "xdrive", "xlimit",
                                       "xch1", "xch2", "xfma", "xfmb", "xcompare", "xinvp")})
MODELS["xzero"] = MODELS["xrquiet"] = "res_xhigh_po"


def subcircuit(design):
    d = design
    sink = d.m1_length
    return [
        f".subckt {SUBCIRCUIT} vdd vss avc_out rst nbias hold peak",
        "",
        "* BIAS BRANCHES",
        resistor("xrquiet", "nbias quiet", d.quiet_length),
        capacitor("xcquiet", "quiet vss", QUIET_SIDE),
        fet("xbiasn", "psrc quiet vss vss", NFET, sink),
        fet("xbiasp", "psrc psrc vdd vdd", PFET, SOURCE_LENGTH, d.diode_fingers),
        fet("xcascn", "pcas quiet vss vss", NFET, sink),
        fet("xcascp", "pcas pcas vdd vdd", PFET, SOURCE_LENGTH),
        "",
        "* FIRST STAGE",
        fet("xtail", "tail quiet vss vss", NFET, sink),
        fet("xina", "fa avc_out tail vss", NFET, d.pair_length, d.pair_fingers),
        fet("xinb", "fb charge tail vss", NFET, d.pair_length, d.pair_fingers),
        fet("xsrca", "fa psrc vdd vdd", PFET, SOURCE_LENGTH, d.source_fingers),
        fet("xsrcb", "fb psrc vdd vdd", PFET, SOURCE_LENGTH, d.source_fingers),
        fet("xcasa", "da pcas fa vdd", PFET, d.cascode_length),
        fet("xcasb", "out1 pcas fb vdd", PFET, d.cascode_length),
        fet("xmira", "da da vss vss", NFET, d.fold_length, d.fold_fingers),
        fet("xmirb", "out1 da vss vss", NFET, d.fold_length, d.fold_fingers),
        "",
        "* SECOND STAGE",
        fet("xdrive", "vopa out1 vdd vdd", PFET, d.drive_length),
        capacitor("xmiller", "vopa out1", MILLER_SIDE),
        fet("xclamp", "out1 out1 vopa vss", NFET, d.clamp_length),
        fet("xsink", "vopa quiet vss vss", NFET, sink, SINK_FINGERS),
        "",
        "* CHARGING STACK",
        fet("xlimit", "top psrc vdd vdd", PFET, SOURCE_LENGTH, d.limit_fingers),
        fet("xch1", "mid vopa top vdd", PFET, d.upper_length),
        fet("xch2", "charge vopa mid vdd", PFET, d.lower_length),
        resistor("xzero", "charge hold", d.zero_length),
        capacitor("xcs", "hold vss", d.hold_side, d.hold_count),
        "",
        "* MIDPOINT FOLLOWER",
        fet("xftail", "fsink quiet vss vss", NFET, d.follower_tail_length),
        fet("xfgate", "ftail sensed fsink vss", NFET, FOLLOWER_GATE_LENGTH),
        fet("xfa", "mg hold ftail vss", NFET, d.follower_length, d.follower_fingers),
        fet("xfb", "mid mid ftail vss", NFET, d.follower_length, d.follower_fingers),
        fet("xfma", "mg mg vdd vdd", PFET, d.follower_mirror_length, d.follower_fingers),
        fet("xfmb", "mid mg vdd vdd", PFET, d.follower_mirror_length, d.follower_fingers),
        "",
        "* PEAK OUTPUT",
        fet("xcompare", "sensed out1 vdd vdd", PFET, d.comparator_length),
        fet("xcompload", "sensed quiet vss vss", NFET, sink, SINK_FINGERS),
        fet("xinvp", "peak sensed vdd vdd", PFET, INVERTER_LENGTH),
        fet("xinvn", "peak sensed vss vss", NFET, INVERTER_LENGTH),
        "",
        "* RESET",
        fet("xrout1", "out1 rst vss vss", NFET, OUT1_RESET_LENGTH),
        fet("xrhold", "hold rst vss vss", NFET, d.reset_length),
        fet("xravc", "avc_out rst vss vss", NFET, AVC_RESET_LENGTH),
        ".ends",
    ]


def read(reader):
    """The peak detector's sizes in a netlist that the tool wrote."""
    s = SUBCIRCUIT
    for first, others in (("xina", ("xinb",)), ("xcasa", ("xcasb",)), ("xmira", ("xmirb",)),
                          ("xfa", ("xfb",)), ("xfma", ("xfmb",))):
        reader.same_length(s, first, others)
        for other in others:
            if reader.fingers(s, other) != reader.fingers(s, first):
                raise sized_netlist.DesignError(f"{reader.path}: {s} {other} and {first} differ in fingers")
    return dict(
        pair_length=reader.length(s, "xina"),
        pair_fingers=reader.fingers(s, "xina"),
        source_fingers=reader.fingers(s, "xsrca"),
        diode_fingers=reader.fingers(s, "xbiasp"),
        cascode_length=reader.length(s, "xcasa"),
        fold_length=reader.length(s, "xmira"),
        fold_fingers=reader.fingers(s, "xmira"),
        drive_length=reader.length(s, "xdrive"),
        clamp_length=reader.length(s, "xclamp"),
        upper_length=reader.length(s, "xch1"),
        lower_length=reader.length(s, "xch2"),
        limit_fingers=reader.fingers(s, "xlimit"),
        follower_length=reader.length(s, "xfa"),
        follower_fingers=reader.fingers(s, "xfa"),
        follower_mirror_length=reader.length(s, "xfma"),
        follower_tail_length=reader.length(s, "xftail"),
        zero_length=reader.resistor_length(s, "xzero"),
        hold_side=reader.square(s, "xcs"),
        hold_count=reader.fingers(s, "xcs"),
        comparator_length=reader.length(s, "xcompare"),
        reset_length=reader.length(s, "xrhold"),
        quiet_length=reader.resistor_length(s, "xrquiet"),
    )
