import argparse
import os
import sys
from pathlib import Path

from . import figures, linearity, transfer


def log_path():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise figures.MissingFigure("SIGNOFF_DIR is not set")
    return Path(folder) / "run.log"


def column(log, gain):
    """The function figure of a run of three lines: dark, mid-scale, full scale."""
    names = [f"{quantity}_{line}" for line in (1, 2, 3) for quantity in ("iout", "isig", "irst")]
    values = figures.read(log, names)
    lines = [transfer.Line(name, values[f"iout_{line}"], values[f"isig_{line}"], values[f"irst_{line}"])
             for line, name in zip((1, 2, 3), ("dark", "mid", "full"))]
    errors = transfer.transfer_errors(lines, gain)
    return {
        "transfer_error_pct": abs(transfer.worst(errors)),
        "transfer_error_mid_pct": errors["mid"],
        "transfer_error_full_pct": errors["full"],
        "dark_output_ua": values["iout_1"] * 1e6,
    }


# codes and mirror gains that the logic should hold in each line of the column_trim bench
TRIM_LINES = {1: (16, 1), 2: (16, 1), 3: (0, 1), 4: (31, 1), 5: (16, 2), 6: (16, 1), 7: (31, 2)}
TRIM_STEP = 1e-3


def column_trim(log, lines=TRIM_LINES, reference=2, dark=1):
    """Vsd steps and gain ratios of lines at other codes and gains, against the reference line.

    The Vsd step is judged against 1 mV a code. The dark line and the reference line share their
    setting, so together they give the reference gain and the pedestal; a line's gain is then its
    output over the pedestal, per volt of its pd change between the samples, and its ratio to the
    reference gain is judged against k Vsd over the reference's k Vsd."""
    names = [f"{quantity}_{line}" for line in lines for quantity in ("iout", "pd_shs", "pd_shr", "vsd_shs")]
    values = figures.read(log, names)
    code_ref, gain_ref = lines[reference]
    if lines[dark] != lines[reference]:
        raise ValueError("the dark line and the reference line must share their setting")

    def swing(line):
        return values[f"pd_shr_{line}"] - values[f"pd_shs_{line}"]

    if abs(swing(reference) - swing(dark)) < 1e-3:
        raise ValueError("the reference line has no light against the dark line")
    reference_gain = (values[f"iout_{reference}"] - values[f"iout_{dark}"]) / (swing(reference) - swing(dark))
    pedestal = values[f"iout_{dark}"] - reference_gain * swing(dark)

    def gain(line):
        if abs(swing(line)) < 1e-3:
            raise ValueError(f"line {line} has no light")
        return (values[f"iout_{line}"] - pedestal) / swing(line)

    found = {}
    step_errors, ratio_errors = [], []
    for line, (code, mirror) in lines.items():
        if line in (dark, reference):
            continue
        step = values[f"vsd_shs_{line}"] - values[f"vsd_shs_{reference}"]
        step_error = (step - (code - code_ref) * TRIM_STEP) * 1e3
        expected = mirror * values[f"vsd_shs_{line}"] / (gain_ref * values[f"vsd_shs_{reference}"])
        ratio_error = 100 * (gain(line) / reference_gain / expected - 1)
        found[f"vsd_step_error_mv_{line}"] = step_error
        found[f"gain_ratio_error_pct_{line}"] = ratio_error
        step_errors.append(step_error)
        ratio_errors.append(ratio_error)
    found["vsd_step_error_mv"] = max(map(abs, step_errors))
    found["gain_ratio_error_pct"] = max(map(abs, ratio_errors))
    return found


# lines of each column in the pair_function bench: dark, mid-scale, full scale
PAIR_LINES = {"a": (2, 3, 4), "b": (4, 5, 6)}
PAIR_COMMON_DARK = 2


def pair(log, gains, codes, lines=PAIR_LINES, common_dark=PAIR_COMMON_DARK):
    """The function figures of each column of a pair, and the worse column's.

    isig and irst are the pair's sum at the shared vref2. Each column's lines fall where the other
    column holds its light, so the other column's share cancels in the changes from the dark line.
    The Vsd step between the columns, in the line where both are dark, is judged against 1 mV a
    code, so that taps crossed between the columns show."""
    names = [f"{quantity}_{line}" for column in lines for line in lines[column] for quantity in ("isig", "irst")]
    names += [f"iout_{column}_{line}" for column in lines for line in lines[column]]
    names += [f"vsd_shs_{column}_{common_dark}" for column in lines]
    values = figures.read(log, names)
    found = {}
    worst_error = None
    for column, (dark, mid, full) in lines.items():
        column_lines = [transfer.Line(name, values[f"iout_{column}_{line}"], values[f"isig_{line}"], values[f"irst_{line}"])
                        for line, name in zip((dark, mid, full), ("dark", "mid", "full"))]
        errors = transfer.transfer_errors(column_lines, gains[column])
        error = abs(transfer.worst(errors))
        found[f"transfer_error_pct_{column}"] = error
        found[f"transfer_error_mid_pct_{column}"] = errors["mid"]
        found[f"transfer_error_full_pct_{column}"] = errors["full"]
        found[f"dark_output_ua_{column}"] = values[f"iout_{column}_{dark}"] * 1e6
        worst_error = error if worst_error is None else max(worst_error, error)
    found["transfer_error_pct"] = worst_error
    first, second = lines
    step = values[f"vsd_shs_{second}_{common_dark}"] - values[f"vsd_shs_{first}_{common_dark}"]
    found["vsd_step_error_mv"] = (step - (codes[second] - codes[first]) * TRIM_STEP) * 1e3
    return found


def linearity_figures(log, count):
    names = [f"{quantity}_{index}" for index in range(1, count + 1) for quantity in ("pd_shs", "iout")]
    values = figures.read(log, names)
    levels = [values[f"pd_shs_{index}"] for index in range(1, count + 1)]
    outputs = [values[f"iout_{index}"] for index in range(1, count + 1)]
    return {"inl_pct": linearity.inl_pct(levels, outputs)}


def main(argv=None):
    parser = argparse.ArgumentParser(description="figures of a bench from its ngspice log")
    parser.add_argument("bench", choices=["column", "column_trim", "linearity", "pair"])
    parser.add_argument("--gain", type=float, default=1.0, help="mirror gain k of the column run")
    parser.add_argument("--gain-a", type=float, default=1.0, help="mirror gain k of the pair's column a")
    parser.add_argument("--gain-b", type=float, default=1.0, help="mirror gain k of the pair's column b")
    parser.add_argument("--code-a", type=int, default=16, help="trim code of the pair's column a")
    parser.add_argument("--code-b", type=int, default=16, help="trim code of the pair's column b")
    parser.add_argument("--levels", type=int, default=9, help="light levels of the linearity run")
    parser.add_argument("--log", help="ngspice log (default: $SIGNOFF_DIR/run.log)")
    args = parser.parse_args(argv)
    def compute():
        log = Path(args.log) if args.log else log_path()
        if args.bench == "column":
            return column(log, args.gain)
        if args.bench == "column_trim":
            return column_trim(log)
        if args.bench == "pair":
            return pair(log, {"a": args.gain_a, "b": args.gain_b}, {"a": args.code_a, "b": args.code_b})
        return linearity_figures(log, args.levels)

    return figures.report(compute)

if __name__ == "__main__":
    sys.exit(main())
