import argparse
import json
import math
import random
import time
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

from quill_sizer import block as blocks
from quill_sizer import corners as corner_headers
from quill_sizer import ngspice

PHASES = 16
LIMITS = "signoff/detector.limits.toml"
FOLDER = Path("build/studies/avc_load")
NFET = "sky130_fd_pr__nfet_01v8_lvt"
PFET = "sky130_fd_pr__pfet_01v8_lvt"
XHIGH = "sky130_fd_pr__res_xhigh_po"
BIASED = ("diode", "servo")


# LOADS
# The grounded-gate pfet and the resistors stand alone. The biased pfet
# loads draw their gate bias from vdd_bias, whose current is counted apart
# from the AVC's.
def load_lines(size, load):
    if load == "pfet":
        return [f"xload drain 0 vdd_avc vdd_avc {PFET} w=0.42 l={size['load']:.3f}"]
    if load == "diode":
        # A resistor feeds an nfet mirror, whose output pulls its current
        # through a long diode-connected pfet, in strong inversion, that sets
        # the load's gate. All devices are real.
        return [
            f"xload drain gate_load vdd_avc vdd_avc {PFET} w=0.42 l={size['load']:.3f}",
            f"xloaddiode gate_load gate_load vdd_bias vdd_bias {PFET} w=0.42 l={size['diode']:.3f}",
            f"xloadfeed vdd_bias feed 0 {XHIGH} w=0.35 l={size['feed']:.3f}",
            f"xloadmirror feed feed 0 0 {NFET} w=0.42 l=4",
            f"xloadsink gate_load feed 0 0 {NFET} w=0.42 l={4 / size['sink']:.3f}",
        ]
    if load == "servo":
        # The replica carries a copy of the reference current at the drop
        # that the same current makes across a res_xhigh_po resistor, and the
        # load shares its gate and length with fingers in parallel. The
        # amplifier that holds the replica at that drop is ideal: a gain of
        # 1000, an output from ground to vdd, and no supply current.
        return [
            f"xload drain gate_load vdd_avc vdd_avc {PFET} w=0.42 l={size['load']:.3f} m={round(size['fingers'])}",
            f"xloadreplica held gate_load vdd_bias vdd_bias {PFET} w=0.42 l={size['load']:.3f}",
            f"xloadheld held ng 0 0 {NFET} w=1 l={2 / size['sink']:.3f}",
            f"xloadset vdd_bias set 0 {XHIGH} w=0.35 l={size['set']:.3f}",
            f"xloadsetsink set ng 0 0 {NFET} w=1 l={2 / size['sink']:.3f}",
            "bservo gate_load 0 v=max(0, min(vdd, 0.6 + 1000 * (v(held) - v(set))))",
        ]
    return [f"xload vdd_avc drain 0 sky130_fd_pr__res_{load} w=0.35 l={size['load']:.3f}"]


# QUASI-STATIC AVC DECK
def deck(header, size, load):
    lines = [
        "* quasi-static AVC and reference",
        header,
        "vdd vdd 0 {vdd}",
        "vamplitude amplitude 0 0",
        "vreference vdd vdd_reference 0",
        "vreplica vdd vdd_replica 0",
        "vavc vdd vdd_avc 0",
        "vbias vdd vdd_bias 0",
        f"xdiode ng ng 0 0 {NFET} w=1 l=2",
        f"xwide pg ng source 0 {NFET} w=1 l=2 m=8",
        f"xreference source 0 0 {XHIGH} w=0.35 l={size['reference']:.3f}",
        f"xmirror pg pg vdd_reference vdd_reference {PFET} w=0.42 l=4",
        f"xreturn ng pg vdd_reference vdd_reference {PFET} w=0.42 l=4",
        f"xoutput vb pg vdd_replica vdd_replica {PFET} w=0.42 l={4 / size['ratio']:.3f}",
        ".nodeset v(pg)=0.7 v(ng)=0.4",
        f"xreplica vb vb 0 0 {NFET} w=0.5 l={size['m1']:.3f}",
    ]
    lines += load_lines(size, load)

    # M1 is split into one copy per phase of the tone, and their mean
    # current is drawn from the drain, which a large filter holds still.
    for phase in range(PHASES):
        weight = math.cos(2 * math.pi * phase / PHASES)
        lines += [
            f"bgate{phase} gate{phase} 0 v=v(vb)+v(amplitude)*({weight:.9f})",
            f"edrain{phase} drain{phase} 0 drain 0 1",
            f"xm{phase} drain{phase} gate{phase} 0 0 {NFET} w=0.5 l={size['m1']:.3f} m=4",
        ]
    currents = "+".join(f"i(edrain{phase})" for phase in range(PHASES))
    lines += [
        f"bmean drain 0 i=-({currents})/{PHASES}",
        ".control",
        "dc vamplitude 0 0.2 0.01",
        f"wrdata sweep.out v(drain) i(vreference) i(vreplica) i(vavc) i(vbias){' v(gate_load)' if load in BIASED else ''}",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def simulate(job):
    header, size, load, corner = job
    folder = FOLDER / load / corner
    ngspice.run(deck(header, size, load), folder, "run.sp", outputs=["sweep.out"])
    rows = {}
    for line in (folder / "sweep.out").read_text().splitlines():
        values = [float(word) for word in line.split()]
        rows[round(values[0], 3)] = {
            "out": values[1], "reference": values[3] * 1e6, "replica": values[5] * 1e6, "avc": values[7] * 1e6,
            "bias": values[9] * 1e6, "gate": values[11] if len(values) > 11 else 0.0,
        }
    return corner, rows


# FIGURES AND SCORE
def corner_figures(pool, headers, size, load):
    jobs = [(text, size, load, name) for name, text in headers.items()]
    figures = {}
    for corner, rows in pool.map(simulate, jobs):
        small, large = rows[0.02], rows[0.2]
        figures[corner] = {
            "cg": (small["out"] - large["out"]) / 20 * 1000,
            "avc_min": large["out"],
            "out_20m": small["out"],
            "avc_current": large["avc"],
            "replica": rows[0.0]["replica"],
            "reference": rows[0.0]["reference"],
            "bias": large["bias"],
            "gate": large["gate"],
        }
    return figures


def evaluate(pool, headers, size, load):
    figures = corner_figures(pool, headers, size, load)
    cg_corner = min(figures, key=lambda corner: figures[corner]["cg"])
    out_corner = min(figures, key=lambda corner: figures[corner]["avc_min"])
    worst_cg, worst_out = figures[cg_corner]["cg"], figures[out_corner]["avc_min"]
    hot = figures["ff_hot"]
    margins = [
        (worst_cg - 15) / 15,
        (worst_out - 0.6) / 0.6,
        (1.2 - hot["avc_current"]) / 1.2,
        (0.3 - hot["replica"]) / 0.3,
        (0.6 - hot["reference"]) / 0.6,
        (1.15 - figures["tt_room"]["out_20m"]) / 0.2,
        (0.3 - hot["bias"]) / 0.3,
    ]
    score = min(margins)
    # A biased load is sized within the block's ff_hot budgets (blocks/detector.toml),
    # with the load's bias held to half of the 0.8 uA reserve: any size over
    # them scores below every size within them.
    if load in BIASED:
        over = max(hot["avc_current"] / 1.5, hot["replica"] / 0.4, hot["reference"] / 0.8, hot["bias"] / 0.4)
        if over > 1:
            score = -10 - over
    return score, worst_cg, worst_out, cg_corner, out_corner, hot["avc_current"], hot["bias"]


RANGES = {"m1": (0.5, 8.0), "reference": (30.0, 300.0), "ratio": (0.2, 1.9)}
LOAD_RANGES = {"pfet": (0.5, 20.0), "diode": (0.5, 20.0), "servo": (0.5, 20.0), "xhigh_po": (10.0, 150.0),
               "high_po": (100.0, 1000.0)}
BIAS_RANGES = {
    "diode": {"diode": (2.0, 20.0), "feed": (100.0, 3000.0), "sink": (0.3, 3.0)},
    "servo": {"fingers": (1.0, 20.0), "set": (50.0, 3000.0), "sink": (0.2, 2.0)},
}


def local_search(pool, headers, load, start, steps, generator, log):
    best = (evaluate(pool, headers, start, load), dict(start))
    spread = 0.4
    ranges = dict(RANGES, load=LOAD_RANGES[load], **BIAS_RANGES.get(load, {}))
    for step in range(steps):
        trial = dict(best[1])
        for key in generator.sample(sorted(ranges), 2):
            low, high = ranges[key]
            trial[key] = min(high, max(low, trial[key] * math.exp(generator.gauss(0, spread))))
        result = evaluate(pool, headers, trial, load)
        if result[0] > best[0][0]:
            best = (result, trial)
            log(load, f"step {step}", result, trial)
        spread = max(0.08, spread * 0.99)
    return best


def random_search(pool, headers, load, trials, generator, keep):
    """The best few of random sizes drawn evenly on a log scale, best first."""
    results = []
    ranges = dict(RANGES, load=LOAD_RANGES[load], **BIAS_RANGES.get(load, {}))
    for trial in range(trials):
        size = {key: math.exp(generator.uniform(math.log(low), math.log(high))) for key, (low, high) in ranges.items()}
        results.append((evaluate(pool, headers, size, load), size))
        results.sort(key=lambda item: -item[0][0])
        del results[keep:]
    return results


SCHEMES = ("grounded", "resistor", "diode", "servo")


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--workers", type=int, default=4)
    parser.add_argument("--steps", type=int, default=150)
    parser.add_argument("--seed", type=int, default=1)
    parser.add_argument("--schemes", nargs="+", choices=SCHEMES, default=SCHEMES)
    arguments = parser.parse_args()

    pdk = blocks.kit_path("sky130")
    headers = {name: corner_headers.header(corner, pdk) for name, corner in corner_headers.read(LIMITS).items()}
    began = time.monotonic()

    def log(load, label, result, size):
        rounded = {key: round(value, 3) for key, value in size.items()}
        print(f"{load:9s} {label:12s} margin {result[0]:+.3f}  worst cg {result[1]:5.2f} mV/dB ({result[3]})  "
              f"worst out at 200 mV {result[2]:.3f} V ({result[4]})  ff_hot {result[5]:.2f} uA, bias {result[6]:.2f} uA  "
              f"{json.dumps(rounded)}  {time.monotonic() - began:.0f} s", flush=True)

    with ProcessPoolExecutor(arguments.workers) as pool:
        if "grounded" in arguments.schemes:
            # Attempt 1: first estimate
            first = {"m1": 2.0, "reference": 80.0, "ratio": 1.0, "load": 10.0}
            log("pfet", "attempt 1", evaluate(pool, headers, first, "pfet"), first)

            # Attempt 2: random sizes
            generator = random.Random(arguments.seed)
            best = random_search(pool, headers, "pfet", 60, generator, 1)[0]
            log("pfet", "attempt 2", *best)

            # Attempt 3: local search from the best random size
            result, size = local_search(pool, headers, "pfet", best[1], arguments.steps, generator, lambda *args: None)
            log("pfet", "attempt 3", result, size)

        if "resistor" in arguments.schemes:
            # Resistor loads from one start
            for load, length in (("xhigh_po", 50.0), ("high_po", 400.0)):
                start = {"m1": 1.4, "reference": 130.0, "ratio": 0.8, "load": length}
                result, size = local_search(pool, headers, load, start, arguments.steps, random.Random(arguments.seed),
                                            lambda *args: None)
                log(load, "search", result, size)

        # Biased gates: 60 random sizes, then a local search from each of the best three
        for load in BIASED:
            if load in arguments.schemes:
                generator = random.Random(arguments.seed)
                starts = random_search(pool, headers, load, 60, generator, 3)
                log(load, "random", *starts[0])
                best = None
                for number, (_, start) in enumerate(starts, 1):
                    result, size = local_search(pool, headers, load, start, arguments.steps, generator, lambda *args: None)
                    log(load, f"search {number}", result, size)
                    if best is None or result[0] > best[0][0]:
                        best = (result, size)
                log(load, "best", *best)
                for corner, item in corner_figures(pool, headers, best[1], load).items():
                    print(f"{load:9s} {corner:12s} out at 20 mV {item['out_20m']:.3f} V, at 200 mV {item['avc_min']:.3f} V, "
                          f"cg {item['cg']:5.2f} mV/dB, load gate {item['gate']:.3f} V, M1 branch {item['avc_current']:.2f} uA",
                          flush=True)


if __name__ == "__main__":
    main()
