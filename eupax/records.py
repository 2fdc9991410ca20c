import argparse
import re
import subprocess
import sys
import tempfile
from pathlib import Path

import numpy

from . import model

# A trimmed column takes each block's shift from a mismatch sample chosen at random, because the
# blocks' mismatch draws are independent, so 30 samples give far more distinct columns.

SETTINGS = {"lowest": (1.525, 0), "mid": (1.478, 0), "highest": (1.43, 1)}  # vref1 and gain2
CODES = (0, 16, 31)
LIGHT = numpy.linspace(0.0, 1.0, 21)  # parts of full-scale light, which discharges pd by 0.5 V
VRST = 0.65
FLAT_FIELDS = (0.2, 0.8)  # the production trim's two flat fields
COLUMNS = 300
SEED = 1
SAMPLE = re.compile(r"(?P<corner>\w+?)_sample_(?P<sample>\d+)$")
DC_NAMES = ("u0", "g0", "g1", "g2", "g3", "h0", "h1", "vos0", "vos_i", "vos_cm", "ika",
            "dac_step", "dac_offset", "ratio1_0", "ratio1_i", "ratio2_0", "ratio2_i")
BLOCKS = {"pixel": ("g0", "g1", "g2", "g3", "h0", "h1"), "loop": ("vos0", "vos_i", "vos_cm", "ika"),
          "dac": ("dac_step", "dac_offset"), "mirror": ("ratio1_0", "ratio1_i", "ratio2_0", "ratio2_i")}


class RecordFailed(Exception):
    pass


# MEASURES

def inl_pct(levels, outputs):
    """Largest deviation from the least-squares line, in % of the line's span over the levels."""
    levels, outputs = numpy.asarray(levels, dtype=float), numpy.asarray(outputs, dtype=float)
    if levels.shape != outputs.shape or levels.size < 3 or numpy.ptp(levels) == 0:
        raise ValueError("nonlinearity needs three or more distinct levels")
    slope, offset = numpy.polyfit(levels, outputs, 1)
    span = abs(slope) * numpy.ptp(levels)
    if span == 0:
        raise ValueError("the transfer has no slope")
    return 100 * numpy.max(numpy.abs(outputs - (slope * levels + offset))) / span, -slope


def nearest_code(gains, target):
    """Index of the gain nearest the target."""
    if target <= 0 or not len(gains):
        raise ValueError("a trim needs gains and a positive target")
    return int(numpy.argmin(numpy.abs(numpy.asarray(gains) / target - 1)))


def spread(values):
    """(mean, sigma, largest distance from the mean) of a record's values."""
    values = numpy.asarray(values, dtype=float)
    if values.size < 2 or not numpy.all(numpy.isfinite(values)):
        raise ValueError("a spread needs two or more finite values")
    mean = values.mean()
    return mean, values.std(ddof=1), numpy.max(numpy.abs(values - mean))


# MODEL RUNS

def lines(folder, coefficients, plan, vref2=1.55):
    """iout of each line of plan, a list of (pd at shs, code, gain2, vref1), in one Icarus run.

    vref1 is one for the whole run, so a plan holds lines of one setting's vref1."""
    vref1 = {line[3] for line in plan}
    if len(vref1) != 1:
        raise RecordFailed("one run takes one vref1")
    levels = [(signal, VRST) for signal, *_ in plan]
    extra = {}
    for index, (_, code, gain2, _) in enumerate(plan, start=1):
        extra[f"code_{index}"] = code
        extra[f"gain2_{index}"] = gain2
    return model.model_lines(folder, coefficients, levels, code=plan[0][1], vref1=vref1.pop(),
                             gain2=plan[0][2], vref2=vref2, per_line=extra)


def pd_at_shs(light, pull):
    """pd at the end of shs: the reset level, the pull of en's edges, less the light's 0.5 V a full scale."""
    return VRST + pull - 0.5 * numpy.asarray(light)


def transfer(folder, coefficients, pull):
    """{(setting, code): (gain in A/V, INL in % FS, outputs)} over the swing."""
    found = {}
    levels = pd_at_shs(LIGHT, pull)
    for setting, (vref1, gain2) in SETTINGS.items():
        for code in CODES:
            outputs = lines(folder, coefficients, [(level, code, gain2, vref1) for level in levels])
            inl, gain = inl_pct(levels, outputs)
            found[setting, code] = (gain, inl, outputs)
    return found


def flat_field_gains(folder, coefficients, pull, setting="mid", codes=range(32)):
    """Gain from the two flat fields at each code, in one run."""
    vref1, gain2 = SETTINGS[setting]
    levels = pd_at_shs(FLAT_FIELDS, pull)
    plan = [(level, code, gain2, vref1) for code in codes for level in levels]
    outputs = lines(folder, coefficients, plan)
    swing = levels[0] - levels[1]
    return [(outputs[2 * index + 1] - outputs[2 * index]) / swing for index in range(len(codes))]


def dark_output(folder, coefficients, code, pull):
    vref1, gain2 = SETTINGS["mid"]
    return lines(folder, coefficients, [(VRST + pull, code, gain2, vref1)])[0]


# INPUTS

def corner_coefficients(folder):
    """{corner: coefficients} from the model bench's run folders."""
    found = {}
    for run in sorted(Path(folder).iterdir()) if Path(folder).is_dir() else []:
        path = run / "coefficients.txt"
        if path.exists():
            found[run.name] = model.read_coefficients(path)
    if not found:
        raise RecordFailed(f"{folder} holds no model bench run")
    return found


def dark_pull(folder):
    """pd's pull at the end of shs in the dark line, from the model bench's column run."""
    log = Path(folder) / "column.log"
    values = model.figures.read(log, ["pd_shs_1", "pd_shr_1"])
    return values["pd_shs_1"] - values["pd_shr_1"]


def samples(folder, corner):
    """[{(condition, draw): coefficients}] of every mismatch sample of a corner."""
    found = {}
    for run in Path(folder).iterdir() if Path(folder).is_dir() else []:
        match = SAMPLE.match(run.name)
        if match and match["corner"] == corner:
            sets = {}
            for condition in ("search", "corner"):
                for draw in ("sample", "plain"):
                    path = run / f"blocks_{condition}_{draw}.txt"
                    if not path.exists():
                        raise RecordFailed(f"{path} is missing")
                    sets[condition, draw] = model.read_coefficients(path)
            found[int(match["sample"])] = sets
    if len(found) < 2:
        raise RecordFailed(f"{folder} holds fewer than two samples of {corner}")
    return [found[index] for index in sorted(found)]


def column_draw(nominal, plain, drawn):
    """A column's coefficients: each block's shift from the mismatch-free run, added to the nominal.

    drawn maps each block to the coefficients of the sample that it takes its shift from."""
    column = dict(nominal)
    for block, names in BLOCKS.items():
        for name in names:
            column[name] = nominal[name] + drawn[block][name] - plain[name]
    return column


# RECORDS

def trimmed_columns(folder, nominal_search, nominal_corner, draws, pull, rng):
    """Figures of COLUMNS columns trimmed at mid gain on the model at the search conditions and
    held at the corner, each block's mismatch taken from a sample chosen at random."""
    reference_search = flat_field_gains(folder, nominal_search, pull, codes=[16])[0]
    reference = {setting: flat_field_gains(folder, nominal_corner, pull, setting, codes=[16])[0] for setting in SETTINGS}
    dark_reference = dark_output(folder, nominal_corner, 16, pull)
    record = {key: [] for key in ("untrimmed", "trimmed", "code", "dark_before", "dark_after",
                                  "lowest", "highest")}
    for _ in range(COLUMNS):
        chosen = {block: draws[rng.integers(len(draws))] for block in BLOCKS}
        search = column_draw(nominal_search, draws[0]["search", "plain"],
                             {block: chosen[block]["search", "sample"] for block in BLOCKS})
        held = column_draw(nominal_corner, draws[0]["corner", "plain"],
                           {block: chosen[block]["corner", "sample"] for block in BLOCKS})
        code = nearest_code(flat_field_gains(folder, search, pull), reference_search)
        at_corner = flat_field_gains(folder, held, pull, codes=[16, code])
        record["untrimmed"].append(100 * (at_corner[0] / reference["mid"] - 1))
        record["trimmed"].append(100 * (at_corner[1] / reference["mid"] - 1))
        record["code"].append(code)
        record["dark_before"].append(1e9 * (dark_output(folder, held, 16, pull) - dark_reference))
        record["dark_after"].append(1e9 * (dark_output(folder, held, code, pull) - dark_reference))
        for setting in ("lowest", "highest"):
            gain = flat_field_gains(folder, held, pull, setting, codes=[code])[0]
            record[setting].append(100 * (gain / reference[setting] - 1))
    return record


def judged(corner, record, value, limit, met):
    return (corner, record, f"{value:.3g}", limit, "met" if met else "missed")


def section(title, text, rows, header):
    return "\n".join([title, "-" * len(title), "", *([text, ""] if text else []), table(rows, header)])


def table(rows, header):
    widths = [max(len(str(row[index])) for row in rows + [header]) for index in range(len(header))]
    rule = "  ".join("=" * width for width in widths)
    text = [rule, "  ".join(str(cell).ljust(width) for cell, width in zip(header, widths)), rule]
    text += ["  ".join(str(cell).ljust(width) for cell, width in zip(row, widths)) for row in rows]
    return "\n".join(text + [rule, ""])


def main(argv=None):
    parser = argparse.ArgumentParser(description="the model's records: transfer at every setting and trimmed columns")
    parser.add_argument("models", help="the model bench's run folder, such as build/model/spec/model")
    parser.add_argument("blocks", help="the model_blocks bench's run folder of mismatch samples")
    parser.add_argument("output", help="the reStructuredText record to write")
    parser.add_argument("--commit", required=True, help="the commit whose runs these are")
    args = parser.parse_args(argv)
    try:
        text = records(Path(args.models), Path(args.blocks), args.commit)
    except (RecordFailed, model.SimulationFailed, model.figures.MissingFigure, ValueError) as error:
        print(f"Error: {error}")
        return 1
    Path(args.output).write_text(text)
    print(f"wrote {args.output}")
    return 0


def records(models, blocks, commit):
    nominal = corner_coefficients(models)
    rng = numpy.random.default_rng(SEED)
    transfer_rows, trim_rows, setting_rows, offset_rows, limit_rows = [], [], [], [], []
    with tempfile.TemporaryDirectory() as scratch:
        folder = Path(scratch)
        for corner, coefficients in nominal.items():
            pull = dark_pull(models / corner)
            found = transfer(folder, coefficients, pull)
            ratio = found["highest", 16][0] / found["lowest", 16][0]
            for (setting, code), (gain, inl, _) in found.items():
                transfer_rows.append((corner, setting, code, f"{1e6 * gain:.3f}", f"{inl:.2f}"))
            transfer_rows.append((corner, "ratio", 16, f"{ratio:.2f}", ""))
            worst_inl = max(inl for _, inl, _ in found.values())
            limit_rows.append(judged(corner, "nonlinearity, worst setting and code", worst_inl, "at most 2.5 % FS", worst_inl <= 2.5))
            limit_rows.append(judged(corner, "gain ratio, highest over lowest", ratio, "at least 8", ratio >= 8))

            draws = samples(blocks, corner)
            search_nominal = {**coefficients, **{name: draws[0]["search", "plain"][name] for name in DC_NAMES}}
            record = trimmed_columns(folder, search_nominal, coefficients, draws, pull, rng)
            for name, label in (("untrimmed", "before trim"), ("trimmed", "after trim")):
                mean, sigma, worst = spread(record[name])
                trim_rows.append((corner, label, f"{mean:+.2f}", f"{sigma:.2f}", f"{worst:.2f}"))
            limit_rows.append(judged(corner, "trimmed gain, worst from the mean", worst, "at most 2 %", worst <= 2))
            for setting in ("lowest", "highest"):
                mean, sigma, worst = spread(record[setting])
                setting_rows.append((corner, setting, f"{mean:+.2f}", f"{sigma:.2f}", f"{worst:.2f}"))
            for name, label in (("dark_before", "before trim"), ("dark_after", "after trim")):
                mean, sigma, worst = spread(record[name])
                offset_rows.append((corner, label, f"{mean:+.1f}", f"{sigma:.1f}", f"{worst:.1f}"))
    return "\n".join([
        f".. Generated by eupax/records.py (make model-records) from the model runs of commit {commit}.",
        "",
        "Model records",
        "=============",
        "",
        "The real-number model, with each corner's coefficients from the model bench (drawn blocks",
        "extracted, DAC schematic). The trimmed columns are trimmed at mid gain at 27 C and 1.8 V on the",
        f"model and held at the corner, {COLUMNS} a corner. Each block's mismatch is drawn (seed {SEED})",
        f"from {len(draws)} fixed-seed samples of the model_blocks bench. The memory's mismatch is not drawn.",
        "",
        section("Against the specification's limits",
                "The nonlinearity limit is the specification's at mid gain, applied here to every setting and code.",
                limit_rows, ("corner", "record", "value", "limit", "result")),
        section("Transfer over the swing (21 levels, dark to full scale)", None,
                transfer_rows, ("corner", "setting", "code", "gain (uA/V)", "INL (% FS)")),
        section("Gain at mid gain against the mismatch-free column (%)", None,
                trim_rows, ("corner", "", "mean", "sigma", "worst from mean")),
        section("Gain error at the other settings after a mid-gain trim (%)", None,
                setting_rows, ("corner", "setting", "mean", "sigma", "worst from mean")),
        section("Dark output against the mismatch-free column (nA)", None,
                offset_rows, ("corner", "", "mean", "sigma", "worst from mean")),
    ])


if __name__ == "__main__":
    sys.exit(main())
