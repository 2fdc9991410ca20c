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


def read(folder, samples):
    """{corner: [sample gains]} from the trim bench's run folders; each corner must hold every sample."""
    folder = Path(folder)
    if not folder.is_dir():
        raise figures.MissingFigure(f"{folder} is missing: the trim bench has not run")
    gains = defaultdict(dict)
    for run in sorted(folder.iterdir()):
        match = FOLDER.match(run.name)
        if match:
            value = figures.read(run / "command.log", ["sample_gain_ua_per_v"])["sample_gain_ua_per_v"]
            gains[match["corner"]][int(match["sample"])] = value
    if not gains:
        raise figures.MissingFigure(f"{folder} holds no sample runs")
    for corner, found in gains.items():
        if sorted(found) != list(range(1, samples + 1)):
            raise figures.MissingFigure(f"{corner} has samples {sorted(found)}, not 1 to {samples}")
    return {corner: list(found.values()) for corner, found in gains.items()}


def main(argv=None):
    parser = argparse.ArgumentParser(description="every trimmed sample's gain against its corner's mean")
    parser.add_argument("folder", help="the trim bench's folder in a signoff run, such as build/signoff/eupax/spec/trim")
    parser.add_argument("--samples", type=int, default=20)
    args = parser.parse_args(argv)
    try:
        found = spreads(read(args.folder, args.samples))
    except (figures.MissingFigure, ValueError) as error:
        print(f"trim spread: cannot judge: {error}")
        return 1
    worst = 0.0
    for corner, (spread, mean) in sorted(found.items()):
        print(f"trim spread {corner}: {spread:.3f} % (at most {LIMIT_PCT:g}) around a mean of {mean:.4g} uA/V")
        worst = max(worst, spread)
    if worst > LIMIT_PCT:
        print(f"trim spread: FAIL, a sample lies {worst:.3f} % from its corner's mean")
        return 1
    print("trim spread: every sample within 2 % of its corner's mean")
    return 0


if __name__ == "__main__":
    sys.exit(main())
