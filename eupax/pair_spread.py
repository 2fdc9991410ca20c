import argparse
import statistics
import sys
import textwrap
from pathlib import Path

from . import figures, trim_spread
from .trim_spread import CORNERS, LEAST_UNTRIMMED_SIGMA_PCT, LIMIT_PCT

# Each sample of the pair bench is two columns on one DAC string, and both count as members of the
# run, so the spread is taken over a corner's 2 N columns about their mean. Mismatch must be drawn for
# each column, so the untrimmed columns of a pair are also required to differ from each other.

SIDES = ("a", "b")
NAMES = ("gain_dev_pct", *(f"gain_dev_pct_{side}" for side in SIDES), *(f"trim_code_{side}" for side in SIDES),
         *(f"sample_gain_{side}_ua_per_v" for side in SIDES), *(f"untrimmed_dev_pct_{side}" for side in SIDES),
         "transistor_runs", "shared_reference_runs")


def failure_text(run, error):
    """The bench's own error line where it printed one, else what is missing."""
    log = run / "command.log"
    if log.exists():
        for line in log.read_text(errors="replace").split("\n"):
            if line.startswith("Error:"):
                return line[len("Error:"):].strip()
    return str(error)


def collect(folder, samples, corners=CORNERS):
    """({corner: [figures of each sample]}, [failures]) from the pair bench's run folders. A sample
    whose folder or figure is missing, and a sample beyond those asked for, is a failure."""
    folder = Path(folder)
    if not folder.is_dir():
        raise figures.MissingFigure(f"{folder} is missing: the pair trim bench has not run")
    found, failures = {}, []
    for corner in corners:
        found[corner] = []
        for sample in range(1, samples + 1):
            run = folder / f"{corner}_sample_{sample}"
            try:
                found[corner].append(figures.read(run / "command.log", NAMES))
            except figures.MissingFigure as error:
                failures.append(f"{corner} sample {sample}: {failure_text(run, error)}")
    for run in sorted(folder.iterdir()):
        match = trim_spread.FOLDER.match(run.name)
        if match and match["corner"] in corners and int(match["sample"]) > samples:
            failures.append(f"{match['corner']} sample {match['sample']}: more samples than the {samples} asked for")
    return found, failures


def columns(printed, name):
    """Both columns' values of every sample, as members of the run: all of a, then all of b."""
    return [sample[name.format(side=side)] for side in SIDES for sample in printed]


def check_pairs_differ(printed, corner):
    """The untrimmed columns of a pair differ as mismatch drawn for each column makes them."""
    if len(printed) < 2:
        raise ValueError(f"a spread at {corner} needs at least two samples")
    differences = [sample["untrimmed_dev_pct_a"] - sample["untrimmed_dev_pct_b"] for sample in printed]
    sigma = statistics.stdev(differences)
    if sigma < LEAST_UNTRIMMED_SIGMA_PCT:
        raise ValueError(f"the untrimmed columns a and b at {corner} differ by {sigma:.3f} % (sigma), under "
                         f"{LEAST_UNTRIMMED_SIGMA_PCT} %: the columns of a pair do not differ")


def judge(found, corners=CORNERS):
    """{corner: figures of the corner's columns}; ValueError when the run cannot be judged."""
    trim_spread.check_drawn({corner: columns(found[corner], "untrimmed_dev_pct_{side}") for corner in corners}, corners)
    summary = {}
    for corner in corners:
        check_pairs_differ(found[corner], corner)
        gains = columns(found[corner], "sample_gain_{side}_ua_per_v")
        untrimmed = columns(found[corner], "untrimmed_dev_pct_{side}")
        spread, mean = trim_spread.spreads({corner: gains})[corner]
        codes = [int(code) for code in columns(found[corner], "trim_code_{side}")]
        runs = [sample["transistor_runs"] for sample in found[corner]]
        shared = [sample["shared_reference_runs"] for sample in found[corner]]
        summary[corner] = {
            "columns": len(gains),
            "untrimmed_sigma_pct": trim_spread.untrimmed_sigma(untrimmed),
            "untrimmed_worst_pct": max(abs(value) for value in untrimmed),
            "reference_worst_pct": max(columns(found[corner], "gain_dev_pct_{side}")),
            "mean_worst_pct": spread,
            "mean_ua_per_v": mean,
            "codes": (min(codes), max(codes)),
            "runs_mean": statistics.mean(runs),
            "runs_max": max(runs),
            "shared_mean": statistics.mean(shared),
        }
    return summary


def verdict(summary):
    """The lines that fail the run: a column off its corner's mean or off the mismatch-free column."""
    failed = []
    for corner, found in summary.items():
        if found["mean_worst_pct"] > LIMIT_PCT:
            failed.append(f"at {corner} a column lies {found['mean_worst_pct']:.3f} % from the mean of the corner's columns")
        if found["reference_worst_pct"] > LIMIT_PCT:
            failed.append(f"at {corner} a column lies {found['reference_worst_pct']:.3f} % from the mismatch-free column")
    return failed


def table(summary, corners, samples):
    rows = [
        ("before trim, 27 C and 1.8 V: sigma", lambda found: f"{found['untrimmed_sigma_pct']:.2f}%"),
        ("before trim, worst", lambda found: f"{found['untrimmed_worst_pct']:.2f}%"),
        (f"after trim, held at the corner: worst against the mismatch-free column (at most {LIMIT_PCT:g}%)",
         lambda found: f"{found['reference_worst_pct']:.2f}%"),
        (f"after trim: worst against the mean of the corner's columns (at most {LIMIT_PCT:g}%)",
         lambda found: f"{found['mean_worst_pct']:.2f}%"),
        ("mean trimmed gain", lambda found: f"{found['mean_ua_per_v']:.4g} uA/V"),
        ("codes used", lambda found: f"{found['codes'][0]} to {found['codes'][1]}"),
        ("pair runs on transistors a sample (mean, most), and shared runs read",
         lambda found: f"{found['runs_mean']:.2g}, {found['runs_max']:.0f}, {found['shared_mean']:.2g}"),
    ]
    lines = [".. list-table::", "   :header-rows: 1", "",
             f"   * - Gain at mid gain, {samples} pairs ({2 * samples} columns) a corner (transistors)"]
    lines += [f"     - {corner}" for corner in corners]
    for label, cell in rows:
        lines.append(f"   * - {label}")
        lines += [f"     - {cell(summary[corner])}" for corner in corners]
    return lines


def listed(words):
    return words[0] if len(words) == 1 else f"{', '.join(words[:-1])} and {words[-1]}"


def note(summary, failures, problem, corners, samples, commit):
    title = "Trim of column pairs"
    opening = (f"Bench ``trim_pair`` trims both columns of a pair on one DAC string, for {samples} fixed-seed mismatch "
               f"samples at {listed(corners)}. Each code is found at 27 C and 1.8 V and then held at the corner, and "
               "both columns of a sample count as members of the run. This note is written by ``eupax.pair_spread`` "
               f"from the run of commit {commit}.")
    lines = [title, "=" * len(title), "", *textwrap.wrap(opening, 100), ""]
    if summary is not None:
        lines += table(summary, corners, samples) + [""]
    if failures:
        lines += ["The run is not judged, because these samples gave no figures:", ""]
        lines += [f"- {failure}" for failure in failures] + [""]
    elif problem:
        lines += [*textwrap.wrap(f"The run is not judged: {problem}.", 100), ""]
    else:
        failed = verdict(summary)
        if failed:
            lines += ["The run fails:", ""] + [f"- {line}" for line in failed] + [""]
        else:
            lines += [*textwrap.wrap(f"Every trimmed column lies within {LIMIT_PCT:g}% of the mean of its corner's "
                                     "columns and of the mismatch-free column.", 100), ""]
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description="every trimmed column of the pair runs against its corner's mean")
    parser.add_argument("folder", help="the pair trim bench's folder in a signoff run, "
                                       "such as build/trim_pair/spec/trim_pair")
    parser.add_argument("--samples", type=int, default=10)
    parser.add_argument("--corners", nargs="+", default=list(CORNERS))
    parser.add_argument("--note", help="reStructuredText note to write, failures included")
    parser.add_argument("--commit", default="unknown")
    args = parser.parse_args(argv)

    summary, failures, problem = None, [], None
    try:
        found, failures = collect(args.folder, args.samples, args.corners)
        if not failures:
            summary = judge(found, args.corners)
    except (figures.MissingFigure, ValueError) as error:
        problem = str(error)
    if args.note:
        Path(args.note).write_text(note(summary, failures, problem, args.corners, args.samples, args.commit))

    for failure in failures:
        print(f"pair spread: no figures: {failure}")
    if failures or problem:
        print(f"pair spread: cannot judge: {problem or f'{len(failures)} samples gave no figures'}")
        return 1
    for corner, found in summary.items():
        print(f"pair spread {corner}: {found['mean_worst_pct']:.3f} % (at most {LIMIT_PCT:g}) around a mean of "
              f"{found['mean_ua_per_v']:.4g} uA/V over {found['columns']} columns, worst against the mismatch-free "
              f"column {found['reference_worst_pct']:.3f} %, untrimmed sigma {found['untrimmed_sigma_pct']:.2f} %")
    failed = verdict(summary)
    for line in failed:
        print(f"pair spread: FAIL, {line}")
    if failed:
        return 1
    print(f"pair spread: every column within {LIMIT_PCT:g} % of its corner's mean")
    return 0


if __name__ == "__main__":
    sys.exit(main())
