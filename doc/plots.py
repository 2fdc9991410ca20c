#!/usr/bin/env python3
import io
import subprocess
import sys
import tomllib
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy  # noqa: E402
from PIL import Image  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from eupax import figures  # noqa: E402

CORNER = "tt"
DPI = 90
COLOURS = ("tab:blue", "tab:orange", "tab:green", "tab:red", "tab:purple")

# operating points of the loop and settle benches: setting, light, legend
POINTS = (
    ("25", "dark", "25 mV x1, dark"),
    ("25", "full", "25 mV x1, full scale"),
    ("120", "dark", "120 mV x2, dark"),
    ("120", "full", "120 mV x2, full scale"),
    ("25", "dark_code0", "25 mV x1 code 0, dark"),
)

# runs of the linearity bench: the folder under the plots run, and the legend
SETTINGS = (
    ("lowest", "lowest, 25 mV x1"),
    ("tt", "mid, 72 mV x1"),
    ("highest", "highest, 120 mV x2"),
)
LEVELS = 9

# noise terms as noise_post prints them, in the order they are drawn
NOISE_TERMS = (
    ("mtr", "Mtr"),
    ("loop", "Loop (amplifier, DAC, references)"),
    ("mirror", "Mirror, Msel and keep-alive"),
    ("memory", "Memories with sampled kT/C"),
    ("memory_ktc", "of which sampled kT/C"),
    ("read_phase", "Read phase (output memory)"),
    ("other", "Other"),
    ("read_noise", "Total"),
)
NOISE_SUM = ("mtr", "loop", "mirror", "memory", "other", "read_phase")


# READING RUNS

def run_folder(runs, run, bench):
    """The one folder of a bench's run at the corner, with or without --at settings in its name."""
    base = Path(runs) / run / "spec" / bench
    found = [path for path in base.glob(f"{CORNER}*") if path.is_dir()]
    if len(found) != 1:
        raise figures.MissingFigure(f"{base} holds {len(found)} runs at {CORNER}, not one")
    return found[0]


def read_columns(path, names):
    """The columns of a wrdata file written with wr_vecnames and wr_singlescale."""
    path = Path(path)
    if not path.exists():
        raise figures.MissingFigure(f"{path} is missing")
    lines = [line.split() for line in path.read_text(errors="replace").split("\n") if line.strip()]
    if not lines or tuple(lines[0]) != tuple(names):
        raise ValueError(f"{path} does not have the columns {' '.join(names)}")
    if len(lines) < 3 or any(len(line) != len(names) for line in lines[1:]):
        raise ValueError(f"{path} has rows that do not match its header")
    try:
        data = numpy.array(lines[1:], dtype=float)
    except ValueError as error:
        raise ValueError(f"{path} holds a value that is not a number") from error
    if not numpy.all(numpy.isfinite(data)):
        raise ValueError(f"{path} holds a value that is not finite")
    if not numpy.all(numpy.diff(data[:, 0]) > 0):
        raise ValueError(f"the scale of {path} does not rise")
    return {name: data[:, column] for column, name in enumerate(names)}


def limits():
    with (ROOT / "signoff/eupax.limits.toml").open("rb") as handle:
        return {row["name"]: row for row in tomllib.load(handle)["spec"]}


def commit():
    result = subprocess.run(["git", "-C", str(ROOT), "describe", "--always", "--dirty"],
                            capture_output=True, text=True)
    if result.returncode or not result.stdout.strip():
        raise figures.MissingFigure(f"no commit to name the run by: {result.stderr.strip()}")
    return result.stdout.strip()


# FIGURES FROM THE DATA

def settling_error_pct(time, vsd, final, cutoff):
    """|Vsd - final| in % of final, up to the cutoff."""
    if final <= 0:
        raise ValueError(f"the final Vsd is {final} V")
    keep = time < cutoff
    return time[keep], 100 * numpy.abs(vsd[keep] - final) / final


def transfer_fit(levels, outputs):
    """Least-squares line and each level's deviation from it, in % of the fitted full-scale output."""
    levels = numpy.asarray(levels, dtype=float)
    outputs = numpy.asarray(outputs, dtype=float)
    if levels.shape != outputs.shape or len(levels) < 3:
        raise ValueError("a fit needs three levels or more, each with its output")
    slope, offset = numpy.polyfit(levels, outputs, 1)
    span = abs(slope) * (levels.max() - levels.min())
    if span <= 1e-9 * numpy.max(numpy.abs(outputs)):
        raise ValueError("the output does not move over the levels")
    return slope, offset, 100 * (outputs - (slope * levels + offset)) / span


def noise_terms(values, light):
    """The terms of one light level in uV rms; their RSS must give the printed total."""
    terms = {name: values[f"{name}_uv_{light}"] for name, _ in NOISE_TERMS}
    total = numpy.sqrt(sum(terms[name] ** 2 for name in NOISE_SUM))
    if abs(total - terms["read_noise"]) > 0.01 * terms["read_noise"]:
        raise ValueError(f"the {light} terms add up to {total:.4g} uV, not the printed {terms['read_noise']:.4g} uV")
    return terms


# PLOTS

def stamp(figure, bench, label):
    figure.text(0.01, 0.008, f"signoff sim {bench} --corner {CORNER}, {label}", fontsize=6.5, color="tab:gray")


def loop_plot(runs, out, label, rows):
    folder = run_folder(runs, "tt", "loop")
    names = [f"phase_margin_deg_{setting}_{light}" for setting, light, _ in POINTS]
    names += [f"unity_gain_mhz_{setting}_{light}" for setting, light, _ in POINTS]
    values = figures.read(folder / "run.log", names)

    figure, (top, bottom) = plt.subplots(2, 1, figsize=(5.6, 4.6), sharex=True)
    for (setting, light, legend), colour in zip(POINTS, COLOURS):
        data = read_columns(folder / f"loop_{setting}_{light}.txt", ("frequency", "loop_db", "loop_deg"))
        margin = values[f"phase_margin_deg_{setting}_{light}"]
        top.semilogx(data["frequency"], data["loop_db"], color=colour, lw=1,
                     label=f"{legend}, PM {margin:.1f} deg")
        bottom.semilogx(data["frequency"], data["loop_deg"], color=colour, lw=1)
        unity = values[f"unity_gain_mhz_{setting}_{light}"] * 1e6
        bottom.plot(unity, margin - 180, "o", color=colour, ms=3.5)

    bottom.axhline(rows["phase_margin"]["min"] - 180, color="tab:gray", lw=0.8, ls="--",
                   label=f"phase for the {rows['phase_margin']['min']:g} deg margin")
    top.axhline(0, color="tab:gray", lw=0.5)
    top.set_ylabel("|T| (dB)")
    bottom.set_ylabel("phase of T (deg)")
    bottom.set_xlabel("frequency (Hz)")
    bottom.set_ylim(-200, 10)
    top.legend(frameon=False, fontsize=6.5)
    bottom.legend(frameon=False, fontsize=6.5, loc="lower left")
    top.set_title("Vsd loop gain broken at the Msel gate, tt, extracted core", fontsize=9)
    for axis in (top, bottom):
        axis.grid(alpha=0.3)
    figure.tight_layout(rect=(0, 0.02, 1, 1))
    stamp(figure, "loop", label)
    save(figure, out / "loop.png")


def settle_plot(runs, out, label, rows):
    folder = run_folder(runs, "tt", "settle")
    names = [f"{quantity}_{setting}_{light}" for setting, light, _ in POINTS
             for quantity in ("vsd_final_mv", "vsd_settle_us")]
    values = figures.read(folder / "run.log", names)
    cutoff = 1.59e-6

    figure, (top, bottom) = plt.subplots(2, 1, figsize=(5.6, 4.6), sharex=True)
    for (setting, light, legend), colour in zip(POINTS, COLOURS):
        data = read_columns(folder / f"settle_{setting}_{light}.txt", ("time", "vsd"))
        final = values[f"vsd_final_mv_{setting}_{light}"] * 1e-3
        settle = values[f"vsd_settle_us_{setting}_{light}"]
        top.plot(data["time"] * 1e6, data["vsd"] * 1e3, color=colour, lw=1, label=f"{legend}, {settle:.2f} us")
        time, error = settling_error_pct(data["time"], data["vsd"], final, cutoff)
        bottom.semilogy(time * 1e6, numpy.maximum(error, 1e-3), color=colour, lw=1)

    limit = rows["vsd_settling"]["max"]
    bottom.axhline(1, color="tab:gray", lw=0.8, ls="--")
    bottom.text(limit + 0.04, 2, f"1% within {limit:g} us", fontsize=6.5, color="tab:gray")
    for axis in (top, bottom):
        axis.axvline(limit, color="tab:gray", lw=0.8, ls="--")
        axis.axvline(1.6, color="tab:gray", lw=0.5, ls=":")
        axis.grid(alpha=0.3)
    top.text(1.63, 128, "shs", fontsize=6.5, color="tab:gray")
    top.set_ylim(-5, 140)
    top.set_ylabel("Vsd (mV)")
    top.legend(frameon=False, fontsize=6.5, loc="center right", bbox_to_anchor=(1, 0.58))
    bottom.set_ylim(1e-3, 200)
    bottom.set_ylabel("|Vsd - final| (% of final)")
    bottom.set_xlabel("time after en rises (us)")
    top.set_title("Vsd after enable, from power-down, tt, extracted core", fontsize=9)
    figure.tight_layout(rect=(0, 0.02, 1, 1))
    stamp(figure, "settle", label)
    save(figure, out / "settle.png")


def noise_plot(runs, out, label, rows):
    folder = run_folder(runs, "tt", "noise")
    names = [f"{name}_uv_{light}" for name, _ in NOISE_TERMS for light in ("dark", "full")]
    values = figures.read(folder / "post.log", names)
    dark, full = noise_terms(values, "dark"), noise_terms(values, "full")

    figure, axis = plt.subplots(figsize=(5.8, 3.7))
    positions = numpy.arange(len(NOISE_TERMS))[::-1]
    height = 0.38
    axis.barh(positions + height / 2, [dark[name] for name, _ in NOISE_TERMS], height, color="tab:blue",
              label="dark (pd 0.65 V)")
    axis.barh(positions - height / 2, [full[name] for name, _ in NOISE_TERMS], height, color="tab:orange",
              label="full scale (pd 0.15 V)")
    for position, (name, _) in zip(positions, NOISE_TERMS):
        for offset, terms in ((height / 2, dark), (-height / 2, full)):
            axis.text(terms[name] + 8, position + offset, f"{terms[name]:.0f}", va="center", fontsize=6.5)
    axis.axvline(rows["read_noise"]["max"], color="tab:red", lw=0.8, ls="--",
                 label=f"limit {rows['read_noise']['max']:g} uV")
    axis.axvline(rows["read_noise_typical"]["max"], color="tab:gray", lw=0.8, ls=":",
                 label=f"stretch {rows['read_noise_typical']['max']:g} uV")
    axis.set_yticks(positions, [text for _, text in NOISE_TERMS], fontsize=7.5)
    axis.set_xlim(0, 1.12 * rows["read_noise"]["max"])
    axis.set_xlabel("uV rms at pd")
    axis.legend(frameon=False, fontsize=6.5, loc="upper right")
    axis.grid(axis="x", alpha=0.3)
    axis.set_title("Read noise at pd by source, highest gain, tt, extracted core\n"
                   ".noise estimate with CDS weighting, reset kTC excluded", fontsize=8.5)
    figure.tight_layout(rect=(0, 0.03, 0.98, 1))
    stamp(figure, "noise", label)
    save(figure, out / "noise.png")


def transfer_plot(runs, out, label, rows):
    names = [f"{quantity}_{index}" for index in range(1, LEVELS + 1) for quantity in ("pd_shs", "iout")]

    figure, (top, bottom) = plt.subplots(2, 1, figsize=(5.6, 4.8), sharex=True,
                                         gridspec_kw={"height_ratios": [3, 2]})
    for (run, legend), colour in zip(SETTINGS, COLOURS):
        folder = run_folder(runs, run, "linearity")
        values = figures.read(folder / "run.log", names)
        inl = figures.read(folder / "post.log", ["inl_pct"])["inl_pct"]
        levels = numpy.array([values[f"pd_shs_{index}"] for index in range(1, LEVELS + 1)])
        outputs = numpy.array([values[f"iout_{index}"] for index in range(1, LEVELS + 1)]) * 1e6
        slope, offset, deviation = transfer_fit(levels, outputs)
        top.plot(levels, outputs, "o", color=colour, ms=3.5,
                 label=f"{legend}: {abs(slope):.2f} uA/V, INL {inl:.2f}% FS")
        top.plot(levels, slope * levels + offset, "-", color=colour, lw=0.8)
        bottom.plot(levels, deviation, "o-", color=colour, ms=3, lw=1)

    limit = rows["nonlinearity"]["max"]
    bottom.axhline(0, color="tab:gray", lw=0.5)
    top.set_ylabel("iout during rd (uA)")
    top.legend(frameon=False, fontsize=6.5)
    bottom.set_ylabel("INL (% FS)")
    bottom.set_xlabel("pd at the end of shs (V)")
    bottom.text(0.99, 0.04, f"limit at mid gain {limit:g}% FS", transform=bottom.transAxes, ha="right",
                fontsize=6.5, color="tab:gray")
    top.set_title("Column transfer at code 16, tt, extracted core", fontsize=9)
    for axis in (top, bottom):
        axis.grid(alpha=0.3)
    figure.tight_layout(rect=(0, 0.02, 1, 1))
    stamp(figure, "linearity", f"{label}; lowest and highest with --at vref1 and gain2")
    save(figure, out / "transfer.png")


def save(figure, path):
    buffer = io.BytesIO()
    figure.savefig(buffer, dpi=DPI)
    plt.close(figure)

    # a palette of 128 colours cuts each picture to about a third of its size
    Image.open(buffer).convert("RGB").quantize(colors=128).save(path, optimize=True)
    print(f"wrote {path}")


def main(runs, out):
    runs, out = Path(runs), Path(out)
    label, rows = f"commit {commit()}", limits()
    for plot in (loop_plot, settle_plot, noise_plot, transfer_plot):
        plot(runs, out, label, rows)
    return 0


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: doc/plots.py RUNS OUTPUT_FOLDER")
    try:
        sys.exit(main(*sys.argv[1:]))
    except (figures.MissingFigure, ValueError) as error:
        sys.exit(f"Error: {error}")
