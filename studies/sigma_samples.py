import argparse
import math
import statistics
import sys
from pathlib import Path

from scipy.stats import chi2

from quill_sizer import check, corners, mismatch, ngspice, passives, sized_netlist, sizing, specification, tables
from quill_sizer import block as blocks
from quill_sizer.devices import ModelError

FOLDER = Path("build/studies/sigma_samples")
CONFIDENCE = 0.9


class StudyError(Exception):
    pass


def interval(values):
    """The sigma's two-sided interval at CONFIDENCE, by the chi-square law of a normal sample's variance."""
    degrees = len(values) - 1
    sigma = statistics.stdev(values)
    tail = (1 - CONFIDENCE) / 2
    return (sigma * math.sqrt(degrees / chi2.ppf(1 - tail, degrees)),
            sigma * math.sqrt(degrees / chi2.ppf(tail, degrees)))


def main():
    parser = argparse.ArgumentParser(description="predicted mismatch sigma against a values table of any sample count")
    parser.add_argument("values", help="spec/values.csv of a signoff run or signoff sim at tt_room")
    parser.add_argument("--first", type=int, help="only samples 1 to N")
    parser.add_argument("--tables", default="build/tables")
    parser.add_argument("--jobs", type=int, default=1)
    arguments = parser.parse_args()

    try:
        block = blocks.load("detector")
        layer = blocks.layer(block)
        spec = specification.read(block)
        samples = check.read_samples(arguments.values, spec.sampled, sizing.TYPICAL, exact=False)
        for name, values in samples.items():
            if arguments.first is not None:
                if not 2 <= arguments.first <= len(values):
                    raise StudyError(f"--first {arguments.first} must lie between 2 and the {len(values)} samples "
                                     f"of {name}")
                samples[name] = values[:arguments.first]

        # PREDICTION
        design = layer.read(block.netlist)
        coefficients = mismatch.read(arguments.tables, block.pdk)
        context = layer.context_of(spec, block.pdk, arguments.tables, FOLDER / "passives", sizing.TYPICAL)
        spread = layer.spread_at(context, design, spec, coefficients, arguments.jobs)
    except (StudyError, blocks.BlockError, corners.CornerError, specification.SpecificationError, check.CheckError,
            tables.TableError, sizing.SizingError, ModelError, passives.PassiveError, ngspice.SpiceError,
            sized_netlist.DesignError, ValueError) as error:
        sys.exit("sigma_samples: " + " ".join(str(error).split()))

    print(f"{'figure':14} {'samples':>7} {'mean':>9} {'sigma':>9} "
          f"{f'{CONFIDENCE:.0%} interval':>19} {'predicted':>9} {'ratio':>6} {'ratio interval':>15}")
    for name, row in spec.sampled.items():
        figure = row.figure.split(".")[-1]
        values = samples[name]
        sigma = statistics.stdev(values)
        low, high = interval(values)
        predicted = spread.sigma[figure]
        print(f"{figure:14} {len(values):7d} {statistics.fmean(values):9.4g} "
              f"{sigma:9.4g} {low:9.4g} {high:9.4g} {predicted:9.4g} {predicted / sigma:6.3f} "
              f"{predicted / high:7.3f} {predicted / low:7.3f}")


if __name__ == "__main__":
    main()
