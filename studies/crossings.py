import argparse
import re
import shlex
import subprocess
import sys
import tomllib
from concurrent.futures import ProcessPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from quill_sizer import block as blocks
from quill_sizer import corners, ngspice

LIMITS = Path("signoff/detector.limits.toml")
NETLIST = Path("netlists/detector.spice")
BENCH = Path("benches/amplitude.sp")
FOLDER = Path("build/studies/crossings")
STUDY = Path("studies/crossings.py")

# Crossings that the corner ranges allow, at both supply ends. The first two
# pairs are the plan's. The last two are the worst directions for a resistor
# load: high passives with a fast nfet at -40 C, low passives with a slow
# nfet at 85 C.
CROSSINGS = [
    ("ss", "low", -40), ("ff", "high", 85),
    ("ff", "high", -40), ("ss", "low", 85),
]
SUPPLIES = (1.14, 1.26)

# Locked corners where the start-up is weakest, run at their own supply and only with a slow ramp
WEAK_STARTS = ("ss_cold", "sf_cold")

# At ss_cold a reference that stayed off carries about 1e-16 A and one that
# started about 4e-8 A, so 1 nA at idle separates the two with margin.
STARTED = 1e-9

# Half way up the ramp the supply must read half its end value.
RAMP_TOLERANCE = 1e-3

# The bench prints idd_ua twice, idle and with the 200 mV tone
INSTANCES = {"idd_ua": ("idle", "200 mV")}

# Magic writes fixed-width resistors, whose wrappers the kit keeps apart from the corner models.
WRAPPERS = Path("libs.tech/combined/rescap/sky130_fd_pr__model__res.model.spice")

UNITS = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0}
FIGURE = re.compile(r"^(\w+) = ([-+\d.eE]+)$", re.M)


class StudyError(Exception):
    pass


@dataclass
class Case:
    name: str
    corner: corners.Corner
    folder: Path


def seconds(text):
    match = re.fullmatch(r"(\d+(?:\.\d*)?(?:e[-+]?\d+)?)([fpnum]?)s?", text.strip().lower())
    if not match:
        raise StudyError(f"'{text}' is not a time such as 1m or 10u")
    return float(match[1]) * UNITS[match[2]]


# BENCH REWRITE

RAMP = re.compile(r"^(vdd vdd 0 pwl\(0 0 )(\S+)( \{vdd\}\))$", re.M)
TIMES = re.compile(r"^\.param ((?:t\d=\S+ ?)+)$", re.M)
TRAN = re.compile(r"^tran ", re.M)
END = re.compile(r"^\.endc$", re.M)
DUT = re.compile(r"^xdut vdd 0 in avc_out detector$", re.M)


def rewrite(bench, ramp, probes):
    """The bench with its supply ramped over ramp seconds, or over its own ramp if ramp is None, the tones
    and windows shifted by the extra ramp time, and the reference current and the supply half way up the
    ramp measured. Returns the deck and the ramp."""
    for pattern, shape in ((RAMP, "vdd vdd 0 pwl(0 0 T {vdd})"), (TIMES, ".param t1=... t7=..."),
                           (TRAN, "tran ..."), (END, ".endc"), (DUT, "xdut vdd 0 in avc_out detector")):
        count = len(pattern.findall(bench))
        if count != 1:
            raise StudyError(f"{BENCH}: {count} lines of the form '{shape}', not one")

    own = seconds(RAMP.search(bench)[2])
    ramp = own if ramp is None else ramp
    if ramp < own * (1 - 1e-9):
        raise StudyError(f"a ramp of {ramp:g} s is shorter than the bench's own {own:g} s")
    extra = ramp - own
    times = {name: seconds(value) for name, value in re.findall(r"(t\d)=(\S+)", TIMES.search(bench)[1])}
    if sorted(times) != [f"t{index}" for index in range(1, 8)]:
        raise StudyError(f"{BENCH}: the tone times are {', '.join(sorted(times))}, not t1 to t7")

    shifted = " ".join(f"{name}={(value + extra) * 1e6:.6g}u" for name, value in times.items())
    measures = "\n".join([
        f"let reference_current = {' + '.join(f'abs({probe})' for probe in probes)}",
        "meas tran reference_idle avg reference_current from=$&start1 to=$&t1",
        f"meas tran supply_half find v(vdd) at={ramp / 2:.9g}",
        "let reference = reference_idle * 1e9",
        'echo "reference_na = $&reference"',
        'echo "supply_half_v = $&supply_half"',
        ".endc",
    ])
    bench = RAMP.sub(lambda match: f"{match[1]}{ramp * 1e6:.6g}u{match[3]}", bench)
    bench = TIMES.sub(lambda match: f".param {shifted}", bench)
    bench = TRAN.sub(lambda match: f"save all {' '.join(probes)}\ntran ", bench)
    bench = END.sub(lambda match: measures, bench)

    if f"pwl(0 0 {ramp * 1e6:.6g}u {{vdd}})" not in bench or f".param {shifted}\n" not in bench:
        raise StudyError(f"{BENCH}: the ramp of {ramp:g} s was not written into the deck")
    return bench, ramp


# REFERENCE PROBE

def subcircuits(text):
    cells, name = {}, None
    lines = []
    for line in text.lower().splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        elif line.strip() and not line.lstrip().startswith("*"):
            lines.append(line.strip())
    for line in lines:
        words = line.split()
        if words[0] == ".subckt":
            name = words[1]
            cells[name] = []
        elif words[0] == ".ends":
            name = None
        elif name:
            cells[name].append(words)
    return cells


def reference_probes(netlist):
    """The drain current vectors of the reference's diode-connected pfets on node pg, in a netlist with the
    bias as a subcircuit or in one that Magic extracted flat, where the node is xbias_pg."""
    try:
        cells = subcircuits(netlist.read_text())
    except FileNotFoundError:
        raise StudyError(f"no netlist {netlist}") from None
    if "detector" not in cells:
        raise StudyError(f"{netlist}: no subcircuit detector")

    instances = [words[0] for words in cells["detector"]
                 if words[0].startswith("x") and [word for word in words if "=" not in word][-1] == "bias"]
    if len(instances) == 1 and "bias" in cells:
        prefix, node, devices = f"xdut.{instances[0]}.", "pg", cells["bias"]
    else:
        prefix, node, devices = "xdut.", "xbias_pg", cells["detector"]

    probes = [f"@m.{prefix}{words[0]}.m{words[5]}[id]" for words in devices
              if words[0].startswith("x") and len(words) > 5 and "pfet" in words[5]
              and words[2] == node and sorted((words[1], words[3])) == sorted((node, "vdd"))]
    if not probes:
        raise StudyError(f"{netlist}: no diode-connected pfet from vdd on the reference's node {node}")
    return probes


# RUNS

def simulate(job):
    case, netlist, bench, ramp = job
    kit = blocks.kit_path("sky130")
    wrappers = kit / WRAPPERS
    if not wrappers.is_file():
        raise StudyError(f"no resistor wrappers {wrappers}")
    deck = f"* crossing {case.name}\n{corners.header(case.corner, kit)}.include {wrappers}\n"
    deck += f".include {netlist.resolve()}\n{bench}"
    log = ngspice.run(deck, case.folder, "run.sp")

    figures = {}
    for name, value in FIGURE.findall(log):
        figures.setdefault(name, []).append(float(value))
    for name in ("reference_na", "supply_half_v"):
        if len(figures.get(name, [])) != 1:
            raise StudyError(f"{case.name}: ngspice printed {name} {len(figures.get(name, []))} times, "
                             f"see {case.folder / 'run.log'}")
    half = figures["supply_half_v"][0]
    if abs(half - case.corner.vdd / 2) > RAMP_TOLERANCE:
        raise StudyError(f"{case.name}: the supply reads {half:.4g} V half way up a {ramp:g} s ramp, "
                         f"not {case.corner.vdd / 2:.4g} V")
    return case, figures


def columns(rows, figures, name):
    """The columns of a run's figures, each with its values and whether each missed its limit."""
    cells = []
    for figure, limits in rows.items():
        values = figures.get(figure, [])
        labels = INSTANCES.get(figure, ("",))
        if len(values) != len(labels):
            raise StudyError(f"{name}: ngspice printed {figure} {len(values)} times, not {len(labels)}")
        for label, value in zip(labels, values):
            missed = any(("min" in row and not value >= row["min"]) or ("max" in row and not value <= row["max"])
                         for row in limits)
            cells.append((f"{figure} {label}".strip(), value, missed))
    return cells


def limit_text(limits):
    return ", ".join([f"min {row['min']:g}" for row in limits if "min" in row]
                     + [f"max {row['max']:g}" for row in limits if "max" in row])


# REPORT

def provenance(netlist):
    inputs = [STUDY, BENCH, LIMITS, Path("quill_sizer/corners.py"), Path("quill_sizer/ngspice.py")]
    inside = netlist.resolve().is_relative_to(Path.cwd().resolve())
    if inside:
        inputs.append(netlist)
    try:
        commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], capture_output=True, text=True,
                                check=True).stdout.strip()
        status = subprocess.run(["git", "status", "--porcelain", "--", *map(str, inputs)],
                                capture_output=True, text=True, check=True).stdout
    except (FileNotFoundError, subprocess.CalledProcessError) as error:
        raise StudyError(f"git cannot name the commit: {error}") from None
    changed = [line[3:] for line in status.splitlines()]
    text = f"at commit {commit}"
    if changed:
        text += f", with uncommitted changes to {', '.join(changed)}"
    if not inside:
        text += ", on a netlist outside the repository"
    return text


def duration(time):
    return f"{time * 1e3:g} ms" if time >= 1e-3 else f"{time * 1e6:g} us"


def table(header, body):
    widths = [max(len(line[index]) for line in header + body) for index in range(len(header[0]))]
    rule = "  ".join("=" * width for width in widths)

    def line(cells):
        return "  ".join(cell.ljust(width) for cell, width in zip(cells, widths)).rstrip()

    return "\n".join([rule, *map(line, header), rule, *map(line, body), rule]) + "\n"


def report(results, rows, ramp, netlist, run):
    names = [label for label, _, _ in columns(rows, results[0][1], results[0][0].name)]
    limits = []
    for figure, figure_limits in rows.items():
        limits += [limit_text(figure_limits)] * len(INSTANCES.get(figure, ("",)))
    header = [["Case", "Supply", *names, "Reference"], ["\\", "V", *limits, "nA"]]

    body = []
    for case, figures in results:
        cells = [f"{value:.4g}{' missed' if missed else ''}" for _, value, missed in columns(rows, figures, case.name)]
        current = figures["reference_na"][0]
        reference = f"{current:.4g}{' off' if current * 1e-9 < STARTED else ''}"
        body.append([case.name, f"{case.corner.vdd:.2f}", *cells, reference])

    command = shlex.join(["python", str(STUDY), *sys.argv[1:]])
    lines = [
        f".. Generated by {STUDY}: run it again rather than edit this file.",
        "",
        f"Supply ramp {duration(ramp)}, on {netlist} (``{command}`` {run}).",
        "",
        table(header, body),
    ]
    return "\n".join(lines)


# JOBS

def cases(selected, slow, folder):
    jobs = []
    for process, passives, temperature in CROSSINGS:
        for supply in SUPPLIES:
            crossing = f"{process}_{passives}_{temperature:+d}C"
            corner = corners.Corner(crossing, process, supply, temperature, passives, passives)
            jobs.append((crossing, Case(crossing, corner, folder / f"{crossing}_{supply:.2f}V")))
    if slow:
        for name in WEAK_STARTS:
            corner = corners.select(LIMITS, name)
            jobs.append((name, Case(name, corner, folder / f"{name}_{corner.vdd:.2f}V")))

    if not selected:
        return [case for _, case in jobs]
    known = {name for name, _ in jobs} | {case.folder.name for _, case in jobs}
    unknown = [name for name in selected if name not in known]
    if unknown:
        locked = [name for name in unknown if name in WEAK_STARTS]
        if locked:
            raise StudyError(f"{', '.join(locked)} runs only with --ramp")
        raise StudyError(f"no case {', '.join(unknown)} (cases: {', '.join(sorted(known))})")
    return [case for name, case in jobs if name in selected or case.folder.name in selected]


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--workers", type=int, default=2)
    parser.add_argument("--ramp", help="supply ramp time, such as 1m, in place of the bench's own")
    parser.add_argument("--netlist", type=Path, default=NETLIST)
    parser.add_argument("--corners", help="comma-separated cases, such as ss_low_-40C or ss_low_-40C_1.14V")
    parser.add_argument("--folder", type=Path, default=FOLDER)
    arguments = parser.parse_args()

    try:
        if not 1 <= arguments.workers <= 3:
            raise StudyError(f"--workers {arguments.workers}: the study runs 1 to 3 ngspice runs at once")
        ramp = seconds(arguments.ramp) if arguments.ramp else None
        bench, ramp = rewrite(BENCH.read_text().split("\n", 1)[1], ramp, reference_probes(arguments.netlist))
        folder = arguments.folder / f"ramp_{arguments.ramp}" if arguments.ramp else arguments.folder
        selected = [name.strip() for name in arguments.corners.split(",")] if arguments.corners else []
        jobs = cases(selected, arguments.ramp is not None, folder)
        rows = {}
        for row in tomllib.loads(LIMITS.read_text())["spec"]:
            if row["figure"].startswith("amplitude.") and "samples" not in row:
                rows.setdefault(row["figure"].split(".")[1], []).append(row)
        if not rows:
            raise StudyError(f"{LIMITS}: no row of the amplitude bench")

        run = provenance(arguments.netlist)

        results = []
        with ProcessPoolExecutor(arguments.workers) as pool:
            for case, figures in pool.map(simulate, [(case, arguments.netlist, bench, ramp) for case in jobs]):
                cells = [f"{label} {value:.4g}{' MISSED' if missed else ''}"
                         for label, value, missed in columns(rows, figures, case.name)]
                current = figures["reference_na"][0]
                state = "OFF" if current * 1e-9 < STARTED else "started"
                print(f"{case.folder.name:22s} reference {state} {current:.4g} nA, " + ", ".join(cells), flush=True)
                results.append((case, figures))

        text = report(results, rows, ramp, arguments.netlist, run)
        folder.mkdir(parents=True, exist_ok=True)
        (folder / "table.rst").write_text(text)
        print(f"\n{folder / 'table.rst'}:\n\n{text}", end="")
    except (StudyError, corners.CornerError, blocks.BlockError, ngspice.SpiceError) as error:
        sys.exit(f"crossings: {error}")


if __name__ == "__main__":
    main()
