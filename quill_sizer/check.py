import csv
import math
import re
import statistics
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from quill_sizer import corners as corner_files
from quill_sizer import ngspice

LINE = re.compile(r"^(\w+) = (.*?)\s*$", re.MULTILINE)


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


def run(corner, pdk, text, folder):
    """One check deck at a corner, beside the corner's model header."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "header.sp").write_text(corner_files.header(corner, pdk))
    return ngspice.run(text, folder, "check.sp")


def run_all(selected, pdk, deck_of, folder, jobs):
    """The check deck that deck_of writes for each corner, a run each."""
    with ThreadPoolExecutor(max_workers=max(1, jobs)) as pool:
        futures = {corner.name: pool.submit(run, corner, pdk, deck_of(corner), Path(folder) / corner.name)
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
