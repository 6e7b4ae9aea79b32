import math

from quill_sizer.circuits import peak
from quill_sizer.circuits.peak import (AVC_RESET_LENGTH, ERROR_SIGMAS, INVERTER_LENGTH, LEAKAGE_CORNERS, MILLER_SIDE,
                                       OUT1_RESET_LENGTH, SINK_FINGERS, SOURCE_LENGTH)
from quill_sizer.circuits.peak_sizing import COMPARATOR_SHARE, FOLLOWER_OWN_ERROR, STEERED
from quill_sizer.sizing import TYPICAL, Record

BUDGET_COLUMNS = ("corner", "highest in (V)", "ceiling (V)", "steered fold (%)", "charging out1 (V)",
                  "charging vopa (V)", "overdrive (mV)", "turn-round (us)", "Rz Cs (us)", "leakage (pA)",
                  "follower error (mV)", "current (uA)")


def budget_rows(found):
    """One row a corner of the peak detector's budgets, from the tables."""
    rows = []
    for name, figures in found.items():
        leakage = sum(abs(value) for value in figures.leakage.values())
        rows.append((name, f"{figures.stage.vin:.3f}", f"{figures.ceiling:.3f}", f"{figures.steered * 100:.0f}",
                     f"{figures.turn.out1:.3f}",
                     f"{figures.vopa:.3f}", f"{figures.overdrive * 1e3:.0f}", f"{figures.turn.time * 1e6:.2f}",
                     f"{figures.zero_time * 1e6:.2f}", f"{leakage * 1e12:.2f}",
                     f"{ERROR_SIGMAS * figures.follower_error * 1e3:.1f}",
                     f"{sum(figures.branches.values()) * 1e6:.3f}"))
    return rows


def _worst(found, key, lowest=True):
    pick = min if lowest else max
    name = pick(found, key=lambda corner: key(found[corner]))
    return name, key(found[name])


def _best_by_drive(scores):
    found = {}
    for (length, _), (margin, _, _) in sorted(scores.items()):
        found[length] = max(found.get(length, margin), margin)
    return found


def _ota_text(option):
    return (f"{option.pair_fingers} x 1/{option.pair_length:g} um pair with {option.source_fingers} source fingers "
            f"over a diode of {option.diode_fingers} and {option.fold_fingers} x 1/{option.fold_length:g} um fold "
            f"fingers")


def _share_text(found):
    share, corner = found
    if share == -math.inf:
        return corner
    return f"the fold keeps {share * 100:.0f} % of the tail at {corner}"


def records(design, notes, contexts, budgets):
    """A decision record for each of the peak detector's devices."""
    d = design
    found = notes["peak_figures"]
    inputs = notes["peak_inputs"]
    sizing = notes["peak"]
    typical = found[TYPICAL]
    stage = typical.stage
    current_corner = max(found, key=lambda name: sum(found[name].branches.values()))
    records = []

    # QUIET BIAS
    frequency, quiet_corner = sizing["quiet"]
    records.append(Record(
        "xrquiet, xcquiet",
        f"res_xhigh_po 0.35 x {d.quiet_length:g} um, cap_mim_m3_1 {peak.QUIET_SIDE:g} um",
        f"{contexts[TYPICAL].passives.resistor(d.quiet_length) / 1e6:.2f} Mohm at tt_room",
        f"the sinks' gates sit behind this filter from the replica's node, which carries the tone that leaks "
        f"through Rb; the resistor attenuates the lowest tone ({frequency / 1e6:g} MHz) "
        f"{peak.QUIET_ATTENUATION} times with the capacitor and the gates at {quiet_corner}, the corner with the "
        f"least capacitance. Without it the tone moves the OTA's tail, which couples back into the AVC's output",
        []))

    # OTA INPUT PAIR, SOURCES AND FOLD MIRROR
    sigma, parts, count, runners_up, rejected = sizing["offset"]
    part_text = ", ".join(f"{name} {value * 1e3:.2f} mV" for name, value in parts.items())
    ceiling_corner, ceiling_margin = _worst(found, lambda figures: figures.ceiling - figures.stage.vin)
    records.append(Record(
        "xina, xinb",
        f"{d.pair_fingers} x 1/{d.pair_length:g} um each",
        f"gm/ID {stage.gm_id['pair']:.1f} /V at tt_room, offset sigma {sigma * 1e3:.2f} mV ({part_text})",
        f"the fewest fingers of pair, sources, their diode and fold mirror, then the least gate area, whose "
        f"offset sigma meets the budget of {budgets['offset_sigma_mv']:g} mV, among {count} candidates whose "
        f"sources keep the fold on, since each finger is a device that the benches evaluate on the extracted "
        f"netlist; the sigma sums the pair, the sources and the fold mirror, each referred to the input by its "
        f"gm over the pair's, with every finger drawn apart as in the extracted netlist",
        [f"{_ota_text(option)}: sigma {value * 1e3:.2f} mV, over the budget" for _, _, value, option in rejected]
        + [f"{_ota_text(option)}: sigma {value * 1e3:.2f} mV, {devices} devices and {area:.0f} um2 of gate, more"
           for devices, area, value, option in runners_up],
        {"offset sigma, tt_room": f"{sigma * 1e3:.2f} mV (budget {budgets['offset_sigma_mv']:g} mV)",
         "input ceiling, least margin": f"{ceiling_margin * 1e3:.0f} mV over the highest AVC output at "
                                        f"{ceiling_corner} (budget {budgets['ceiling_gap_v'] * 1e3:g} mV)"}))

    steered_corner, steered = _worst(found, lambda figures: figures.steered)
    short = sorted(sizing["sources"].items(), key=lambda item: (-item[1][0], item[0]))
    records.append(Record(
        "xbiasn, xbiasp, xsrca, xsrcb",
        f"xbiasn 1/{d.m1_length:g} um, xbiasp {d.diode_fingers} x 1/{SOURCE_LENGTH:g} um, sources "
        f"{d.source_fingers} x 1/{SOURCE_LENGTH:g} um",
        f"sources {stage.source_current * 1e9:.1f} nA each at tt_room against a tail of "
        f"{stage.tail_current * 1e9:.1f} nA, gm/ID {stage.gm_id['sources']:.1f} /V",
        f"xbiasn copies one finger of the replica, as the tail does, into a diode of fewer fingers than the "
        f"sources, so that the side into which the pair steers its whole tail when avc_out falls keeps "
        f"{budgets['fold_share'] * 100:g} % of the tail to spare at every corner and the tail stays in place; "
        f"L is the longest in the tables, which gives the least gm/ID at that current; the fingers come from "
        f"the offset search among the sources that keep that share",
        [f"{sources} sources over a diode of {diode}: {_share_text(found_short)}"
         for (sources, diode), found_short in short[:3]],
        {"sources' part of the offset": f"{parts['sources'] * 1e3:.2f} mV",
         "steered fold, least share": f"{steered * 100:.0f} % of the tail at {steered_corner} "
                                      f"(budget {budgets['fold_share'] * 100:g} %)"}))

    records.append(Record(
        "xmira, xmirb",
        f"{d.fold_fingers} x 1/{d.fold_length:g} um each",
        f"{stage.fold_current * 1e9:.1f} nA at tt_room, gm/ID {stage.gm_id['fold mirror']:.1f} /V",
        "the offset search; a longer mirror has the lower gm/ID and the larger area",
        [],
        {"fold mirror's part of the offset": f"{parts['fold mirror'] * 1e3:.2f} mV"}))

    scores = sizing["cascode"]
    records.append(Record(
        "xcascn, xcascp, xcasa, xcasb",
        f"xcascn 1/{d.m1_length:g} um, xcascp 1/{SOURCE_LENGTH:g} um, cascodes 1/{d.cascode_length:g} um",
        f"the pair's drains sit at {stage.fold:.3f} V at tt_room",
        "the cascode length with the largest least margin of the input ceiling over the highest AVC output "
        "plus its gap, and of the sources' VDS over their saturation, at all corners; the bias diode is the "
        "longest pfet, so that its VSG exceeds the cascode's by about a saturation voltage",
        [f"1/{length:g} um: least margin {score[0] * 1e3:.0f} mV" if score[0] > -1 else
         f"1/{length:g} um: {score[1]}" for length, score in sorted(scores.items()) if length != d.cascode_length],
        {"sources' VDS, tt_room": f"{(contexts[TYPICAL].vdd - stage.fold) * 1e3:.0f} mV"}))

    records.append(Record(
        "xtail",
        f"1/{d.m1_length:g} um",
        f"{stage.tail_current * 1e9:.1f} nA at tt_room",
        "one finger of the replica, whose gate it shares, so that the OTA's current follows the bias",
        [],
        {f"tail current, {current_corner}": f"{found[current_corner].stage.tail_current * 1e9:.1f} nA"}))

    overdrive_corner, overdrive = _worst(found, lambda figures: figures.overdrive)
    drive = sizing["drive"]
    records.append(Record(
        "xdrive, xsink, xmiller",
        f"xdrive 1/{d.drive_length:g} um, xsink {SINK_FINGERS} x 1/{d.m1_length:g} um, xmiller "
        f"cap_mim_m3_1 {MILLER_SIDE:g} um",
        f"vopa {found[overdrive_corner].vopa:.3f} V at {overdrive_corner} while the loop charges",
        f"the shortest second-stage pfet that, with some clamp, gives the stack's lower pfet "
        f"{budgets['overdrive_v'] * 1e3:g} mV of overdrive at every corner while the loop charges; a shorter pfet "
        f"loads out1 less. The Miller capacitor is the least MIM square that the layout draws: without it the "
        f"loop charges the hold in bursts, and a larger one turns the loop round later after reset",
        [f"1/{length:g} um: least overdrive {best * 1e3:.0f} mV with its best clamp"
         for length, best in _best_by_drive(drive).items() if length < d.drive_length],
        {"least overdrive": f"{overdrive * 1e3:.0f} mV at {overdrive_corner}"}))

    turn_corner, share = _worst(found, lambda figures: figures.turn.time / figures.zero_time, lowest=False)
    turn = found[turn_corner].turn
    records.append(Record(
        "xclamp",
        f"1/{d.clamp_length:g} um",
        f"out1 {turn.out1:.3f} V and vopa {turn.vopa:.3f} V at {turn_corner} while the loop charges, "
        f"{(turn.out1 - turn.switch) * 1e3:.0f} mV above where the second stage turns vopa up",
        f"an nfet diode from out1 to vopa that takes the first stage's tail while the loop charges, so that out1 "
        f"stops near where the second stage turns the stack off in place of rising to vdd; the clamp of this "
        f"second stage that leaves the least charge to move at turn-round, with "
        f"{budgets['out1_wiring_ff']:g} fF of wiring on out1, among those that keep the overdrive",
        [f"1/{clamp:g} um: {score[1] * 1e15:.1f} fC at turn-round, least overdrive {score[0] * 1e3:.0f} mV"
         if not score[2] else f"1/{clamp:g} um: {score[2]}"
         for (length, clamp), score in sorted(drive.items()) if length == d.drive_length and clamp != d.clamp_length],
        {"turn-round, longest against Rz Cs": f"{turn.time * 1e6:.2f} us at {turn_corner}, {share:.2f} of Rz Cs "
                                              f"(budget {budgets['turn_share']:g})"}))

    records.append(Record(
        "xlimit",
        f"{d.limit_fingers} x 1/{SOURCE_LENGTH:g} um",
        f"{peak.limit_current(stage, d) * 1e9:.1f} nA at tt_room",
        f"the fewest fingers that let the hold follow {budgets['hold_slope_mv_per_us']:g} mV/us at the corner "
        f"with the least current ({sizing['limit'] * 1e9:.1f} nA); the limit also bounds the charge that the "
        f"stack delivers before the loop turns round",
        []))

    errors = sizing["follower_tail"]
    error_corner = max(errors, key=errors.get)
    records.append(Record(
        "xch1, xftail",
        f"xch1 1/{d.upper_length:g} um, xftail 1/{d.follower_tail_length:g} um",
        f"xch1 leaks {typical.upper * 1e12:.2f} pA into the midpoint at tt_room with the hold at the lowest AVC "
        f"output, and the follower's tail carries {typical.follower_tail * 1e9:.1f} nA",
        f"the shortest upper pfet, which charges the midpoint soonest, with the longest tail that keeps the "
        f"follower's own error from that leakage within {FOLLOWER_OWN_ERROR * 1e3:g} mV at every corner",
        [],
        {"largest own error": f"{errors[error_corner] * 1e3:.2f} mV at {error_corner}"}))

    count = sizing["leakage"]
    records.append(Record(
        "xch2, xfa, xfb, xfma, xfmb",
        f"xch2 1/{d.lower_length:g} um, follower {d.follower_fingers} x 1/{d.follower_length:g} um with mirror "
        f"{d.follower_fingers} x 1/{d.follower_mirror_length:g} um",
        f"follower error {ERROR_SIGMAS} sigma {ERROR_SIGMAS * typical.follower_error * 1e3:.1f} mV at tt_room",
        f"the shortest lower pfet, then the follower of fewest fingers and least gate area, among {count}, whose "
        f"leakage into the "
        f"hold at {ERROR_SIGMAS} sigma of the follower's error, with the shortest reset device that closes the "
        f"budget, stays within {budgets['hold_leakage_pa']:g} pA at {' and '.join(LEAKAGE_CORNERS)}; the "
        f"follower's shortfall near the top of its range counts too",
        [],
        {f"hold leakage, {name}": f"{sum(abs(value) for value in found[name].leakage.values()) * 1e12:.2f} pA"
         for name in LEAKAGE_CORNERS}))

    swing, limit, corner = sizing["zero"]
    records.append(Record(
        "xzero",
        f"res_xhigh_po 0.35 x {d.zero_length:g} um",
        f"{contexts[TYPICAL].passives.resistor(d.zero_length) / 1e6:.2f} Mohm at tt_room",
        f"drops at the limit current ({limit * 1e9:.1f} nA at {corner}) the input at which the pair steers "
        f"{STEERED * 100:.0f} % of its tail ({swing * 1e3:.0f} mV there), a zero that turns the stack off before "
        f"the hold reaches its input; {corner} needs the longest resistor",
        []))

    worst, needed = sizing["hold"]
    records.append(Record(
        "xcs",
        f"cap_mim_m3_1 {d.hold_count} x {d.hold_side:g} um",
        f"{contexts[TYPICAL].passives.capacitor(d.hold_side, d.hold_count) * 1e12:.2f} pF at tt_room",
        f"the most of its range ({budgets['hold_cap_most_pf']:g} pF), since the hold's overshoot after reset and "
        f"the kick that the OTA's pair gives it when avc_out falls both shrink as Cs grows; the worst leakage "
        f"({worst * 1e12:.2f} pA) over a {peak.SWEEP_TIME * 1e3:g} ms sweep would drift "
        f"{budgets['drift_mv']:g} mV on {needed * 1e12:.2f} pF",
        [],
        {f"droop over {peak.DROOP_TIME * 1e6:.0f} us, {name}":
         f"{abs(peak.droop(found[name], d, contexts[name].passives)) * 1e3:.3f} mV" for name in LEAKAGE_CORNERS}))

    shares = sizing["comparator"]
    share_corner = max(shares, key=shares.get)
    records.append(Record(
        "xcompare, xcompload, xinvp, xinvn",
        f"xcompare 1/{d.comparator_length:g} um, xcompload {SINK_FINGERS} x 1/{d.m1_length:g} um, inverter "
        f"1/{INVERTER_LENGTH:g} um",
        f"xcompare carries {shares[share_corner] * 100:.0f} % of its load at {share_corner} while the loop charges",
        f"the shortest comparator pfet on out1 that carries at most {COMPARATOR_SHARE * 100:.0f} % of its load "
        f"where the second stage's pfet carries the sink's current, the level of out1 while the loop charges; "
        f"out1 falls to ground once the hold passes avc_out, so peak follows the charging",
        []))

    reset = {name: -figures.leakage["reset"] for name, figures in found.items()}
    records.append(Record(
        "xrhold, xravc, xrout1",
        f"xrhold 1/{d.reset_length:g} um, xravc 1/{AVC_RESET_LENGTH:g} um, xrout1 1/{OUT1_RESET_LENGTH:g} um",
        f"xrhold leaks {reset['sf_hot'] * 1e12:.2f} pA at sf_hot",
        "xrhold is the shortest that keeps the hold node within its leakage budget with the stack; xravc pulls "
        "the AVC's output far below its filter resistor; xrout1 pulls out1 low, so that the second stage holds "
        "vopa at vdd while rst is high",
        [],
        {f"highest AVC output, {name}": f"{inputs[name].highest:.3f} V" for name in LEAKAGE_CORNERS}))
    return records
