import argparse
import os
import re
import resource
import shutil
import subprocess
import sys
import tempfile
import time
from pathlib import Path

FIGURE = re.compile(r"^(\w+) = (\S+)\s*$", re.MULTILINE)


class StudyError(Exception):
    pass


def timed(deck, core):
    """Wall and CPU seconds of one ngspice run of a sign-off deck, pinned to a core, in a copy of its folder."""
    if not Path(deck).is_file():
        raise StudyError(f"no deck {deck}")
    with tempfile.TemporaryDirectory() as scratch:
        folder = Path(scratch)
        for path in Path(deck).parent.iterdir():
            if path.is_file() and path.suffix in (".sp", ".spice"):
                shutil.copy(path, folder / path.name)
        (folder / ".spiceinit").write_text("set num_threads=1\n")
        environment = dict(os.environ, OMP_NUM_THREADS="1", SPICE_USERINIT_DIR=str(folder))
        before = resource.getrusage(resource.RUSAGE_CHILDREN)
        start = time.perf_counter()
        result = subprocess.run(["taskset", "-c", str(core), "ngspice", "-b", Path(deck).name], cwd=folder,
                                env=environment, capture_output=True, text=True)
        wall = time.perf_counter() - start
        after = resource.getrusage(resource.RUSAGE_CHILDREN)
    if result.returncode != 0:
        raise StudyError(f"ngspice exited with {result.returncode} on {deck}")
    cpu = after.ru_utime - before.ru_utime + after.ru_stime - before.ru_stime
    return wall, cpu, FIGURE.findall(result.stdout)


def main():
    parser = argparse.ArgumentParser(description="time sign-off decks, runs of each deck taken in turn")
    parser.add_argument("decks", nargs="+", help="run.sp of a sign-off bench folder, with its cells.spice")
    parser.add_argument("--runs", type=int, default=5)
    parser.add_argument("--core", type=int, default=0)
    arguments = parser.parse_args()
    if arguments.runs < 1:
        sys.exit("bench_time: --runs must be at least 1")

    times = {deck: [] for deck in arguments.decks}
    figures = {}
    try:
        for _ in range(arguments.runs):
            for deck in arguments.decks:
                wall, cpu, found = timed(deck, arguments.core)
                if not found:
                    raise StudyError(f"{deck} printed no figures")
                if figures.setdefault(deck, found) != found:
                    raise StudyError(f"{deck} printed other figures on a second run")
                times[deck].append((wall, cpu))
    except StudyError as error:
        sys.exit(f"bench_time: {error}")

    for deck, runs in times.items():
        print(deck)
        print("  wall s  " + " ".join(f"{wall:6.2f}" for wall, _ in runs))
        print("  CPU s   " + " ".join(f"{cpu:6.2f}" for _, cpu in runs))


if __name__ == "__main__":
    main()
