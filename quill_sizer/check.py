import csv
import itertools
import math
import re
import statistics
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from quill_sizer import corners as corner_files
from quill_sizer import ngspice
from quill_sizer.specification import tag

NFET_PROBE = "msky130_fd_pr__nfet_01v8_lvt[id]"
PFET_PROBE = "msky130_fd_pr__pfet_01v8_lvt[id]"
LINE = re.compile(r"^(\w+) = (.*?)\s*$", re.MULTILINE)

# Holds of each tone before its window (us). A tone whose level is compared with another's holds
# long enough to settle to about 0.1 percent at ss_cold.
SHORT_HOLD = 40
LONG_HOLD = 80
WINDOW = 5
RIPPLE_WINDOW = 2

# Tones above this frequency run in a second transient with a finer step. At 20 ns a 10 MHz period
# has five points, and the trapezoidal rule then folds M1's higher harmonics into its mean current:
# the output at 200 mV and 10 MHz reads 6 mV high at tt_room against a 5 ns step.
FINE_ABOVE = 5e6
STEPS_NS = (20, 5)


class CheckError(Exception):
    pass


@dataclass
class Result:
    corner: str
    figure: str
    predicted: float
    measured: float
    kind: str
    tolerance: float

    @property
    def error(self):
        if self.kind == "absolute":
            return self.predicted - self.measured
        if self.measured == 0:
            return math.inf
        return (self.predicted - self.measured) / abs(self.measured)

    @property
    def passed(self):
        return math.isfinite(self.error) and abs(self.error) <= self.tolerance


# DECK

def plan(conditions):
    """The tones of the two transients, each tone (name, amplitude, frequency, hold in us)."""
    low, high = conditions["gain_amplitudes"]
    gain = conditions["gain_frequency"]
    small = sorted({low, *conditions["small_amplitudes"]})
    coarse = [("idle", 0.0, gain, 20)]
    coarse += [(_name(amplitude, gain), amplitude, gain, SHORT_HOLD) for amplitude in small]
    coarse.append(("step", high, gain, LONG_HOLD))
    done = {(amplitude, gain) for amplitude in [*small, high]}

    others = [(conditions["ripple_amplitude"], conditions["ripple_frequency"])]
    others += [(conditions["headroom_amplitude"], frequency) for frequency in conditions["headroom_frequencies"]]
    for amplitude in (conditions["flatness_amplitude"], conditions["headroom_amplitude"]):
        others += [(amplitude, frequency) for frequency in conditions["flatness_frequencies"]]
    others = [tone for tone in dict.fromkeys(others) if tone not in done]

    # The coarse run goes on from the largest tone downwards, the fine run starts from idle and goes up
    coarse += [(_name(*tone), *tone, LONG_HOLD)
               for tone in sorted(others, key=lambda tone: (-tone[0], tone[1])) if tone[1] <= FINE_ABOVE]
    fine = [(_name(*tone), *tone, LONG_HOLD)
            for tone in sorted(others, key=lambda tone: (tone[0], tone[1])) if tone[1] > FINE_ABOVE]
    return [coarse, fine] if fine else [coarse]


def _name(amplitude, frequency):
    return f"{tag(amplitude, 1e3)}m_{tag(frequency, 1e-6)}meg"


def _source(tones):
    ends = list(itertools.accumulate(hold for *_, hold in tones))
    waves = []
    for (_, amplitude, frequency, hold), end in zip(tones, ends):
        waves.append("0" if amplitude == 0 else f"{amplitude:g}*sin(2*pi*{frequency:g}*(time-{end - hold}u))")
    chain = " : ".join(f"time < {end}u ? {wave}" for wave, end in zip(waves[:-1], ends[:-1]))
    return f"({chain} : {waves[-1]})" if chain else waves[0], ends


def deck(corner, netlist, conditions):
    runs = plan(conditions)
    sources = [_source(tones) for tones in runs]
    if len(sources) == 1:
        wave = sources[0][0]
    else:
        wave = f"(v(run) < 0.5 ? {sources[0][0]} : {sources[1][0]})"
    lines = [
        f"* Prediction check at {corner.name}",
        ".include header.sp",
        f".include {Path(netlist).resolve()}",
        "vdd vdd 0 {vdd}",
        "vrun run 0 0",
        "xdut vdd 0 in avc_out detector",
        f"bin in 0 v = v(vdd)/2 + {wave}",
        ".control",
        "save v(avc_out) " + " ".join(probes().values()),
    ]

    means = {}
    for index, (tones, (_, ends)) in enumerate(zip(runs, sources)):
        step = STEPS_NS[index]
        lines += ["", f"* TRANSIENT {index + 1}, {step} NS STEP"]
        if index:
            lines.append(f"alter vrun dc = {index}")
        lines.append(f"tran {step}n {ends[-1]}u 0 {step}n")
        for (name, amplitude, frequency, hold), end in zip(tones, ends):
            lines.append(f"meas tran out_{name} avg v(avc_out) from={end - WINDOW}u to={end}u")
            lines.append(f"set out_{name} = $&out_{name}")
            means[(amplitude, frequency)] = f"$out_{name}"
            if name == "step":
                lines += _step_lines(conditions, means, end)
            if (amplitude, frequency) == (conditions["ripple_amplitude"], conditions["ripple_frequency"]):
                lines.append(f"meas tran ripple_pp pp v(avc_out) from={end - RIPPLE_WINDOW}u to={end}u")
                lines.append("set ripple_pp = $&ripple_pp")

    low, high = conditions["gain_amplitudes"]
    gain = conditions["gain_frequency"]
    first, last = conditions["flatness_frequencies"]
    flat, top = conditions["flatness_amplitude"], conditions["headroom_amplitude"]
    outputs = {
        "out_idle_v": "$out_idle",
        "cg_mv_per_db": f"({means[(low, gain)]} - $out_step) / {20 * math.log10(high / low):.9g} * 1000",
        "flatness_mv": f"abs({means[(flat, first)]} - {means[(flat, last)]}) * 1000",
        "flatness_200m_mv": f"abs({means[(top, first)]} - {means[(top, last)]}) * 1000",
        "ripple_mv": "$ripple_pp * 1000",
        "settling_us": "$settling",
    }
    for branch in probes():
        outputs[f"i_{branch}_ua"] = f"abs(${branch}) * 1e6"
    outputs["i_reference_ua"] = "(abs($mirror) + abs($return)) * 1e6"
    for branch in ("mirror", "return"):
        del outputs[f"i_{branch}_ua"]
    for amplitude in conditions["small_amplitudes"]:
        outputs[f"out_{tag(amplitude, 1e3)}m_v"] = means[(amplitude, gain)]
        outputs[f"drop_{tag(amplitude, 1e3)}m_mv"] = f"($out_idle - {means[(amplitude, gain)]}) * 1000"
    outputs[f"out_{tag(high, 1e3)}m_v"] = "$out_step"

    lines += ["", "* FIGURES"]
    headroom = [means[(top, frequency)] for frequency in conditions["headroom_frequencies"]]
    lines.append(f"let lowest = {headroom[0]}")
    for other in headroom[1:]:
        lines += [f"if {other} < lowest", f"  let lowest = {other}", "end"]
    outputs["avc_min_v"] = "lowest"
    for figure, expression in outputs.items():
        lines.append(f"let {figure} = {expression}")
        lines.append(f'echo "{figure} = $&{figure}"')
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def _step_lines(conditions, means, end):
    """Branch currents at the top of the gain's range, and the settling time of the step to it."""
    start = end - LONG_HOLD
    low = conditions["gain_amplitudes"][0]
    before = means[(max([low, *conditions["small_amplitudes"]]), conditions["gain_frequency"])]
    lines = []
    for branch, probe in probes().items():
        lines.append(f"meas tran {branch} avg {probe} from={end - WINDOW}u to={end}u")
        lines.append(f"set {branch} = $&{branch}")
    lines += [
        f"let level = out_step + {conditions['settling_fraction']:g} * ({before} - out_step)",
        f"meas tran settled when v(avc_out)=$&level cross=LAST from={start}u to={end}u",
        f"let settling = (settled - {start}u) * 1e6",
        "set settling = $&settling",
    ]
    return lines


def probes():
    return {
        "mirror": f"@m.xdut.xbias.xmirror.{PFET_PROBE}",
        "return": f"@m.xdut.xbias.xreturn.{PFET_PROBE}",
        "startup": f"@m.xdut.xbias.xleak1.{PFET_PROBE}",
        "replica": f"@m.xdut.xbias.xoutput.{PFET_PROBE}",
        "avc": f"@m.xdut.xavc.xm1.{NFET_PROBE}",
    }


# LOG

def parse(log, figures):
    """The figures that a check deck prints. A figure printed twice, or not as a number, is an error."""
    found = {}
    for name, text in LINE.findall(log):
        # A measurement that failed leaves its figure empty, which then counts as missing
        if name not in figures or not text:
            continue
        if name in found:
            raise CheckError(f"the check deck prints {name} twice")
        try:
            value = float(text)
        except ValueError:
            raise CheckError(f"the check deck prints '{text}' for {name}") from None
        if not math.isfinite(value):
            raise CheckError(f"the check deck prints '{text}' for {name}")
        found[name] = value
    return found


# COMPARISON

def compare(corner, predicted, measured, tolerances):
    results, missing = [], []
    for figure, value in predicted.items():
        if figure not in tolerances:
            raise CheckError(f"figure {figure} has no tolerance in the block file")
        if figure not in measured:
            missing.append(figure)
            continue
        kind, tolerance = tolerances[figure]
        results.append(Result(corner, figure, value, measured[figure], kind, tolerance))
    return results, missing


def run(corner, pdk, netlist, conditions, folder):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "header.sp").write_text(corner_files.header(corner, pdk))
    return ngspice.run(deck(corner, netlist, conditions), folder, "check.sp")


def run_all(selected, pdk, netlist, conditions, folder, jobs):
    with ThreadPoolExecutor(max_workers=max(1, jobs)) as pool:
        futures = {corner.name: pool.submit(run, corner, pdk, netlist, conditions, Path(folder) / corner.name)
                   for corner in selected}
        return {name: future.result() for name, future in futures.items()}


def table(results, missing):
    lines = [f"{'corner':9} {'figure':18} {'predicted':>10} {'measured':>10} {'error':>9} {'tolerance':>10}"]
    for result in results:
        if result.kind == "absolute":
            error, tolerance = f"{result.error:+.4f}", f"{result.tolerance:g}"
        else:
            error, tolerance = f"{result.error * 100:+.1f} %", f"{result.tolerance * 100:g} %"
        verdict = "" if result.passed else "  outside"
        lines.append(f"{result.corner:9} {result.figure:18} {result.predicted:10.4g} {result.measured:10.4g} "
                     f"{error:>9} {tolerance:>10}{verdict}")
    for corner, figure in missing:
        lines.append(f"{corner:9} {figure:18} {'':>10} {'missing':>10}")
    return "\n".join(lines)


# MISMATCH SAMPLES

SAMPLE = re.compile(r"^(\w+) sample (\d+)$")


def read_samples(path, rows, corner, exact=True):
    """The sample values of each mismatch row at a corner, from the sign-off's values table, on the
    extracted netlist. Every row must hold exactly its count of samples, numbered once each, or with
    exact off any count of two or more."""
    path = Path(path)
    try:
        lines = path.read_text().splitlines()
    except (OSError, UnicodeDecodeError) as error:
        raise CheckError(f"no readable sample table {path}: {error}") from None
    reader = csv.DictReader(lines)
    if reader.fieldnames is None or not {"row", "where", "value", "netlist"} <= set(reader.fieldnames):
        raise CheckError(f"{path}: the sample table has no row, where, value and netlist columns")

    found = {name: {} for name in rows}
    for number, entry in enumerate(reader, start=2):
        if entry["row"] not in rows:
            continue
        match = SAMPLE.match(entry["where"] or "")
        if not match:
            raise CheckError(f"{path}:{number}: '{entry['where']}' is not a sample")
        if match.group(1) != corner:
            raise CheckError(f"{path}:{number}: sample of {entry['row']} is at {match.group(1)}, not {corner}")
        if entry["netlist"] != "layout":
            raise CheckError(f"{path}:{number}: sample of {entry['row']} is on the {entry['netlist']}, "
                             f"not the extracted netlist")
        try:
            value = float(entry["value"])
        except (TypeError, ValueError):
            raise CheckError(f"{path}:{number}: '{entry['value']}' is not a number") from None
        if not math.isfinite(value):
            raise CheckError(f"{path}:{number}: '{entry['value']}' is not a number")
        index = int(match.group(2))
        if index in found[entry["row"]]:
            raise CheckError(f"{path}:{number}: sample {index} of {entry['row']} appears twice")
        found[entry["row"]][index] = value

    for name, row in rows.items():
        if exact and len(found[name]) != row.samples:
            raise CheckError(f"{path}: {len(found[name])} samples of {name}, not {row.samples}")
        if not exact and len(found[name]) < 2:
            raise CheckError(f"{path}: {len(found[name])} samples of {name}, and a sigma needs two or more")
    return {name: [values[index] for index in sorted(values)] for name, values in found.items()}


def compare_sigma(corner, predicted, samples, rows, tolerances):
    """Predicted sigma of each mismatch row's figure against the sample sigma."""
    results = []
    for name, row in rows.items():
        figure = row.figure.split(".")[-1]
        measured = statistics.stdev(samples[name])
        results.append(Result(corner, f"sigma_{figure}", predicted[figure], measured, "relative", tolerances[figure]))
    return results
