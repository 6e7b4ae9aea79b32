import itertools
import math
from pathlib import Path

from quill_sizer.specification import tag

# PREDICTION CHECK DECK

NFET_PROBE = "msky130_fd_pr__nfet_01v8_lvt[id]"
PFET_PROBE = "msky130_fd_pr__pfet_01v8_lvt[id]"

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


def check_plan(conditions):
    """The tones of the two transients, each tone (name, amplitude, frequency, hold in us)."""
    low, high = conditions["gain_amplitudes"]
    gain = conditions["gain_frequency"]
    small = sorted({low, *conditions["small_amplitudes"]})
    coarse = [("idle", 0.0, gain, 20)]
    coarse += [(_tone_name(amplitude, gain), amplitude, gain, SHORT_HOLD) for amplitude in small]
    coarse.append(("step", high, gain, LONG_HOLD))
    done = {(amplitude, gain) for amplitude in [*small, high]}

    others = [(conditions["ripple_amplitude"], conditions["ripple_frequency"])]
    others += [(conditions["headroom_amplitude"], frequency) for frequency in conditions["headroom_frequencies"]]
    for amplitude in (conditions["flatness_amplitude"], conditions["headroom_amplitude"]):
        others += [(amplitude, frequency) for frequency in conditions["flatness_frequencies"]]
    others = [tone for tone in dict.fromkeys(others) if tone not in done]

    # The coarse run goes on from the largest tone downwards, the fine run starts from idle and goes up
    coarse += [(_tone_name(*tone), *tone, LONG_HOLD)
               for tone in sorted(others, key=lambda tone: (-tone[0], tone[1])) if tone[1] <= FINE_ABOVE]
    fine = [(_tone_name(*tone), *tone, LONG_HOLD)
            for tone in sorted(others, key=lambda tone: (tone[0], tone[1])) if tone[1] > FINE_ABOVE]
    return [coarse, fine] if fine else [coarse]


def _tone_name(amplitude, frequency):
    return f"{tag(amplitude, 1e3)}m_{tag(frequency, 1e-6)}meg"


def _source(tones):
    ends = list(itertools.accumulate(hold for *_, hold in tones))
    waves = []
    for (_, amplitude, frequency, hold), end in zip(tones, ends):
        waves.append("0" if amplitude == 0 else f"{amplitude:g}*sin(2*pi*{frequency:g}*(time-{end - hold}u))")
    chain = " : ".join(f"time < {end}u ? {wave}" for wave, end in zip(waves[:-1], ends[:-1]))
    return f"({chain} : {waves[-1]})" if chain else waves[0], ends


def check_deck(corner, netlist, conditions):
    runs = check_plan(conditions)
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
        "vrst rst 0 0",
        f"vhold hold 0 {conditions['hold_level']:g}",
        "xdut vdd 0 in rst avc_out hold peak detector",
        f"bin in 0 v = v(vdd)/2 + {wave}",
        # The hold's leakage is a few picoamperes, which the default gmin would hide.
        ".option gmin=1e-15",
        ".control",
        "save v(avc_out) i(vhold) v(xdut.xpeak.out1) v(xdut.xpeak.vopa) " + " ".join(probes().values()),
        "",
        "* HOLD LEAKAGE",
        "* The hold source sits above the idle output, so that the loop holds, and takes the leakage.",
        "op",
        "let leak = i(vhold)",
        "set leak = $&leak",
        "",
        "* LOOP CHARGING",
        "* With the hold source low the pair steers its whole tail into out1, which the clamp takes into vopa.",
        f"alter vhold dc = {conditions['charging_level']:g}",
        "op",
        "let out1_charging = v(xdut.xpeak.out1)",
        "set out1_charging = $&out1_charging",
        "let vopa_charging = v(xdut.xpeak.vopa)",
        "set vopa_charging = $&vopa_charging",
        f"alter vhold dc = {conditions['hold_level']:g}",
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
    outputs["i_ota_ua"] = "(abs($biasn) + abs($cascn) + abs($srca) + abs($srcb)) * 1e6"
    outputs["i_output_ua"] = "(abs($sink) + abs($sload)) * 1e6"
    outputs["i_follower_ua"] = "abs($ftail) * 1e6"
    outputs["steered_share"] = "(abs($srcb) - abs($tail)) / abs($tail)"
    for branch in ("mirror", "return", "biasn", "cascn", "srca", "srcb", "tail", "sink", "sload", "ftail"):
        del outputs[f"i_{branch}_ua"]
    outputs["leak_pa"] = "$leak * 1e12"
    outputs["out1_charging_v"] = "$out1_charging"
    outputs["vopa_charging_v"] = "$vopa_charging"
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
        "biasn": f"@m.xdut.xpeak.xbiasn.{NFET_PROBE}",
        "cascn": f"@m.xdut.xpeak.xcascn.{NFET_PROBE}",
        "srca": f"@m.xdut.xpeak.xsrca.{PFET_PROBE}",
        "srcb": f"@m.xdut.xpeak.xsrcb.{PFET_PROBE}",
        "tail": f"@m.xdut.xpeak.xtail.{NFET_PROBE}",
        "sink": f"@m.xdut.xpeak.xsink.{NFET_PROBE}",
        "sload": f"@m.xdut.xpeak.xcompload.{NFET_PROBE}",
        "ftail": f"@m.xdut.xpeak.xftail.{NFET_PROBE}",
    }
