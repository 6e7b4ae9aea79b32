import argparse
import json
import math
import random
import tempfile
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

from quill_sizer import block as blocks
from quill_sizer import corners as corner_headers
from quill_sizer import ngspice

PHASES = 16
LIMITS = "signoff/detector.limits.toml"
NFET = "sky130_fd_pr__nfet_01v8_lvt"
PFET = "sky130_fd_pr__pfet_01v8_lvt"
XHIGH = "sky130_fd_pr__res_xhigh_po"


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
        f"xdiode ng ng 0 0 {NFET} w=1 l=2",
        f"xwide pg ng source 0 {NFET} w=1 l=2 m=8",
        f"xreference source 0 0 {XHIGH} w=0.35 l={size['reference']:.3f}",
        f"xmirror pg pg vdd_reference vdd_reference {PFET} w=0.42 l=4",
        f"xreturn ng pg vdd_reference vdd_reference {PFET} w=0.42 l=4",
        f"xoutput vb pg vdd_replica vdd_replica {PFET} w=0.42 l={4 / size['ratio']:.3f}",
        ".nodeset v(pg)=0.7 v(ng)=0.4",
        f"xreplica vb vb 0 0 {NFET} w=0.5 l={size['m1']:.3f}",
    ]
    if load == "pfet":
        lines.append(f"xload drain 0 vdd_avc vdd_avc {PFET} w=0.42 l={size['load']:.3f}")
    else:
        lines.append(f"xload vdd_avc drain 0 sky130_fd_pr__res_{load} w=0.35 l={size['load']:.3f}")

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
        "wrdata sweep.out v(drain) i(vreference) i(vreplica) i(vavc)",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def simulate(job):
    header, size, load, corner = job
    with tempfile.TemporaryDirectory() as folder:
        ngspice.run(deck(header, size, load), folder, "run.sp", outputs=["sweep.out"])
        output = Path(folder, "sweep.out")
        rows = {}
        for line in output.read_text().splitlines():
            values = [float(word) for word in line.split()]
            rows[round(values[0], 3)] = {
                "out": values[1], "reference": values[3] * 1e6, "replica": values[5] * 1e6, "avc": values[7] * 1e6,
            }
    return corner, rows


# FIGURES AND SCORE
def evaluate(pool, headers, size, load):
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
        }
    worst_cg = min(figures.values(), key=lambda item: item["cg"])["cg"]
    worst_out = min(figures.values(), key=lambda item: item["avc_min"])["avc_min"]
    hot = figures["ff_hot"]
    margins = [
        (worst_cg - 15) / 15,
        (worst_out - 0.6) / 0.6,
        (1.2 - hot["avc_current"]) / 1.2,
        (0.3 - hot["replica"]) / 0.3,
        (0.6 - hot["reference"]) / 0.6,
        (1.15 - figures["tt_room"]["out_20m"]) / 0.2,
    ]
    return min(margins), worst_cg, worst_out


RANGES = {"m1": (0.5, 8.0), "reference": (30.0, 300.0), "ratio": (0.2, 1.9)}
LOAD_RANGES = {"pfet": (0.5, 20.0), "xhigh_po": (10.0, 150.0), "high_po": (100.0, 1000.0)}


def local_search(pool, headers, load, start, steps, generator, log):
    best = (evaluate(pool, headers, start, load), dict(start))
    spread = 0.4
    ranges = dict(RANGES, load=LOAD_RANGES[load])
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


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--workers", type=int, default=4)
    parser.add_argument("--steps", type=int, default=150)
    parser.add_argument("--seed", type=int, default=1)
    arguments = parser.parse_args()

    pdk = blocks.kit_path("sky130")
    headers = {name: corner_headers.header(corner, pdk) for name, corner in corner_headers.read(LIMITS).items()}

    def log(load, label, result, size):
        rounded = {key: round(value, 3) for key, value in size.items()}
        print(f"{load:9s} {label:12s} margin {result[0]:+.3f}  worst cg {result[1]:5.2f} mV/dB  "
              f"worst out at 200 mV {result[2]:.3f} V  {json.dumps(rounded)}", flush=True)

    with ProcessPoolExecutor(arguments.workers) as pool:
        # Attempt 1: first estimate
        first = {"m1": 2.0, "reference": 80.0, "ratio": 1.0, "load": 10.0}
        log("pfet", "attempt 1", evaluate(pool, headers, first, "pfet"), first)

        # Attempt 2: random sizes
        generator = random.Random(arguments.seed)
        best = None
        for trial in range(60):
            size = {key: math.exp(generator.uniform(math.log(low), math.log(high))) for key, (low, high) in RANGES.items()}
            size["load"] = math.exp(generator.uniform(*map(math.log, LOAD_RANGES["pfet"])))
            result = evaluate(pool, headers, size, "pfet")
            if best is None or result[0] > best[0][0]:
                best = (result, size)
        log("pfet", "attempt 2", *best)

        # Attempt 3: local search from the best random size
        result, size = local_search(pool, headers, "pfet", best[1], arguments.steps, generator, lambda *args: None)
        log("pfet", "attempt 3", result, size)

        # Resistor loads from one start
        for load, length in (("xhigh_po", 50.0), ("high_po", 400.0)):
            start = {"m1": 1.4, "reference": 130.0, "ratio": 0.8, "load": length}
            result, size = local_search(pool, headers, load, start, arguments.steps, random.Random(arguments.seed), lambda *args: None)
            log(load, "search", result, size)


if __name__ == "__main__":
    main()
