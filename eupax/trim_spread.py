import argparse
import re
import sys
from collections import defaultdict
from pathlib import Path

from . import figures

# The trimmed-gain row judges each sample against the mismatch-free column. The specification asks
# for every sample within 2% of the run's mean, which can differ from that column by a bias common
# to every sample, so the mean is taken here from the gains that the trim bench printed.

FOLDER = re.compile(r"(?P<corner>\w+?)_sample_(?P<sample>\d+)$")
LIMIT_PCT = 2.0
CORNERS = ("tt", "ss_cold", "ff_hot")

# Untrimmed, the samples' gains spread by about 3% (sigma); a spread far under that means that the
# run drew no mismatch, and then a small trimmed spread proves nothing.
LEAST_UNTRIMMED_SIGMA_PCT = 0.5


def spreads(gains):
    """{corner: (worst deviation from the corner's mean in %, mean)} from {corner: [gains]}."""
    found = {}
    for corner, values in gains.items():
        if not values:
            raise ValueError(f"no sample gain at {corner}")
        if any(value <= 0 for value in values):
            raise ValueError(f"a sample gain at {corner} is not positive")
        mean = sum(values) / len(values)
        found[corner] = (max(100 * abs(value / mean - 1) for value in values), mean)
    return found


def untrimmed_sigma(deviations):
    """Sample standard deviation of the untrimmed gains' deviations, in %."""
    if len(deviations) < 2:
        raise ValueError("a spread needs at least two samples")
    mean = sum(deviations) / len(deviations)
    return (sum((value - mean) ** 2 for value in deviations) / (len(deviations) - 1)) ** 0.5


def check_drawn(untrimmed, corners=CORNERS):
    """Every corner of the row is present, and its samples differ before trim as mismatch makes them."""
    missing = [corner for corner in corners if corner not in untrimmed]
    if missing:
        raise ValueError(f"no samples at {', '.join(missing)}")
    for corner in corners:
        sigma = untrimmed_sigma(untrimmed[corner])
        if sigma < LEAST_UNTRIMMED_SIGMA_PCT:
            raise ValueError(f"the untrimmed gains at {corner} spread by {sigma:.3f} % (sigma), under "
                             f"{LEAST_UNTRIMMED_SIGMA_PCT} %: the samples do not differ")


def read(folder, samples, names=("sample_gain_ua_per_v",)):
    """{corner: [sample gains]} from the trim bench's run folders; each corner must hold every sample.
    With more names, {name: {corner: [values]}}."""
    folder = Path(folder)
    if not folder.is_dir():
        raise figures.MissingFigure(f"{folder} is missing: the trim bench has not run")
    values = {name: defaultdict(dict) for name in names}
    for run in sorted(folder.iterdir()):
        match = FOLDER.match(run.name)
        if match:
            printed = figures.read(run / "command.log", list(names))
            for name in names:
                values[name][match["corner"]][int(match["sample"])] = printed[name]
    if not values[names[0]]:
        raise figures.MissingFigure(f"{folder} holds no sample runs")
    for corner, found in values[names[0]].items():
        if sorted(found) != list(range(1, samples + 1)):
            raise figures.MissingFigure(f"{corner} has samples {sorted(found)}, not 1 to {samples}")
    ordered = {name: {corner: [found[sample] for sample in sorted(found)] for corner, found in by_corner.items()}
               for name, by_corner in values.items()}
    return ordered[names[0]] if len(names) == 1 else ordered


def main(argv=None):
    parser = argparse.ArgumentParser(description="every trimmed sample's gain against its corner's mean")
    parser.add_argument("folder", help="the trim bench's folder in a signoff run, such as build/signoff/eupax/spec/trim")
    parser.add_argument("--samples", type=int, default=20)
    args = parser.parse_args(argv)
    try:
        printed = read(args.folder, args.samples, ("sample_gain_ua_per_v", "untrimmed_dev_pct"))
        check_drawn(printed["untrimmed_dev_pct"])
        found = spreads(printed["sample_gain_ua_per_v"])
    except (figures.MissingFigure, ValueError) as error:
        print(f"trim spread: cannot judge: {error}")
        return 1
    worst = 0.0
    for corner, (spread, mean) in sorted(found.items()):
        sigma = untrimmed_sigma(printed["untrimmed_dev_pct"][corner])
        print(f"trim spread {corner}: {spread:.3f} % (at most {LIMIT_PCT:g}) around a mean of {mean:.4g} uA/V, "
              f"untrimmed sigma {sigma:.2f} %")
        worst = max(worst, spread)
    if worst > LIMIT_PCT:
        print(f"trim spread: FAIL, a sample lies {worst:.3f} % from its corner's mean")
        return 1
    print("trim spread: every sample within 2 % of its corner's mean")
    return 0


if __name__ == "__main__":
    sys.exit(main())
