from dataclasses import dataclass, replace
from pathlib import Path

from quill_sizer import mismatch, mismatch_stage, sized_netlist, sizing
from quill_sizer import specification as specifications
from quill_sizer.block import layer_module
from quill_sizer.circuits import avc, bias, peak, peak_records, peak_sizing
from quill_sizer.devices import ModelError
from quill_sizer.mismatch_stage import MISMATCH_MARGIN, MISMATCH_SIGMAS, Spread, Stage, mismatch_margins
from quill_sizer.specification import tag
from quill_sizer.sizing import (RESISTOR_STEP, SHARED, TYPICAL, SizingError, corner_context, corner_contexts,
                                parallel, plain_table, record_sections, records_text, round_to, row_margins,
                                rst_table)
from quill_sizer.tables import TableError

# CIRCUITS
# The bias is sized first and feeds the AVC's replica, whose VGS is Vb. The AVC's M1 search takes the
# bias's reference curve and mirror ratio, and the mirror's length is chosen with the replica as its
# load. The peak detector comes last: its sinks copy the replica, and its OTA must take the AVC's
# highest output at every corner. All three use the same two devices. The AVC's mismatch stage moves
# the bias's and the AVC's matched devices; the peak detector's pairs are sized for its offset.

CIRCUITS = (bias, avc, peak)
MATCHED_CIRCUITS = (bias, avc)
DEVICES = {"nfet": "nfet_01v8_lvt", "pfet": "pfet_01v8_lvt"}
ROLES = {role: kind for circuit in MATCHED_CIRCUITS for role, kind in circuit.ROLES.items()}

checks = layer_module("detector_check", Path(__file__).resolve().parents[1])
check_plan, check_deck, probes = checks.check_plan, checks.check_deck, checks.probes


@dataclass(frozen=True)
class Design(avc.AvcSizes, bias.BiasSizes, peak.PeakSizes):
    pass


def placeholder(unit_length=2.0, mirror_length=8.0, mirror_fingers=5):
    return Design(unit_length=unit_length, reference_ratio=bias.REFERENCE_RATIO, reference_length=100.0,
                  mirror_length=mirror_length, mirror_fingers=mirror_fingers, output_fingers=2, leak_length=20.0,
                  sense_fingers=bias.SENSE_FINGERS, sense_length=1.0, kick_length=bias.KICK_LENGTH, m1_length=2.0,
                  m1_fingers=4, replica_fingers=1, bias_cap_side=20.0, bias_resistor_length=270.0, couple_side=20.0,
                  couple_count=2, load_length=60.0, drain_cap_side=27.0, drain_cap_count=3, filter_length=135.0,
                  filter_cap_side=28.0, **vars(peak_sizing.first_cut()))


def matched(design):
    """The device, fingers and length of each matched device."""
    found = {}
    for circuit in MATCHED_CIRCUITS:
        for role, kind in circuit.ROLES.items():
            fingers, length = circuit.role_size(design, role)
            found[role] = (DEVICES[kind], fingers, length)
    return found


def contexts_of(specification, pdk, table_folder, folder, jobs):
    return corner_contexts(specification, pdk, table_folder, folder, jobs, DEVICES, ROLES)


def context_of(specification, pdk, table_folder, folder, name):
    return corner_context(specification, pdk, table_folder, folder, name, DEVICES, ROLES)


def conditions_of(specification):
    return dict(specification.conditions, tones=tones(specification.conditions),
                temperatures={name: corner.temp for name, corner in specification.corners.items()})


def wiring_of(specification):
    return specification.budgets["gate_wiring_ff"] * 1e-15


# SPECIFICATION

ROWS = ("conversion_gain", "avc_headroom", "ripple", "frequency_flatness", "supply_current")
AVC_SAMPLED_ROWS = ("conversion_gain_mismatch", "avc_headroom_mismatch")
SAMPLED_ROWS = AVC_SAMPLED_ROWS + ("tracking_error_mismatch",)

# The tracking row's figure is a magnitude, whose spread folds about zero and reads low. The sigma check
# takes its samples from the row of our own that holds the signed error of the same runs.
SIGNED_ROWS = {"tracking_error_mismatch": "tracking_signed_mismatch"}

CONDITIONS = {
    "gain_amplitudes_mv": list,
    "gain_frequency_mhz": float,
    "headroom_amplitude_mv": float,
    "headroom_frequencies_mhz": list,
    "flatness_amplitude_mv": float,
    "flatness_frequencies_mhz": list,
    "ripple_amplitude_mv": float,
    "ripple_frequency_mhz": float,
    "small_amplitudes_mv": list,
    "settling_percent": float,
    "check_corners": list,
    "current_corner": str,
    "hold_level_v": float,
    "charging_level_v": float,
}

BUDGETS = {
    "top_gap_v": float,
    "typical_output_200m_v": float,
    "highpass_khz": float,
    "gate_loss_percent": float,
    "replica_tone_mv": float,
    "ripple_mv": float,
    "settling_us": float,
    "reference_ua": float,
    "replica_ua": float,
    "avc_ua": float,
    "startup_sense_ratio": float,
    "gate_wiring_ff": float,
    "offset_sigma_mv": float,
    "ceiling_gap_v": float,
    "overdrive_v": float,
    "hold_leakage_pa": float,
    "drift_mv": float,
    "hold_slope_mv_per_us": float,
    "hold_cap_least_pf": float,
    "hold_cap_most_pf": float,
    "peak_ua": float,
    "fold_share": float,
    "out1_wiring_ff": float,
    "turn_share": float,
}

# Figures that the tool predicts and checks at every condition, besides those of each small amplitude
FIGURES = ("out_idle_v", "cg_mv_per_db", "avc_min_v", "flatness_mv", "flatness_200m_mv", "ripple_mv", "settling_us",
           "i_reference_ua", "i_startup_ua", "i_replica_ua", "i_avc_ua", "i_ota_ua", "i_output_ua", "i_follower_ua",
           "steered_share", "leak_pa", "out1_charging_v", "vopa_charging_v")


def figure_names(conditions):
    names = list(FIGURES)
    for amplitude in conditions["small_amplitudes"]:
        names += [f"out_{tag(amplitude, 1e3)}m_v", f"drop_{tag(amplitude, 1e3)}m_mv"]
    names.append(f"out_{tag(conditions['gain_amplitudes'][1], 1e3)}m_v")
    return names


def tones(conditions):
    """Every (amplitude, frequency) at which the AVC is predicted, in volts and hertz."""
    c = conditions
    gain = c["gain_frequency"]
    found = {(amplitude, gain) for amplitude in c["gain_amplitudes"] + c["small_amplitudes"]}
    found |= {(c["headroom_amplitude"], frequency) for frequency in c["headroom_frequencies"]}
    found |= {(amplitude, frequency) for amplitude in (c["flatness_amplitude"], c["headroom_amplitude"])
              for frequency in c["flatness_frequencies"]}
    found.add((c["ripple_amplitude"], c["ripple_frequency"]))
    return sorted(found)


def sigma_rows(specification):
    """The mismatch rows whose samples the sigma check reads, each under the name of the row that holds
    them in the sign-off's values table."""
    return {SIGNED_ROWS.get(name, name): row for name, row in specification.sampled.items()}


def corners_named(conditions):
    return conditions["check_corners"] + [conditions["current_corner"]]


def conditions(path, raw):
    """The block file's conditions in volts, hertz and fractions."""
    for key in ("gain_amplitudes_mv", "flatness_frequencies_mhz"):
        if len(raw[key]) != 2:
            raise specifications.SpecificationError(f"{path}: key 'conditions.{key}' must hold two values")
    for key in ("check_corners",):
        if not all(isinstance(value, str) for value in raw[key]):
            raise specifications.SpecificationError(f"{path}: key 'conditions.{key}' must hold corner names")
    for key, value in raw.items():
        if isinstance(value, list) and key != "check_corners":
            if not all(isinstance(number, float) and number > 0 for number in value):
                raise specifications.SpecificationError(f"{path}: key 'conditions.{key}' must hold positive numbers")
        elif isinstance(value, float) and value <= 0:
            raise specifications.SpecificationError(f"{path}: key 'conditions.{key}' must be positive")
    low, high = raw["gain_amplitudes_mv"]
    if low >= high:
        raise specifications.SpecificationError(f"{path}: key 'conditions.gain_amplitudes_mv' must rise")
    return {
        "gain_amplitudes": [low * 1e-3, high * 1e-3],
        "gain_frequency": raw["gain_frequency_mhz"] * 1e6,
        "headroom_amplitude": raw["headroom_amplitude_mv"] * 1e-3,
        "headroom_frequencies": [value * 1e6 for value in raw["headroom_frequencies_mhz"]],
        "flatness_amplitude": raw["flatness_amplitude_mv"] * 1e-3,
        "flatness_frequencies": [value * 1e6 for value in raw["flatness_frequencies_mhz"]],
        "ripple_amplitude": raw["ripple_amplitude_mv"] * 1e-3,
        "ripple_frequency": raw["ripple_frequency_mhz"] * 1e6,
        "small_amplitudes": [value * 1e-3 for value in raw["small_amplitudes_mv"]],
        "settling_fraction": raw["settling_percent"] / 100,
        "check_corners": raw["check_corners"],
        "current_corner": raw["current_corner"],
        "hold_level": raw["hold_level_v"],
        "charging_level": raw["charging_level_v"],
    }


def avc_rows(specification):
    """The specification with only the AVC's mismatch rows, which the AVC's mismatch stage closes."""
    return replace(specification, sampled={name: row for name, row in specification.sampled.items()
                                           if name in AVC_SAMPLED_ROWS})


# OPERATING POINT AND FIGURES

def operating(corner, design):
    """The bias with the replica as its load."""
    return bias.operating(corner, design, lambda current: avc.replica_vgs(corner, design, current))


def _solved(corner, design):
    try:
        return operating(corner, design)
    except (TableError, ValueError) as error:
        raise ModelError(f"{corner.name}: {error}") from None


def loads_of(corner, design, state, conditions):
    """The peak detector's loads on the AVC's nodes."""
    try:
        return avc.Loads(*peak.loads(corner, design, state.vb, conditions["hold_level"]))
    except (TableError, ValueError) as error:
        raise ModelError(f"{corner.name}: {error}") from None


def predict(corner, design, conditions, gate_wiring=0.0, whole=True):
    """Every predicted figure of the detector at one corner, with the peak detector's loads on the AVC.
    Without whole, only the AVC's and the bias's, which is what the steps before the peak detector need."""
    state = _solved(corner, design)
    figures, detail = avc.predict(corner, design, state, conditions, gate_wiring, loads_of(corner, design, state,
                                                                                         conditions))

    # Supply branches last, in the order of the supply budget
    branches = bias.figures(corner, design, state)
    branches["i_avc_ua"] = figures.pop("i_avc_ua")
    figures.update(branches)
    if whole:
        figures.update(peak.check_figures(corner, design, state.vb, conditions["hold_level"],
                                          conditions["temperatures"][corner.name], figures["out_idle_v"]))
    return figures, dict(detail, bias=state)


def row_figures(corner, design, conditions, gate_wiring=0.0):
    """The figures of the mismatch rows at one corner."""
    state = _solved(corner, design)
    return avc.row_figures(corner, design, state, conditions, gate_wiring, loads_of(corner, design, state, conditions))


def predict_all(contexts, design, specification, wiring, jobs=1, whole=False):
    SHARED.update(contexts=contexts, design=design, specification=specification, wiring=wiring, whole=whole)
    return dict(zip(contexts, parallel(_predict, list(contexts), jobs)))


def _predict(name):
    return predict(SHARED["contexts"][name], SHARED["design"], conditions_of(SHARED["specification"]),
                   SHARED["wiring"], SHARED["whole"])[0]


def avc_spread_at(context, design, specification, coefficients, jobs=1):
    """Sigma of the AVC's mismatch rows' figures at a corner, from the kit's coefficients."""
    conditions, wiring = conditions_of(specification), wiring_of(specification)
    sigmas = mismatch_stage.role_sigmas(matched(design), coefficients, mismatch.device_sigma)
    return mismatch_stage.predict_spread(
        context, lambda corner: row_figures(corner, design, conditions, wiring), sigmas, jobs)


def spread_at(context, design, specification, coefficients, jobs=1):
    """Sigma of every mismatch row's figure at a corner: the AVC's, and the tracking error's, which is the
    OTA's offset at the hold level."""
    found = avc_spread_at(context, design, specification, coefficients, jobs)
    stage = peak.first_stage(context, design, operating(context, design).vb, specification.conditions["hold_level"])
    offset, parts = peak.offset_sigma(stage, design, coefficients)
    found.sigma["tracking_mv"] = offset * 1e3
    return found


def highest_outputs(contexts, design, figures, specification, coefficients, jobs):
    """The highest AVC output that the OTA must take at each corner: the output at the smallest gain
    amplitude there, raised by MISMATCH_SIGMAS sigma of its spread at tt_room, which stands
    for the AVC's highest sample."""
    conditions, wiring = conditions_of(specification), wiring_of(specification)
    name = f"out_{tag(conditions['gain_amplitudes'][0], 1e3)}m_v"
    sigmas = mismatch_stage.role_sigmas(matched(design), coefficients, mismatch.device_sigma)
    found = mismatch_stage.predict_spread(
        contexts[TYPICAL], lambda corner: {name: predict(corner, design, conditions, wiring, False)[0][name]},
        sigmas, jobs)
    sigma = found.sigma[name]
    return {corner: values[name] + MISMATCH_SIGMAS * sigma for corner, values in figures.items()}, sigma


# BUDGETS

def corner_problem(figures, specification):
    """The first corner row that a design misses, or the first branch over its supply budget."""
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


def peak_problem(peak_figures, budgets, current_corner):
    """The first of the peak detector's budgets that a corner misses, from the tables."""
    for name, found in peak_figures.items():
        if found.steered < budgets["fold_share"]:
            return f"the fold keeps {found.steered * 100:.0f} % of the tail at {name} with the pair steered, below " \
                   f"{budgets['fold_share'] * 100:g} %"
        if found.ceiling - found.stage.vin < budgets["ceiling_gap_v"]:
            return f"the OTA's ceiling {found.ceiling:.3f} V at {name} is within {budgets['ceiling_gap_v']:g} V of " \
                   f"the highest AVC output {found.stage.vin:.3f} V"
        if found.overdrive < budgets["overdrive_v"]:
            return f"the charging pfet's overdrive {found.overdrive * 1e3:.0f} mV at {name} is below " \
                   f"{budgets['overdrive_v'] * 1e3:g} mV"
        if found.turn.time > budgets["turn_share"] * found.zero_time:
            return f"the loop's turn-round {found.turn.time * 1e6:.2f} us at {name} exceeds " \
                   f"{budgets['turn_share']:g} of Rz Cs ({found.zero_time * 1e6:.2f} us)"
    for name in peak.LEAKAGE_CORNERS:
        total = sum(abs(value) for value in peak_figures[name].leakage.values())
        if total > budgets["hold_leakage_pa"] * 1e-12:
            return f"the hold node leaks {total * 1e12:.1f} pA at {name}, over {budgets['hold_leakage_pa']:g} pA"
    current = sum(peak_figures[current_corner].branches.values())
    if current > budgets["peak_ua"] * 1e-6:
        return f"the OTA, follower and output draw {current * 1e6:.3f} uA at {current_corner}, over " \
               f"{budgets['peak_ua']:g} uA"
    return ""


# RL RE-CENTRED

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
            shifted = scaled_by_load(figures[TYPICAL], spread, factor, vdd[TYPICAL])
            margin = min(margin, min(mismatch_margins(shifted, specification).values()) - MISMATCH_MARGIN)
        return margin

    return sizing.recentre(worst)


def scaled_by_load(typical, spread, factor, vdd):
    nominal = {"cg_mv_per_db": typical["cg_mv_per_db"] * factor,
               "avc_min_v": vdd - factor * (vdd - typical["avc_min_v"])}
    sigma = {name: value * factor for name, value in spread.sigma.items()}
    return Spread(nominal, sigma, spread.parts)


# MISMATCH MOVES

def upsizing_moves(design):
    """The next larger size of each group of matched devices, where one is allowed. The replica grows by
    doubling its fingers with the mirror's output, so that it keeps M1's current density; the output
    stays no wider than the diode."""
    moves = {}
    longer = [length for length in bias.UNIT_LENGTHS if length > design.unit_length]
    if longer:
        moves["reference pair"] = design.but(unit_length=longer[0])
    longer = [length for length in bias.MIRROR_LENGTHS if length > design.mirror_length]
    if longer:
        moves["mirror"] = design.but(mirror_length=longer[0])
    if 2 * design.replica_fingers <= design.m1_fingers and 2 * design.output_fingers <= design.mirror_fingers:
        moves["replica"] = design.but(replica_fingers=2 * design.replica_fingers,
                                      output_fingers=2 * design.output_fingers)
    return moves


def spread_line(prefix, spread, specification):
    margins = mismatch_margins(spread, specification)
    return (f"{prefix}: sigma {spread.sigma['cg_mv_per_db']:.2f} mV/dB and {spread.sigma['avc_min_v'] * 1e3:.1f} mV "
            f"at tt_room, margins " + ", ".join(f"{name} {value * 100:+.1f} %" for name, value in margins.items()))


# SIZING

def size(specification, pdk, table_folder, folder, jobs=1, report=print):
    # The AVC's steps and its mismatch stage close the AVC's mismatch rows only
    specification = avc_rows(specification)
    contexts = contexts_of(specification, pdk, table_folder, folder, jobs)
    typical = contexts[TYPICAL]
    budgets, conditions = specification.budgets, specification.conditions
    current_corner = conditions["current_corner"]

    # START-UP STACK
    chain = bias.pull_up(contexts, placeholder().but(leak_length=bias.LEAK_LENGTH))
    report(f"size: start-up stack {min(chain.values()) * 1e9:.0f} nA to {max(chain.values()) * 1e9:.0f} nA")

    # REFERENCE TARGET AND M1
    curves = {}

    def curve(unit_length):
        if unit_length not in curves:
            curves[unit_length] = bias.reference_curves(contexts, placeholder(unit_length, 8.0, 5), jobs)
        return curves[unit_length]

    def search(unit_length):
        reference = curve(unit_length)
        target = bias.reference_target(reference, contexts, chain[current_corner], budgets, current_corner)
        return reference, avc.search_m1(contexts, reference, specification,
                                        lambda replica: bias.mirror_ratio(replica, target), report, jobs)

    reference, ranked = search(2.0)
    unit_scores = {}
    for unit_length in bias.UNIT_LENGTHS:
        trial = curve(unit_length)
        best = ranked[0]
        candidate = avc.Candidate(best.length, best.gm_id, best.units, best.replica_current, mirror=best.mirror)
        screened = avc.screen(candidate, contexts, trial, specification, best.mirror[1] / best.mirror[0])
        unit_scores[unit_length] = screened.margin
    unit_length = max(unit_scores, key=lambda length: (unit_scores[length], -length))
    if unit_length != 2.0:
        reference, ranked = search(unit_length)
    m1 = ranked[0]
    report(f"size: M1 {avc.REPLICA_SHARE * m1.units} x 1/{m1.length:g} um at gm/ID {m1.gm_id:g}, "
           f"unit length {unit_length:g} um, screened margin {m1.margin * 100:.1f} %")

    # MIRROR
    diode, output = m1.mirror
    reference_current = m1.replica_current * diode / output
    trials = {}
    for length in bias.MIRROR_LENGTHS:
        trial = placeholder(unit_length, length, diode).but(output_fingers=output, m1_length=m1.length,
                                                             m1_fingers=avc.REPLICA_SHARE * m1.units,
                                                             replica_fingers=m1.units)
        ohms = bias.reference_resistance(typical, trial, reference_current)[0]
        trials[length] = trial.but(reference_length=typical.passives.resistor_length(ohms))
    mirror_length, mirror_notes = bias.choose_mirror(contexts, trials, operating)

    design = placeholder(unit_length, mirror_length, diode).but(
        output_fingers=output, leak_length=bias.LEAK_LENGTH, m1_length=m1.length,
        m1_fingers=avc.REPLICA_SHARE * m1.units, replica_fingers=m1.units,
        load_length=round_to(typical.passives.resistor_length(m1.load), RESISTOR_STEP))
    report(f"size: mirror {diode}:{output} at L {mirror_length:g} um")
    design, figures, notes = complete(contexts, design, reference_current, chain, specification, jobs, report)

    # MISMATCH
    coefficients = mismatch.read(table_folder, pdk)
    stage = Stage(
        spread_of=lambda trial: avc_spread_at(typical, trial, specification, coefficients, jobs),
        complete=lambda trial, spread: complete(contexts, trial, reference_current, chain, specification, jobs,
                                                lambda line: None, spread),
        moves=upsizing_moves,
        problem=lambda found: corner_problem(found, specification),
        matched=matched,
        describe=lambda prefix, spread: spread_line(prefix, spread, specification),
        free_step="load")
    design, figures, notes, spread, steps = mismatch_stage.size_for_mismatch(stage, design, figures, notes,
                                                                            specification, report)
    corner_spreads = mismatch_stage.worst_corner_spreads(
        contexts, design, figures, specification,
        lambda context, trial: avc_spread_at(context, trial, specification, coefficients, jobs))

    # PEAK DETECTOR
    highest, highest_sigma = highest_outputs(contexts, design, figures, specification, coefficients, jobs)
    inputs = {name: peak.Inputs(operating(corner, design).vb, highest[name], figures[name]["avc_min_v"],
                                specification.corners[name].temp)
              for name, corner in contexts.items()}
    lowest = min(frequency for _, frequency in tones(specification.conditions))
    out1_wiring = budgets["out1_wiring_ff"] * 1e-15
    design, peak_notes = peak_sizing.size(contexts, design, inputs, budgets, coefficients, report, lowest, out1_wiring)
    peak_figures = {name: peak.predict(corner, design, inputs[name], coefficients, out1_wiring)
                    for name, corner in contexts.items()}
    problem = peak_problem(peak_figures, budgets, current_corner)
    if problem:
        raise SizingError(f"the peak detector misses a budget: {problem}")
    figures = predict_all(contexts, design, specification, wiring_of(specification), jobs, whole=True)
    for line in final_lines(design):
        report(line)

    notes.update(chain=chain, ranked=ranked, unit_scores=unit_scores, m1=m1, reference_current=reference_current,
                 mirror_notes=mirror_notes, spread=spread, steps=steps, corner_spreads=corner_spreads,
                 peak=peak_notes, peak_inputs=inputs, peak_figures=peak_figures, highest_sigma=highest_sigma)
    return design, figures, notes, contexts


def complete(contexts, design, reference_current, chain, specification, jobs, report, spread=None):
    """Everything after M1, the unit and the mirror are set: Rref, the start-up sense, Cc, the bias
    network, the filter and RL re-centred on the full prediction."""
    typical = contexts[TYPICAL]
    budgets = specification.budgets
    design = design.but(reference_length=bias.reference_resistor(typical, design, reference_current))

    # START-UP SENSE
    sense_length, sense_options = bias.sense_options(contexts, design, chain, budgets)
    design = design.but(sense_fingers=sense_options[sense_length][0], sense_length=sense_length)
    report(f"size: Rref {design.reference_length:g} um, start-up sense {design.sense_fingers} x 1/{sense_length:g} um")

    # COUPLING AND BIAS NETWORK
    state = operating(typical, design)
    count, side, gate, wanted = avc.coupling(typical, design, state, budgets)
    design = design.but(couple_side=side, couple_count=count)
    options, least_length = avc.bias_network(contexts, design, state, specification)
    _, bias_length, bias_side = options[0]
    design = design.but(bias_resistor_length=bias_length, bias_cap_side=bias_side)
    report(f"size: Cc {count} x {side:g} um, Rb {bias_length:g} um, Cb {bias_side:g} um")

    # FILTER
    wiring = wiring_of(specification)
    (_, design, filter_ratio, filter_settling), filter_rejected, ripple_corner, settling_corner = \
        avc.filter_sections(contexts, design, specification, wiring, operating)
    report(f"size: filter Cd {design.drain_cap_count} x {design.drain_cap_side:g} um, Rf {design.filter_length:g} um, "
           f"Cf {design.filter_cap_side:g} um")

    # RL RE-CENTRED ON THE FULL PREDICTION
    figures = predict_all(contexts, design, specification, wiring, jobs)
    factor = recentre(figures, specification, spread)
    first_load = design.load_length
    design = design.but(load_length=round_to(typical.passives.resistor_length(
        typical.passives.resistor(design.load_length) * factor), RESISTOR_STEP))
    figures = predict_all(contexts, design, specification, wiring, jobs)
    report(f"size: RL {first_load:g} um re-centred to {design.load_length:g} um on the full prediction")

    notes = dict(sense_options=sense_options, gate=gate, wanted=wanted, options=options, least_length=least_length,
                 filter=(filter_ratio, filter_settling, filter_rejected, ripple_corner, settling_corner),
                 first_load=first_load)
    return design, figures, notes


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
        f"size:   OTA pair {d.pair_fingers} x 1/{d.pair_length:g} um, sources {d.source_fingers} fingers over a diode "
        f"of {d.diode_fingers}, fold {d.fold_fingers} x 1/{d.fold_length:g} um, cascodes 1/{d.cascode_length:g} um, "
        f"second stage 1/{d.drive_length:g} um",
        f"size:   stack 1/{d.upper_length:g} um over 1/{d.lower_length:g} um, limit {d.limit_fingers} fingers, "
        f"follower {d.follower_fingers} x 1/{d.follower_length:g} um, Cs {d.hold_count} x {d.hold_side:g} um, "
        f"Rz {d.zero_length:g} um",
    ]


# DECISION RECORDS

def decision_records(design, figures, notes, contexts, specification):
    """The AVC's records, then the bias's."""
    margins = row_margins(figures, specification)
    state = operating(contexts[TYPICAL], design)

    def steps_text(group, before):
        return mismatch_stage.steps_text(notes["steps"], group, before)

    def part_text(roles):
        return avc.part_text(notes["spread"], roles)

    return (avc.records(design, figures, notes, contexts, specification, margins, state, steps_text, part_text)
            + bias.records(design, figures, notes, contexts, specification, state, steps_text, part_text)
            + peak_records.records(design, notes, contexts, specification.budgets))


def mismatch_table(notes, specification):
    """Rows of the mismatch stage's steps and of each row's worst corner less three sigma."""
    steps = []
    for name, design, spread, _ in notes["steps"]:
        margins = mismatch_margins(spread, specification)
        steps.append([name, f"{mismatch_stage.gate_area(matched(design)):.1f}", f"{spread.sigma['cg_mv_per_db']:.2f}",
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


def mismatch_text(notes, specification):
    (step_titles, steps), (corner_titles, corners) = mismatch_table(notes, specification)
    return "\n".join(plain_table(step_titles, steps) + [""] + plain_table(corner_titles, corners))


def mismatch_rst(notes, specification):
    (step_titles, steps), (corner_titles, corners) = mismatch_table(notes, specification)
    return ["Mismatch", "--------", "",
            "Sigma is predicted at tt_room from the kit's threshold coefficients, each finger drawn apart as",
            "in the extracted netlist. A row's margin takes its worst sample as the nominal less "
            f"{MISMATCH_SIGMAS:g} sigma,",
            f"and the matched devices are enlarged until both margins reach {MISMATCH_MARGIN * 100:.0f} percent.",
            ""] + rst_table(step_titles, steps) + [
            "", "Each binding row at its worst corner, less three sigma predicted there:", ""] + \
        rst_table(corner_titles, corners) + [""]


def peak_text(notes):
    return "\n".join(["peak detector budgets, from the tables", *plain_table(
        peak_records.BUDGET_COLUMNS, peak_records.budget_rows(notes["peak_figures"]))])


def peak_rst(notes):
    return ["Peak detector budgets", "---------------------", "",
            "The OTA's budgets at each corner from the tables, with its input at the highest AVC output there, "
            "raised by the AVC's spread over mismatch. The leakage is that into the hold node with the follower "
            "three sigma off, and the current is that of the OTA, the follower and the output stage.", "",
            *rst_table(peak_records.BUDGET_COLUMNS, peak_records.budget_rows(notes["peak_figures"])), ""]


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
    lines += record_sections(records)
    lines += ["Predicted figures", "-----------------", ""]
    widths = [9] + [max(len(title), 8) for _, title, _ in avc.FIGURE_COLUMNS]
    rule = "  ".join("=" * width for width in widths)
    lines += [rule, "  ".join(title.ljust(width) for title, width in
                             zip(["Corner"] + [title for _, title, _ in avc.FIGURE_COLUMNS], widths)).rstrip(), rule]
    for name, values in figures.items():
        cells = [name] + [form.format(values[key]) for key, _, form in avc.FIGURE_COLUMNS]
        lines.append("  ".join(cell.ljust(width) for cell, width in zip(cells, widths)).rstrip())
    lines += [rule, ""]

    lines += list(mismatch_lines)
    lines += ["Output against amplitude", "------------------------", "",
              "The predicted AVC output (V) at the gain's frequency, with the wiring budget at M1's gate.", ""]
    widths = [9] + [max(len(name), 7) for name in sweep]
    rule = "  ".join("=" * width for width in widths)
    lines += [rule, "  ".join(title.ljust(width) for title, width in
                             zip(["Amplitude"] + list(sweep), widths)).rstrip(), rule]
    for index, amplitude in enumerate(avc.SWEEP_AMPLITUDES):
        cells = [f"{amplitude * 1e3:.0f} mV"] + [f"{values[index]:.3f}" for values in sweep.values()]
        lines.append("  ".join(cell.ljust(width) for cell, width in zip(cells, widths)).rstrip())
    lines += [rule, ""]
    return "\n".join(lines)


def outputs(design, figures, notes, contexts, specification, source):
    """The printed report, the netlist and the design note of a sized detector."""
    records = decision_records(design, figures, notes, contexts, specification)
    sweep = avc.amplitude_sweep(contexts, design, specification, wiring_of(specification), operating)
    avc_specification = avc_rows(specification)
    printed = "\n".join([records_text(records), avc.figures_text(figures), "", mismatch_text(notes, avc_specification),
                         "", peak_text(notes), "", avc.sweep_text(sweep)])
    return printed, text(design, source), records_rst(records, figures, sweep, source,
                                                      mismatch_rst(notes, avc_specification) + peak_rst(notes))


# NETLIST

def text(design, source):
    lines = [f"* Detector, written by quill-sizer size detector from {source}. Do not edit: size again.", ""]
    for circuit in CIRCUITS:
        lines += circuit.subcircuit(design) + [""]
    lines += [
        ".subckt detector vdd vss in rst avc_out hold peak",
        "xbias vdd vss ibias bias",
        "xavc vdd vss in ibias avc_out avc",
        f"xpeak vdd vss avc_out rst ibias hold peak {peak.SUBCIRCUIT}",
        ".ends",
    ]
    return "\n".join(lines) + "\n"


def read(path):
    """The design of a detector netlist, so that a netlist can be predicted as it stands."""
    reader = sized_netlist.Reader(path, {name: model for circuit in CIRCUITS for name, model in circuit.MODELS.items()})
    for circuit in CIRCUITS:
        reader.subcircuit(circuit.SUBCIRCUIT)
    sizes = {}
    for circuit in CIRCUITS:
        sizes.update(circuit.read(reader))
    design = Design(**sizes)
    reader.same_as_written(text(design, ""))
    return design
