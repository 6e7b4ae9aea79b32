import os
import re
import subprocess
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

# A line of the log that voids a run
FAILURE = re.compile(r"^\s*(error|fatal)\b|\berror:|\bsingular matrix\b|\btimestep too small\b",
                     re.IGNORECASE | re.MULTILINE)


class SpiceError(Exception):
    pass


@dataclass
class Plot:
    name: str
    vectors: dict = field(default_factory=dict)


def cores():
    """The cores that this process may run on, which a taskset or a container may hold below the machine's."""
    try:
        return len(os.sched_getaffinity(0)) or 1
    except AttributeError:
        return os.cpu_count() or 1


def version():
    try:
        result = subprocess.run(["ngspice", "-v"], capture_output=True, text=True)
    except FileNotFoundError:
        raise SpiceError("ngspice is not installed") from None
    match = re.search(r"ngspice-(\S+)", result.stdout)
    if result.returncode != 0 or not match:
        raise SpiceError("ngspice -v printed no version")
    return f"ngspice-{match.group(1)}"


def run(deck, folder, name="deck.sp", outputs=()):
    """Run one deck in its own folder with one thread, and return the log. Each file named in outputs
    must be written by the run."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    for output in outputs:
        (folder / output).unlink(missing_ok=True)
    (folder / name).write_text(deck)
    (folder / ".spiceinit").write_text("set num_threads=1\n")
    log = folder / (Path(name).stem + ".log")

    environment = dict(os.environ, OMP_NUM_THREADS="1")
    try:
        result = subprocess.run(["ngspice", "-b", name], cwd=folder, capture_output=True, text=True,
                                env=environment)
    except FileNotFoundError:
        raise SpiceError("ngspice is not installed") from None
    text = result.stdout + result.stderr
    log.write_text(text)

    if result.returncode != 0:
        raise SpiceError(f"ngspice exited with {result.returncode} on {folder / name}: {_last_line(text)}")
    failure = FAILURE.search(text)
    if failure:
        line = text[failure.start():].splitlines()[0].strip()
        raise SpiceError(f"ngspice reported '{line}' on {folder / name}")
    missing = [output for output in outputs if not (folder / output).is_file()]
    if missing:
        raise SpiceError(f"ngspice wrote no {missing[0]} on {folder / name}")
    return text


def _last_line(text):
    lines = [line.strip() for line in text.splitlines() if line.strip()]
    return lines[-1] if lines else "no output"


# RAW FILES

def read_raw(path):
    """Every plot of an ngspice binary raw file, in the order written."""
    path = Path(path)
    try:
        data = path.read_bytes()
    except FileNotFoundError:
        raise SpiceError(f"no raw file {path}") from None

    plots = []
    position = 0
    while position < len(data):
        plot, position = _read_plot(path, data, position)
        plots.append(plot)
    if not plots:
        raise SpiceError(f"{path}: the raw file is empty")
    return plots


def _read_plot(path, data, position):
    marker = data.find(b"Binary:\n", position)
    if marker < 0:
        raise SpiceError(f"{path}: no binary section after byte {position}")
    try:
        header = data[position:marker].decode("ascii")
    except UnicodeDecodeError:
        raise SpiceError(f"{path}: garbled header at byte {position}") from None

    fields = {}
    names = []
    in_variables = False
    for line in header.splitlines():
        if in_variables:
            parts = line.split()
            if len(parts) < 3 or not parts[0].isdigit() or int(parts[0]) != len(names):
                raise SpiceError(f"{path}: garbled variable line '{line.strip()}'")
            names.append(parts[1])
        elif line.startswith("Variables:"):
            in_variables = True
        elif ":" in line:
            key, _, text = line.partition(":")
            fields[key.strip()] = text.strip()

    try:
        count = int(fields["No. Variables"])
        points = int(fields["No. Points"])
    except (KeyError, ValueError):
        raise SpiceError(f"{path}: the header has no variable or point count") from None
    if fields.get("Flags", "").split()[:1] != ["real"]:
        raise SpiceError(f"{path}: only real plots are read, not '{fields.get('Flags', '')}'")
    if len(names) != count:
        raise SpiceError(f"{path}: the header lists {len(names)} variables of {count}")

    start = marker + len(b"Binary:\n")
    end = start + 8 * count * points
    if end > len(data):
        raise SpiceError(f"{path}: truncated, {len(data) - start} of {end - start} bytes of data")
    values = np.frombuffer(data[start:end], dtype="<f8").reshape(points, count)
    vectors = {name: values[:, index].copy() for index, name in enumerate(names)}
    return Plot(fields.get("Plotname", ""), vectors), end
