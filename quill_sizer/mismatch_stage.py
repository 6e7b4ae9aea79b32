import math
from dataclasses import dataclass

from quill_sizer.devices import FINGER, ModelError
from quill_sizer.sizing import SHARED, SizingError, parallel, row_margins

# The worst of the rows' samples is taken as the nominal less this many sigma, and each mismatch row is
# sized for this margin at tt_room. At most this many upsizing steps are taken.
MISMATCH_SIGMAS = 2.5
MISMATCH_MARGIN = 0.10
MISMATCH_STEPS = 6
WORST_CORNER_SIGMAS = 3


# SPREAD

@dataclass
class Spread:
    nominal: dict
    sigma: dict
    parts: dict


def role_sigmas(matched, coefficients, device_sigma):
    """Each matched device's sigma, its fingers drawn apart as in the extracted netlist. matched gives
    the device, fingers and length of each role."""
    return {role: device_sigma(coefficients[device], FINGER, length, fingers)
            for role, (device, fingers, length) in matched.items()}


def role_area(matched, role):
    """Gate area of a matched device in um2, all its fingers together."""
    _, fingers, length = matched[role]
    return FINGER * fingers * length


def gate_area(matched):
    return sum(role_area(matched, role) for role in matched)


def role_part(corner, figures_of, device, role):
    """A matched device's part of the sigma of each figure: its one-sigma threshold shift, with the
    current-factor shift that the kit draws in step with it, up and down, and the halved difference."""
    moved = []
    for sign in (1, -1):
        shift = (sign * device.vt_v, 1 + sign * device.correlation * device.beta)
        moved.append(figures_of(corner.but(**{role: shift})))
    return {name: (moved[0][name] - moved[1][name]) / 2 for name in moved[0]}


def spread(corner, figures_of, sigmas, parts=None):
    """Sigma of the figures that figures_of gives at a corner. The parts are independent and add in
    quadrature."""
    nominal = figures_of(corner)
    if parts is None:
        parts = {role: role_part(corner, figures_of, sigmas[role], role) for role in sigmas}
    sigma = {name: math.sqrt(sum(part[name] ** 2 for part in parts.values())) for name in nominal}
    return Spread(nominal, sigma, parts)


def predict_spread(corner, figures_of, sigmas, jobs=1):
    """The spread with each role's part from its own worker."""
    SHARED.update(spread_corner=corner, figures_of=figures_of, sigmas=sigmas)
    parts = dict(zip(sigmas, parallel(_role_part, list(sigmas), jobs)))
    return spread(corner, figures_of, sigmas, parts)


def _role_part(role):
    return role_part(SHARED["spread_corner"], SHARED["figures_of"], SHARED["sigmas"][role], role)


# MARGINS AND MOVES

def mismatch_margins(found, specification):
    """Margin of each mismatch row at tt_room, its worst sample taken as the nominal less MISMATCH_SIGMAS
    sigma."""
    margins = {}
    for name, row in specification.sampled.items():
        figure = row.figure.split(".")[-1]
        worst = found.nominal[figure] - MISMATCH_SIGMAS * found.sigma[figure]
        margins[name] = worst / row.low - 1 if math.isfinite(row.low) else 1 - worst / row.high
    return margins


def scaled_spread(found, matched, moved):
    """The spread that a move promises: each part scaled by the inverse root of its device's area."""
    parts = {}
    for role, part in found.parts.items():
        scale = math.sqrt(role_area(matched, role) / role_area(moved, role))
        parts[role] = {name: value * scale for name, value in part.items()}
    sigma = {name: math.sqrt(sum(part[name] ** 2 for part in parts.values())) for name in found.nominal}
    return Spread(found.nominal, sigma, parts)


def expected_gain(found, matched, moved, specification):
    """The rise of the smaller mismatch margin that a move promises, per um2 of gate added."""
    before = min(mismatch_margins(found, specification).values())
    after = min(mismatch_margins(scaled_spread(found, matched, moved), specification).values())
    return (after - before) / max(gate_area(moved) - gate_area(matched), 1e-3)


# STAGE

@dataclass
class Stage:
    """What a block gives the mismatch stage. spread_of predicts a design's spread at tt_room;
    complete sizes everything that follows the matched devices, counting a spread; moves gives the next
    larger size of each group of matched devices; problem names a corner row or budget that a design's
    figures miss; matched gives the device, fingers and length of each role; describe prints a spread."""
    spread_of: object
    complete: object
    moves: object
    problem: object
    matched: object
    describe: object
    free_step: str


def size_for_mismatch(stage, design, figures, notes, specification, report):
    """Enlarge the matched devices until every mismatch row reaches its target margin at tt_room. Each
    step takes the move that promises the most margin per um2 of gate, completes the design again with
    the mismatch rows counted, and keeps it only if every corner row and budget still holds."""
    found = stage.spread_of(design)
    steps = [("nominal sizing", design, found, figures)]
    report(stage.describe("size: mismatch stage, on the nominal design", found))

    # The completion alone first, since it costs no area
    if min(mismatch_margins(found, specification).values()) < MISMATCH_MARGIN:
        trial, trial_figures, trial_notes = stage.complete(design, found)
        if not stage.problem(trial_figures):
            design, figures, notes = trial, trial_figures, trial_notes
            found = stage.spread_of(design)
            steps.append((stage.free_step, design, found, figures))
            report(stage.describe(f"size: mismatch after '{stage.free_step}'", found))

    refused = set()
    for _ in range(MISMATCH_STEPS):
        if min(mismatch_margins(found, specification).values()) >= MISMATCH_MARGIN:
            break
        moves = {group: moved for group, moved in stage.moves(design).items() if group not in refused}
        if not moves:
            break
        matched = stage.matched(design)
        group = max(moves, key=lambda name: expected_gain(found, matched, stage.matched(moves[name]), specification))
        try:
            trial, trial_figures, trial_notes = stage.complete(
                moves[group], scaled_spread(found, matched, stage.matched(moves[group])))
        except (SizingError, ModelError) as error:
            report(f"size: mismatch move '{group}' refused: {error}")
            refused.add(group)
            continue
        problem = stage.problem(trial_figures)
        if problem:
            report(f"size: mismatch move '{group}' refused: {problem}")
            refused.add(group)
            continue
        design, figures, notes = trial, trial_figures, trial_notes
        found = stage.spread_of(design)
        steps.append((group, design, found, figures))
        report(stage.describe(f"size: mismatch after '{group}'", found))
    if min(mismatch_margins(found, specification).values()) < MISMATCH_MARGIN:
        report(f"size: the mismatch rows stay below their {MISMATCH_MARGIN * 100:.0f} % target margin")
    return design, figures, notes, found, steps


def worst_corner_spreads(contexts, design, figures, specification, spread_at):
    """Each binding row of the mismatch rows at its worst corner, less WORST_CORNER_SIGMAS sigma there.
    spread_at predicts a design's spread at a corner."""
    margins = row_margins(figures, specification)
    found, spreads = {}, {}
    for name, row in specification.sampled.items():
        plain = name.removesuffix("_mismatch")
        _, corner, value = margins[plain]

        # Both rows may be worst at one corner, whose spread is then predicted once
        if corner not in spreads:
            spreads[corner] = spread_at(contexts[corner], design)
        sigma = spreads[corner].sigma[row.figure.split(".")[-1]]
        found[plain] = (corner, value, sigma, value - WORST_CORNER_SIGMAS * sigma)
    return found


def steps_text(steps, group, before):
    """What the mismatch stage did to a group of matched devices."""
    taken = [name for name, *_ in steps[1:]]
    if group in taken:
        return f" Mismatch then enlarged it from {before}, the move that promised the most margin per um2 of gate."
    return ""
