import itertools
import math

from quill_sizer import mismatch
from quill_sizer.circuits.peak import (ERROR_SIGMAS, FINGER, LEAKAGE_CORNERS, QUIET_ATTENUATION, SINK_FINGERS,
                                       SOURCE_LENGTH, SWEEP_TIME, PeakSizes, body, charging,
                                       conductance_ratio, current, diode_vgs, first_stage, follower_shortfall,
                                       follower_sigma, gate_for, hold_leakage, limit_current, offset_pairs,
                                       offset_sigma, overdrive, quiet_capacitance, sink_current, steered_share,
                                       turn_round, upper_leakage, worst_leakage)
from quill_sizer.devices import ModelError
from quill_sizer.sizing import RESISTOR_STEP, TYPICAL, SizingError, round_to, squares

# SEARCH RANGES

PAIR_LENGTHS = (2.0, 4.0, 8.0, 16.0)
PAIR_FINGERS = (1, 2, 4, 8)
SOURCE_FINGERS = (1, 2, 3, 4, 6, 8)
DIODE_FINGERS = (1, 2, 3, 4, 6, 8)
FOLD_LENGTHS = (8.0, 12.0, 16.0, 20.0)
FOLD_FINGERS = (1, 2, 4)
CASCODE_LENGTHS = (0.5, 1.0, 2.0, 4.0)
DRIVE_LENGTHS = (1.0, 2.0, 4.0, 8.0)
CLAMP_LENGTHS = (0.5, 1.0, 2.0, 4.0, 8.0)
UPPER_LENGTHS = (2.0, 4.0, 8.0, 16.0)
LOWER_LENGTHS = (4.0, 8.0, 16.0, 20.0)
FOLLOWER_LENGTHS = (2.0, 4.0, 8.0, 16.0)
FOLLOWER_MIRROR_LENGTHS = (4.0, 8.0, 16.0)
FOLLOWER_FINGERS = (1, 2, 4, 8)
FOLLOWER_TAIL_LENGTHS = (2.4, 4.0, 8.0, 16.0)
RESET_LENGTHS = (1.0, 2.0, 4.0, 8.0, 16.0)
COMPARATOR_LENGTHS = (2.0, 4.0, 8.0, 16.0)

# The follower's own error, from the upper pfet's leakage, stays within this (V). The comparator's pfet
# carries at most this share of its load while the loop charges.
FOLLOWER_OWN_ERROR = 0.002
COMPARATOR_SHARE = 1 / 3


def first_cut():
    return PeakSizes(pair_length=4.0, pair_fingers=4, source_fingers=4, diode_fingers=4, cascode_length=1.0,
                     fold_length=20.0, fold_fingers=2, drive_length=2.0, clamp_length=1.0, upper_length=4.0,
                     lower_length=4.0, limit_fingers=8, follower_length=2.0, follower_fingers=1,
                     follower_mirror_length=4.0, follower_tail_length=8.0, zero_length=100.0, hold_side=22.0,
                     hold_count=2, comparator_length=8.0, reset_length=4.0, quiet_length=300.0)


def _offset_parts(corner, design, stage, coefficients, pair_gm):
    """Each pair's part of the offset at the currents of a first stage, for a trial design."""
    n, p = corner.nfet, corner.pfet
    d = design
    vgs = gate_for(n, d.pair_length, stage.tail_current / 2, max(stage.fold - stage.tail, 0.05),
                   body(n, stage.tail), d.pair_fingers, "OTA pair")
    source_vsg = diode_vgs(p, stage.unit, FINGER * d.diode_fingers, SOURCE_LENGTH)
    fold_vgs = diode_vgs(n, stage.fold_current, FINGER * d.fold_fingers, d.fold_length)
    gm_id = {"pair": conductance_ratio(n, d.pair_length, vgs, stage.fold - stage.tail),
             "sources": conductance_ratio(p, SOURCE_LENGTH, source_vsg, corner.vdd - stage.fold),
             "fold mirror": conductance_ratio(n, d.fold_length, fold_vgs, fold_vgs)}
    currents = {"pair": stage.tail_current / 2, "sources": stage.source_current, "fold mirror": stage.fold_current}
    gm = gm_id["pair"] * currents["pair"] if pair_gm is None else pair_gm
    parts = {}
    for name, (device, fingers, length) in offset_pairs(design).items():
        relative = mismatch.device_sigma(coefficients[device], FINGER, length, fingers).current(gm_id[name])
        parts[name] = math.sqrt(2.0) * relative * currents[name] / gm
    return parts, gm_id


def source_options(contexts, design, inputs, least):
    """Fingers of the sources and of their bias diode whose sources carry more than the tail by at least a
    share of it at every corner, each with its stage at tt_room, and the worst share of those that fall
    short, with its corner."""
    kept, short = {}, {}
    for fingers in itertools.product(SOURCE_FINGERS, DIODE_FINGERS):
        trial = design.but(source_fingers=fingers[0], diode_fingers=fingers[1])
        try:
            stages = {name: first_stage(corner, trial, inputs[name].vb, inputs[name].highest)
                      for name, corner in contexts.items()}
        except ModelError as error:
            short[fingers] = (-math.inf, str(error))
            continue
        shares = {name: steered_share(stage) for name, stage in stages.items()}
        corner = min(shares, key=shares.get)
        if shares[corner] < least:
            short[fingers] = (shares[corner], corner)
        else:
            kept[fingers] = stages[TYPICAL]
    return kept, short


def offset_step(contexts, design, inputs, coefficients, budget, least_share):
    """The fewest fingers of pair, sources, their diode and fold mirror, then the least gate area, whose
    offset sigma meets the budget, among sources that keep the fold on when the pair steers its whole
    tail. Each finger is a device that the benches evaluate on the extracted netlist. The pair is scored
    on the first cut's currents and the rest on those of their sources, and the chosen design is then
    solved whole."""
    corner, given = contexts[TYPICAL], inputs[TYPICAL]
    vb, vin = given.vb, given.highest
    sources, short = source_options(contexts, design, inputs, least_share)
    if not sources:
        best = max(short.values(), key=lambda found: found[0])
        raise SizingError(f"no sources in the search keep {least_share * 100:g} % of the tail in the fold at "
                          f"every corner: the best keeps {best[0] * 100:.0f} % at {best[1]}")
    stage = first_stage(corner, design, vb, vin)
    pairs = {}
    for length in PAIR_LENGTHS:
        for fingers in PAIR_FINGERS:
            trial = design.but(pair_length=length, pair_fingers=fingers)
            parts, gm_id = _offset_parts(corner, trial, stage, coefficients, None)
            pairs[(length, fingers)] = (parts["pair"], gm_id["pair"] * stage.tail_current / 2)
    options = []
    for (length, fingers), (pair_part, pair_gm) in pairs.items():
        for (source_fingers, diode_fingers), source_stage in sources.items():
            for fold_length in FOLD_LENGTHS:
                for fold_fingers in FOLD_FINGERS:
                    trial = design.but(pair_length=length, pair_fingers=fingers, source_fingers=source_fingers,
                                       diode_fingers=diode_fingers, fold_length=fold_length,
                                       fold_fingers=fold_fingers)
                    parts, _ = _offset_parts(corner, trial, source_stage, coefficients, pair_gm)
                    sigma = math.sqrt(pair_part ** 2 + parts["sources"] ** 2 + parts["fold mirror"] ** 2)
                    devices = 2 * fingers + 2 * source_fingers + diode_fingers + 2 * fold_fingers
                    area = FINGER * (2 * fingers * length + (2 * source_fingers + diode_fingers) * SOURCE_LENGTH
                                     + 2 * fold_fingers * fold_length)
                    options.append((devices, area, sigma, trial))
    meeting = sorted((option for option in options if option[2] <= budget), key=lambda option: option[:3])
    if not meeting:
        least = min(options, key=lambda option: option[2])
        raise SizingError(f"no OTA in the search meets the offset budget of {budget * 1e3:g} mV: the least sigma "
                          f"is {least[2] * 1e3:.2f} mV")
    chosen = meeting[0][3]
    stage = first_stage(corner, chosen, vb, vin)
    sigma, parts = offset_sigma(stage, chosen, coefficients)
    rejected = [option for option in sorted(options, key=lambda option: option[:3]) if option[2] > budget]
    return chosen, sigma, parts, len(options), meeting[1:4], rejected[:3], short


def ceiling_margins(contexts, design, inputs, gap):
    """Margin of the input ceiling over the highest AVC output plus the gap, and of the sources' VDS over
    their saturation, at each corner (V)."""
    found = {}
    for name, corner in contexts.items():
        given = inputs[name]
        stage = first_stage(corner, design, given.vb, given.highest)
        found[name] = (stage.ceiling - given.highest - gap, corner.vdd - stage.fold - stage.saturation["sources"])
    return found


def cascode_step(contexts, design, inputs, gap):
    """The cascode length with the largest least margin of the ceiling and the sources' saturation."""
    scores = {}
    for length in CASCODE_LENGTHS:
        try:
            margins = ceiling_margins(contexts, design.but(cascode_length=length), inputs, gap)
        except ModelError as error:
            scores[length] = -math.inf, str(error)
            continue
        scores[length] = min(min(margin) for margin in margins.values()), margins
    chosen = max(scores, key=lambda length: (scores[length][0], -length))
    if scores[chosen][0] < 0:
        raise SizingError(f"no cascode length keeps the OTA's ceiling {gap * 1e3:g} mV above the highest AVC "
                          f"output with its sources saturated: the best misses by {-scores[chosen][0] * 1e3:.0f} mV")
    return chosen, scores


def second_stage(contexts, design, inputs, wiring):
    """The lower pfet's overdrive while the loop charges and the charge that turns the stack off, at
    each corner."""
    found = {}
    for name, corner in contexts.items():
        given = inputs[name]
        stage = first_stage(corner, design, given.vb, given.highest)
        levels = charging(corner, design, given.vb, stage)
        margin, threshold = overdrive(corner, design, stage, levels[1])
        found[name] = (margin, turn_round(corner, design, given.vb, stage, levels, threshold, wiring).charge)
    return found


def drive_step(contexts, design, inputs, budget, wiring):
    """The shortest second-stage pfet, which loads out1 least, and with it the clamp that leaves the least
    charge to move at turn-round, whose vopa while the loop charges gives the stack's lower pfet the
    overdrive at every corner. A shorter clamp lifts vopa nearer to where the stack turns off, and a
    longer one leaves the lower pfet more overdrive."""
    scores = {}
    for length in DRIVE_LENGTHS:
        meeting = {}
        for clamp in CLAMP_LENGTHS:
            trial = design.but(drive_length=length, clamp_length=clamp)
            try:
                found = second_stage(contexts, trial, inputs, wiring)
            except ModelError as error:
                scores[(length, clamp)] = (-math.inf, math.inf, str(error))
                continue
            scores[(length, clamp)] = (min(margin for margin, _ in found.values()),
                                       max(charge for _, charge in found.values()), "")
            if scores[(length, clamp)][0] >= budget:
                meeting[clamp] = scores[(length, clamp)][1]
        if meeting:
            clamp = min(meeting, key=lambda clamp: (meeting[clamp], clamp))
            return length, clamp, scores
    raise SizingError(f"no second-stage length and clamp give the charging pfet {budget * 1e3:g} mV of overdrive")


def leakage_at(corner, design, given, coefficients):
    """Leakage into the hold at the highest input, with the follower short of it by its shortfall and off
    by ERROR_SIGMAS sigma of its mismatch in the worse sense."""
    error, tail = follower_sigma(corner, design, given.vb, given.highest, coefficients)
    shortfall = follower_shortfall(corner, design, given.vb, given.highest, given.temperature)
    leakage = worst_leakage(corner, design, given.highest, shortfall, ERROR_SIGMAS * error, given.temperature)
    return leakage, error, tail, upper_leakage(corner, design, given.vb, given.lowest)


def leakage_step(contexts, design, inputs, coefficients, budget):
    """The stack's lower pfet, the follower and the hold's reset device that keep the hold node's leakage
    within its budget at the leakage corners. The shortest lower pfet is taken first, since its gate loads
    vopa and the loop turns round later on a larger one, then the follower of fewest fingers and least gate
    area, then the shortest reset device that closes the budget with them."""
    resets = {length: {name: abs(hold_leakage(contexts[name], design.but(reset_length=length), inputs[name].highest,
                                              0.0, None)["reset"])
                       for name in LEAKAGE_CORNERS}
              for length in RESET_LENGTHS}
    options = []
    for lower, follower, mirror_length, fingers in itertools.product(
            LOWER_LENGTHS, FOLLOWER_LENGTHS, FOLLOWER_MIRROR_LENGTHS, FOLLOWER_FINGERS):
        trial = design.but(lower_length=lower, follower_length=follower, follower_mirror_length=mirror_length,
                           follower_fingers=fingers)

        # A follower whose mirror would sit below zero VSG at its current is left out
        try:
            stack = {name: abs(leakage_at(contexts[name], trial, inputs[name], coefficients)[0]["stack"])
                     for name in LEAKAGE_CORNERS}
        except ModelError:
            continue
        options.append((lower, fingers, FINGER * 2 * fingers * (follower + mirror_length), stack, trial))
    options.sort(key=lambda option: option[:3])
    for _, _, _, stack, trial in options:
        for length in RESET_LENGTHS:
            if max(stack[name] + resets[length][name] for name in LEAKAGE_CORNERS) <= budget:
                return trial.but(reset_length=length), len(options)
    least = min(max(stack[name] + resets[RESET_LENGTHS[-1]][name] for name in LEAKAGE_CORNERS)
                for _, _, _, stack, _ in options)
    raise SizingError(f"no stack, follower and reset device keep the hold node's leakage within "
                      f"{budget * 1e12:g} pA: the least is {least * 1e12:.1f} pA, with the hold at "
                      f"{max(inputs[name].highest for name in LEAKAGE_CORNERS):.3f} V")


def follower_systematic(corner, design, given):
    """The follower's own error (V) at the lowest hold, where the upper pfet leaks most into the midpoint:
    the follower's output device carries the leakage besides half the tail, and the pair moves by
    ln((1 + x) / (1 - x)) / (gm/ID) to let it, with x the leakage over the tail."""
    n = corner.nfet
    d = design
    tail = sink_current(corner, design, given.vb, 0.4, 1, d.follower_tail_length)
    share = upper_leakage(corner, design, given.vb, given.lowest) / tail
    if share >= 1:
        return math.inf
    vgs = gate_for(n, d.follower_length, tail / 2, 0.3, body(n, given.lowest - 0.5), d.follower_fingers,
                   "follower pair")
    return math.log((1 + share) / (1 - share)) / conductance_ratio(n, d.follower_length, vgs, 0.3)


def follower_tail_step(contexts, design, inputs, budget):
    """The shortest upper pfet, which charges the midpoint soonest, with the longest follower tail, the
    least current, that keeps the follower's own error within its budget at every corner."""
    for upper in UPPER_LENGTHS:
        for length in sorted(FOLLOWER_TAIL_LENGTHS, reverse=True):
            trial = design.but(upper_length=upper, follower_tail_length=length)
            errors = {name: follower_systematic(corner, trial, inputs[name]) for name, corner in contexts.items()}
            if max(errors.values()) <= budget:
                return trial, errors
    raise SizingError(f"no upper pfet and follower tail keep the follower's own error within {budget * 1e3:g} mV")


def hold_step(typical, worst_leakage, budgets):
    """Cs: the most of its range. The hold's overshoot after reset, where the stack charges at its limit
    until the loop turns round, and the kick that the OTA's pair gives the hold when avc_out falls both
    shrink as Cs grows. The worst leakage must still drift less than its budget over a sweep."""
    most = budgets["hold_cap_most_pf"] * 1e-12
    needed = worst_leakage * SWEEP_TIME / (budgets["drift_mv"] * 1e-3)
    if needed > most:
        raise SizingError(f"the hold capacitor would need {needed * 1e12:.2f} pF, above its range")
    count, side = squares(typical.passives, most)
    return count, side, needed


def limit_step(contexts, design, inputs, budgets):
    """Fingers of the current limit above the stack, so that the hold follows the slope that the budget
    names at the corner with the least current."""
    farads = max(corner.passives.capacitor(design.hold_side, design.hold_count) for corner in contexts.values())
    wanted = farads * budgets["hold_slope_mv_per_us"] * 1e3
    per_finger = min(first_stage(corner, design, inputs[name].vb, inputs[name].highest).unit / design.diode_fingers
                     for name, corner in contexts.items())
    return max(1, math.ceil(wanted / per_finger)), wanted


# Share of the tail that the pair steers at the input that the zero resistor drops at the limit current
STEERED = 0.9


def zero_step(contexts, design, inputs):
    """The resistor in series with Cs drops, at the limit current, the input at which the pair steers
    nearly all of its tail, so that the OTA turns the stack off before the hold reaches its input. The
    corner that needs the longest resistor sets it."""
    needed = {}
    for name, corner in contexts.items():
        stage = first_stage(corner, design, inputs[name].vb, inputs[name].highest)
        swing = 2 * math.atanh(STEERED) / stage.gm_id["pair"]
        limit = limit_current(stage, design)
        needed[name] = (corner.passives.resistor_length(swing / limit), swing, limit)
    corner = max(needed, key=lambda name: needed[name][0])
    length, swing, limit = needed[corner]
    return round_to(length, RESISTOR_STEP), swing, limit, corner


def comparator_step(contexts, design, inputs):
    """The shortest comparator pfet that carries at most its share of its load at the level of out1 that
    the loop holds while it charges, where the second stage's pfet carries the sink's current."""
    for length in COMPARATOR_LENGTHS:
        shares = {}
        for name, corner in contexts.items():
            p, vdd = corner.pfet, corner.vdd
            load = SINK_FINGERS * sink_current(corner, design, inputs[name].vb, 0.6)
            vsg = gate_for(p, design.drive_length, load, 0.6, 0.0, 1, "second stage")
            shares[name] = current(p, length, vsg, 0.6) / load
        if max(shares.values()) <= COMPARATOR_SHARE:
            return length, shares
    raise SizingError("no comparator length stays below its share of the load")


def quiet_step(contexts, design, inputs, frequency):
    """The filter's resistor: the corner with the least capacitance still attenuates the lowest tone by
    QUIET_ATTENUATION at the sinks' gates."""
    needed = {}
    for name, corner in contexts.items():
        farads = quiet_capacitance(corner, design, inputs[name].vb)
        ohms = QUIET_ATTENUATION / (2 * math.pi * frequency * farads)
        needed[name] = corner.passives.resistor_length(ohms)
    corner = max(needed, key=needed.get)
    return round_to(needed[corner], RESISTOR_STEP), corner


def size(contexts, design, inputs, budgets, coefficients, report, frequency, wiring):
    """Every size of the peak detector, in the order of its steps, with what each step found."""
    typical = contexts[TYPICAL]
    given = inputs[TYPICAL]
    notes = {}

    length, corner = quiet_step(contexts, design, inputs, frequency)
    design = design.but(quiet_length=length)
    notes["quiet"] = (frequency, corner)

    design, sigma, parts, count, runners_up, rejected, short = offset_step(
        contexts, design, inputs, coefficients, budgets["offset_sigma_mv"] * 1e-3, budgets["fold_share"])
    notes["offset"] = (sigma, parts, count, runners_up, rejected)
    notes["sources"] = short
    report(f"size: OTA pair {design.pair_fingers} x 1/{design.pair_length:g} um, sources {design.source_fingers} x "
           f"1/{SOURCE_LENGTH:g} um over a diode of {design.diode_fingers}, fold mirror {design.fold_fingers} x "
           f"1/{design.fold_length:g} um, offset sigma {sigma * 1e3:.2f} mV")

    length, scores = cascode_step(contexts, design, inputs, budgets["ceiling_gap_v"])
    design = design.but(cascode_length=length)
    notes["cascode"] = scores

    length, clamp, scores = drive_step(contexts, design, inputs, budgets["overdrive_v"], wiring)
    design = design.but(drive_length=length, clamp_length=clamp)
    notes["drive"] = scores

    # The follower's tail sets its error, and the follower's sizes set its gm/ID, so the two steps run
    # twice, the second time from the first's result.
    budget = budgets["hold_leakage_pa"] * 1e-12
    for _ in range(2):
        design, count = leakage_step(contexts, design, inputs, coefficients, budget)
        design, errors = follower_tail_step(contexts, design, inputs, FOLLOWER_OWN_ERROR)
    notes["leakage"] = count
    notes["follower_tail"] = errors
    report(f"size: stack 1/{design.upper_length:g} um over 1/{design.lower_length:g} um, follower "
           f"{design.follower_fingers} x 1/{design.follower_length:g} um with mirror "
           f"1/{design.follower_mirror_length:g} um and tail 1/{design.follower_tail_length:g} um, hold reset "
           f"1/{design.reset_length:g} um")

    worst = max(sum(abs(value) for value in leakage_at(corner, design, inputs[name], coefficients)[0].values())
                for name, corner in contexts.items())
    count, side, needed = hold_step(typical, worst, budgets)
    design = design.but(hold_count=count, hold_side=side)
    notes["hold"] = (worst, needed)

    fingers, wanted = limit_step(contexts, design, inputs, budgets)
    design = design.but(limit_fingers=fingers)
    notes["limit"] = wanted
    length, swing, limit, corner = zero_step(contexts, design, inputs)
    design = design.but(zero_length=length)
    notes["zero"] = (swing, limit, corner)

    length, shares = comparator_step(contexts, design, inputs)
    design = design.but(comparator_length=length)
    notes["comparator"] = shares
    report(f"size: Cs {count} x {side:g} um, limit {fingers} fingers, Rz {design.zero_length:g} um, second stage "
           f"1/{design.drive_length:g} um, clamp 1/{design.clamp_length:g} um, comparator "
           f"1/{design.comparator_length:g} um")
    return design, notes
