import argparse
import os
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy

from . import figures

# The model is given the column's own pd at the sampling edges, so that the pull of en's edges and
# the diode's leakage, which no block run shows, enter both sides of the comparison alike.

ROOT = Path(__file__).resolve().parent.parent
SOURCES = [ROOT / "model/column.sv", ROOT / "model/lines_tb.sv", ROOT / "rtl/trim_logic.sv"]
VSD_MV = (20, 36, 52, 72, 88, 104, 120, 136)
PD_LEVELS = numpy.round(numpy.arange(0.0, 0.7001, 0.05), 3)  # V, down to the full-scale pd of ff_hot, where leakage adds 0.1 V
U0 = 1.15
MID_VREF1 = 1.478
SETTINGS_VREF1 = (1.525, 1.478, 1.43)  # lowest, mid and highest Vsd at code 16
MIRROR_UA = numpy.arange(1.0, 12.01, 1.0)
TAPS = range(32)


class SimulationFailed(Exception):
    pass


# FITS

def fit_pixel(gate_drive, vsd, current):
    """Coefficients of i = vsd (g0 + g1 u + g2 u^2 + g3 u^3) - vsd^2 (h0 + h1 u), u = gate_drive - U0,
    and the largest residual in % of the largest current."""
    gate_drive, vsd, current = (numpy.asarray(values, dtype=float) for values in (gate_drive, vsd, current))
    if not (gate_drive.shape == vsd.shape == current.shape) or gate_drive.size < 8:
        raise ValueError("the pixel sweep needs at least 8 equal-length points")
    u = gate_drive - U0
    basis = numpy.column_stack([vsd, vsd * u, vsd * u**2, vsd * u**3, -vsd**2, -vsd**2 * u])
    solution, *_ = numpy.linalg.lstsq(basis, current, rcond=None)
    residual = 100 * numpy.max(numpy.abs(basis @ solution - current)) / numpy.max(numpy.abs(current))
    names = ("g0", "g1", "g2", "g3", "h0", "h1")
    return dict(zip(names, solution)), residual


def fit_line(x, y):
    """Offset and slope of the least-squares line through the points."""
    x, y = numpy.asarray(x, dtype=float), numpy.asarray(y, dtype=float)
    if x.shape != y.shape or x.size < 2 or numpy.ptp(x) == 0:
        raise ValueError("a line needs two or more distinct points")
    slope, offset = numpy.polyfit(x, y, 1)
    return offset, slope


def fit_loop(points):
    """vos0, vos_i and vos_cm from (vref1t, pixel current, offset) points."""
    points = numpy.asarray(points, dtype=float)
    if points.ndim != 2 or points.shape[1] != 3 or points.shape[0] < 3:
        raise ValueError("the loop fit needs three or more (vref1t, current, offset) points")
    basis = numpy.column_stack([numpy.ones(len(points)), points[:, 1], points[:, 0] - MID_VREF1])
    solution, *_ = numpy.linalg.lstsq(basis, points[:, 2], rcond=None)
    return {"vos0": solution[0], "vos_i": solution[1], "vos_cm": solution[2]}


def signal_error_pct(model_lines, transistor_lines):
    """Model's CDS signal (bright line's iout less the dark line's) against the transistors', in %."""
    model_signal = model_lines[1] - model_lines[0]
    transistor_signal = transistor_lines[1] - transistor_lines[0]
    if transistor_signal <= 0:
        raise ValueError("the transistor line shows no signal over the dark line")
    return 100 * abs(model_signal / transistor_signal - 1)


def read_table(path, columns):
    """Rows of an ngspice wrdata file with the given number of columns."""
    path = Path(path)
    if not path.exists():
        raise SimulationFailed(f"{path} is missing")
    try:
        table = numpy.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise SimulationFailed(f"{path} is garbled: {error}") from error
    if table.shape[1] != columns or not numpy.all(numpy.isfinite(table)):
        raise SimulationFailed(f"{path} has {table.shape[1]} columns or a non-finite value")
    return table


# DECKS

def taps(code, prefix="tap_n"):
    return "\n".join(f"v{prefix}{index} {prefix}{index} 0 {{{'0' if index == code else 'vdd'}}}" for index in TAPS)


def tap_nodes(prefix="tap_n"):
    return " ".join(f"{prefix}{index}" for index in TAPS)


def pixel_deck():
    sweeps = "\n".join(
        f"alter vsense dc = {vsd / 1000}\ndc vpd {PD_LEVELS[0]} {PD_LEVELS[-1]} 0.05\n"
        f"let ipix = -i(vref2)\nwrdata pixel_{vsd}.txt ipix"
        for vsd in VSD_MV)
    return f"""
* Mtr alone: sense forced below vref2, Msel's gate 0.3 V above its source so that it is off
xpix pd rst vrst vref2 sense gate col 0 pixel
vpd pd 0 {{vrst}}
vrsts vrst 0 {{vrst}}
vrstg rst 0 0
vref2 vref2 0 {{vref2}}
esense ref2copy 0 vref2 0 1
vsense ref2copy sense 0.072
vgate gate 0 {{vref2 + 0.3}}
vcol col 0 0.9
.control
save v(pd) i(vref2)
{sweeps}
.endc
"""


def loop_points():
    return [(vref1t, level) for vref1t in SETTINGS_VREF1 for level in (0.65, 0.40, 0.15)]


def loop_deck():
    points = "\n".join(
        f"alter vref1ts dc = {vref1t}\nalter vpd dc = {level}\nop\n"
        f"let offset_{index} = v(sense) - v(vref1t)\nlet pixel_{index} = -i(vref2s)\nlet column_{index} = i(vcol)\n"
        f"print offset_{index} pixel_{index} column_{index}"
        for index, (vref1t, level) in enumerate(loop_points()))
    return f"""
* amplifier in its loop with the pixel, the sampled bias lines held at their tracking level
vsup vdd 0 {{vdd}}
vref2s vref2_s 0 {{vref2}}
rref2 vref2_s vref2 10
vref1ts vref1t 0 {MID_VREF1}
vcol col 0 0.9
xamp vdd 0 en shs ib_amp vref1t sense gate vsd_amp
xbamp ib_amp vdd 0 bench_bias
xpix pd rst vrst vref2 sense gate col 0 pixel
vpd pd 0 {{vrst}}
vrsts vrst 0 {{vrst}}
vrstg rst 0 0
ven en 0 {{vdd}}
vshs shs 0 {{vdd}}
rholdn xamp.nbias xamp.nbiash 1g
rholdp xamp.pbias xamp.pbiash 1g
.control
{points}
.endc
"""


def dac_deck():
    points = "\n".join(
        (f"alter vtap_n{code - 1} dc = $supply\nalter vtap_n{code} dc = 0\n" if code else "")
        + f"op\nlet dac_{code} = v(vref1t) - v(vref1)\nprint dac_{code}"
        for code in TAPS)
    return f"""
* DAC taps one by one, en high
.include "{ROOT}/cells/trim_dac.spice"
vsup vdd 0 {{vdd}}
vref1s vref1_s 0 {MID_VREF1}
rref1 vref1_s vref1 1k
ven en 0 {{vdd}}
xbias ib_dac vdd 0 bench_bias
{taps(0)}
xdac vdd 0 en ib_dac vref1 vref1t {tap_nodes()} trim_dac
.control
op
let supply_value = v(vdd)
set supply = "$&supply_value"
{points}
.endc
"""


def mirror_deck():
    return f"""
* mirror fed from a kit pfet source, output held at 0.9 V
xmir col out gsel vdd 0 mirror
vsup vdd 0 {{vdd}}
iref ref 0 2u
xmref ref ref vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmsrc src ref vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
vin src col 0
vhold hold 0 0.9
vprobe hold out 0
vgsel gsel 0 0
.control
save i(vin) i(vprobe) v(vdd)
dc iref {MIRROR_UA[0]}u {MIRROR_UA[-1]}u 1u
let ratio = i(vprobe) / i(vin)
wrdata mirror_x1.txt i(vin) ratio
let supply_value = v(vdd)[0]
set supply = "$&supply_value"
alter vgsel dc = $supply
dc iref {MIRROR_UA[0]}u {MIRROR_UA[-1]}u 1u
let ratio = i(vprobe) / (2 * i(vin))
wrdata mirror_x2.txt i(vin) ratio
.endc
"""


def memory_deck(gain2, reset_ua, signal_ua, adc_v):
    k = 1 + gain2
    return f"""
* memory alone over two lines, the first unmeasured, sunk at cds by a kit nfet mirror
.include "{ROOT}/benches/common/line.inc"
vsup vdd 0 {{vdd}}
iref vdd ref pwl(0 {k * signal_ua}u 3.6u {k * signal_ua}u 3.62u {k * reset_ua}u
+ 125u {k * reset_ua}u 125.02u {k * signal_ua}u 128.6u {k * signal_ua}u 128.62u {k * reset_ua}u)
xref ref ref 0 0 sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xsink sinkdrain ref 0 0 sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
vsink cds sinkdrain 0
cw_cds cds 0 10f
vgsel gsel_s 0 {gain2}
egsel gsel 0 gsel_s 0 {{vdd}}
xped ib_ped vdd 0 bench_bias
xmem vdd 0 en shs shr rd gsel ib_ped cds iout cds_memory
cadc iout 0 1p
radc iout adc 100
viadc adc 0 {adc_v}
.control
save i(vsink) i(viadc)
* 100 ns at most, as in the line benches; 10 ns gave the same coefficients to five digits at tt
tran 2n 132.6u 0 100n
let read = -i(viadc)
meas tran sunk_shs avg i(vsink) from=128u to=128.49u
meas tran sunk_shr avg i(vsink) from=130.4u to=130.89u
meas tran read_avg avg read from=131.3u to=132.45u
.endc
"""


def column_deck(code, vref1, gain2):
    return f"""
* the column, taps and gain select held, an unmeasured dark line, a dark line and a mid-scale line
.include "{ROOT}/cells/column.spice"
.include "{ROOT}/benches/common/line.inc"
.include "{ROOT}/benches/common/sources.inc"
.param tstart = 0.5u
.param trel = {{tstart + 7.955u}}
vsup vdd 0 {{vdd}}
vref2s vref2_s 0 {{vref2}}
rref2 vref2_s vref2 10
vref1s vref1_s 0 {vref1}
rref1 vref1_s vref1 1k
vrsts vrst_s 0 {{vrst}}
rrsts vrst_s vrst 100
vgselq gsel_s 0 {gain2}
egselq gsel_q 0 gsel_s 0 {{vdd}}
{taps(code)}
xcol vdd 0 vref2 vref1 vrst pd ib_amp ib_dac ib_ped en gsel_q {tap_nodes()} rst shs shr rd iout column_analog
xpd pd 0 bench_photodiode
vlevel level 0 pwl(0 0 {{trel + tline}} 0 {{trel + tline + 1n}} 0.5)
xlight pd level 0 bench_light
xbamp ib_amp vdd 0 bench_bias
xbdac ib_dac vdd 0 bench_bias
xbped ib_ped vdd 0 bench_bias
xadc iout 0 bench_adc
.ic v(pd)={{vrst}}
.control
save v(pd) i(v.xadc.viadc)
tran 10n 258.5u 0 100n
let iout = -i(v.xadc.viadc)
meas tran pd_shs_1 find v(pd) at=129u
meas tran pd_shr_1 find v(pd) at=131.39u
meas tran iout_1 avg iout from=131.8u to=132.9u
meas tran pd_shs_2 find v(pd) at=254u
meas tran pd_shr_2 find v(pd) at=256.39u
meas tran iout_2 avg iout from=256.8u to=257.9u
.endc
"""


# RUNS

class Bench:
    """ngspice runs of the blocks at one corner, each in its own deck in the run folder."""

    def __init__(self, folder, header, netlist, temp=None, vdd=None, mismatch=True):
        self.folder, self.header, self.netlist = Path(folder), header, netlist
        # Conditions other than the corner's follow the header, and so does switching off a
        # sample's mismatch.
        self.conditions = ([f".temp {temp}"] if temp is not None else []) + \
                          ([f".param vdd = {vdd}"] if vdd is not None else []) + \
                          ([] if mismatch else [".param MC_MM_SWITCH = 0"])

    def run(self, name, body):
        deck = "\n".join([
            f"* model: {name}",
            f'.include "{self.header}"',
            *self.conditions,
            f'.include "{self.netlist}"',
            f'.include "{ROOT}/benches/common/sources.inc"',
            body,
            ".end", ""])
        return run_deck(self.folder, name, deck)


def run_deck(folder, name, deck):
    """Run one deck in ngspice in folder; its log, or SimulationFailed."""
    folder = Path(folder)
    (folder / f"{name}.sp").write_text(deck)
    # Notes on stderr would otherwise cut into printed figures, so each stream has its file.
    log, notes = folder / f"{name}.log", folder / f"{name}.err"
    with log.open("w") as output, notes.open("w") as errors:
        done = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, stdout=output, stderr=errors)
    text = log.read_text(errors="replace") + notes.read_text(errors="replace")
    if done.returncode != 0 or "Error" in text or "aborted" in text:
        raise SimulationFailed(f"ngspice failed in {log}")
    return log


def pixel_coefficients(bench, vref2):
    bench.run("pixel", pixel_deck())
    gate, drain, current = [], [], []
    for vsd in VSD_MV:
        table = read_table(bench.folder / f"pixel_{vsd}.txt", 2)
        if len(table) != len(PD_LEVELS):
            raise SimulationFailed(f"pixel_{vsd}.txt has {len(table)} points, not {len(PD_LEVELS)}")
        gate += list(vref2 - table[:, 0])
        drain += [vsd / 1000] * len(table)
        current += list(table[:, 1])
    coefficients, residual = fit_pixel(gate, drain, current)
    return {"u0": U0, **coefficients}, residual


def loop_coefficients(bench):
    log = bench.run("loop", loop_deck())
    names = [f"{quantity}_{index}" for index in range(len(loop_points())) for quantity in ("offset", "pixel", "column")]
    values = figures.read(log, names)
    points, keepalive = [], []
    for index, (vref1t, _) in enumerate(loop_points()):
        points.append((vref1t, values[f"pixel_{index}"], values[f"offset_{index}"]))
        keepalive.append(values[f"column_{index}"] - values[f"pixel_{index}"])
    return {**fit_loop(points), "ika": float(numpy.mean(keepalive))}


def dac_coefficients(bench):
    log = bench.run("dac", dac_deck())
    values = figures.read(log, [f"dac_{code}" for code in TAPS])
    steps = numpy.array([values[f"dac_{code}"] for code in TAPS])
    offset, slope = fit_line(list(TAPS), steps)
    return {"dac_step": slope, "dac_offset": offset + 16 * slope}, steps


def mirror_coefficients(bench):
    bench.run("mirror", mirror_deck())
    found = {}
    for setting in (1, 2):
        table = read_table(bench.folder / f"mirror_x{setting}.txt", 4)
        if len(table) != len(MIRROR_UA):
            raise SimulationFailed(f"mirror_x{setting}.txt has {len(table)} points")
        offset, slope = fit_line(table[:, 1], table[:, 3])
        found[f"ratio{setting}_0"], found[f"ratio{setting}_i"] = offset, slope
    return found


def memory_point(bench, name, gain2, reset_ua, signal_ua, adc_v=0.9):
    log = bench.run(name, memory_deck(gain2, reset_ua, signal_ua, adc_v))
    values = figures.read(log, ["sunk_shs", "sunk_shr", "read_avg"])
    return values["sunk_shs"] - values["sunk_shr"], values["read_avg"]


def memory_coefficients(bench, reset_ua, full_ua):
    """The memory's pedestal, gain and output conductance from seven transients of the memory
    block. They do not depend on one another, so they run side by side, each ngspice on one
    thread in its own deck; a failed run fails the whole."""
    mid = (reset_ua + full_ua) / 2
    points = {(setting, index): (f"memory_x{setting}_{index}", gain2, reset_ua, signal_ua, 0.9)
              for setting, gain2 in ((1, 0), (2, 1))
              for index, signal_ua in enumerate((reset_ua, mid, full_ua))}
    # output conductance: the x1 mid-scale point again, with the ADC input 0.1 V lower
    points["adc_low"] = ("memory_adc_low", 0, reset_ua, mid, 0.8)
    with ThreadPoolExecutor(max_workers=len(points)) as pool:
        futures = {key: pool.submit(memory_point, bench, *point[:4], adc_v=point[4]) for key, point in points.items()}
        results = {key: future.result() for key, future in futures.items()}

    found = {}
    for setting in (1, 2):
        steps = [results[setting, index][0] for index in range(3)]
        offset, slope = fit_line(steps, [results[setting, index][1] for index in range(3)])
        found[f"i_ped{setting}"], found[f"mem_gain{setting}"] = offset, slope
    found["g_out"] = (results[1, 1][1] - results["adc_low"][1]) / 0.1
    return found


def transistor_lines(bench, code=16, vref1=MID_VREF1, gain2=0):
    log = bench.run("column", column_deck(code, vref1, gain2))
    return figures.read(log, ["pd_shs_1", "pd_shr_1", "iout_1", "pd_shs_2", "pd_shr_2", "iout_2"])


def model_lines(folder, coefficients, levels, code=16, vref1=MID_VREF1, gain2=0, vref2=1.55, per_line=None):
    """iout of each line from the model in Icarus, for (pd at shs, pd at shr) of each line.

    per_line holds plusargs such as code_3 that change the code or gain select from a line on."""
    if not levels:
        raise SimulationFailed("the model needs at least one line")
    folder = Path(folder)
    program = folder / "column_model.vvp"
    if not program.exists():
        done = subprocess.run(["iverilog", "-g2012", "-o", str(program), *map(str, SOURCES)],
                              capture_output=True, text=True)
        if done.returncode != 0:
            raise SimulationFailed(f"iverilog failed: {done.stderr.strip()}")
    arguments = [f"+{name}={value:.12g}" for name, value in coefficients.items()]
    arguments += [f"+lines={len(levels)}", f"+code={code}", f"+gain2={gain2}", f"+vref1={vref1}", f"+vref2={vref2}"]
    for index, (signal, reset) in enumerate(levels, start=1):
        arguments += [f"+pd_shs_{index}={signal:.9g}", f"+pd_shr_{index}={reset:.9g}"]
    arguments += [f"+{name}={value}" for name, value in (per_line or {}).items()]
    done = subprocess.run(["vvp", "-n", str(program), *arguments], capture_output=True, text=True)
    log = folder / "model.log"
    log.write_text(done.stdout + done.stderr)
    if done.returncode != 0 or "Error" in done.stdout:
        raise SimulationFailed(f"the model failed in {log}")
    values = figures.read(log, [f"iout_{index}" for index in range(1, len(levels) + 1)])
    return [values[f"iout_{index}"] for index in range(1, len(levels) + 1)]


def fit(bench, vref2):
    """Every coefficient of the model at the bench's conditions, and the pixel fit's residual."""
    coefficients, residual = block_coefficients(bench, vref2)

    # memory points at the mid-gain dark and full-scale currents of this corner
    def current(level):
        return coefficients["ika"] + pixel_at(coefficients, vref2, level)

    coefficients.update(memory_coefficients(bench, 1e6 * current(0.65), 1e6 * current(0.15)))
    return coefficients, residual


def pixel_at(coefficients, vref2, level, vsd=0.072):
    u = vref2 - level - coefficients["u0"]
    return vsd * (coefficients["g0"] + coefficients["g1"] * u + coefficients["g2"] * u**2 + coefficients["g3"] * u**3) \
        - vsd**2 * (coefficients["h0"] + coefficients["h1"] * u)


def write_coefficients(path, coefficients):
    Path(path).write_text("".join(f"+{name}={value:.12g}\n" for name, value in coefficients.items()))


def read_coefficients(path):
    found = {}
    for line in Path(path).read_text().split():
        name, _, value = line.lstrip("+").partition("=")
        found[name] = float(value)
    return found


def environment(name):
    value = os.environ.get(name)
    if value in (None, ""):
        raise SimulationFailed(f"{name} is not set; the model bench runs under signoff")
    return value


def agreement():
    folder = Path(environment("SIGNOFF_DIR"))
    vref2 = float(environment("SIGNOFF_VREF2"))
    bench = Bench(folder, environment("SIGNOFF_HEADER"), environment("SIGNOFF_NETLIST"))
    coefficients, residual = fit(bench, vref2)
    write_coefficients(folder / "coefficients.txt", coefficients)

    lines = transistor_lines(bench)
    levels = [(lines["pd_shs_1"], lines["pd_shr_1"]), (lines["pd_shs_2"], lines["pd_shr_2"])]
    modelled = model_lines(folder, coefficients, levels, vref2=vref2)
    measured = [lines["iout_1"], lines["iout_2"]]
    return {
        "current_error_pct": signal_error_pct(modelled, measured),
        "output_error_pct": 100 * abs(modelled[1] / measured[1] - 1),
        "signal_transistor_ua": 1e6 * (measured[1] - measured[0]),
        "signal_model_ua": 1e6 * (modelled[1] - modelled[0]),
        "dark_transistor_ua": 1e6 * measured[0],
        "dark_model_ua": 1e6 * modelled[0],
        "pixel_fit_residual_pct": residual,
        "dac_step_mv": 1e3 * coefficients["dac_step"],
        "loop_offset_mv": 1e3 * coefficients["vos0"],
        "keepalive_ua": 1e6 * coefficients["ika"],
        "mirror_ratio_x1": coefficients["ratio1_0"] + coefficients["ratio1_i"] * 3e-6,
        "mirror_ratio_x2": coefficients["ratio2_0"] + coefficients["ratio2_i"] * 3e-6,
        "memory_gain_x1": coefficients["mem_gain1"],
    }


def block_coefficients(bench, vref2):
    """The model's DC coefficients, without the memory's, which needs transients, and the pixel
    fit's residual."""
    coefficients, residual = pixel_coefficients(bench, vref2)
    coefficients.update(loop_coefficients(bench))
    coefficients.update(dac_coefficients(bench)[0])
    coefficients.update(mirror_coefficients(bench))
    return coefficients, residual


def blocks():
    """DC coefficients of one mismatch sample and of the mismatch-free blocks, at the search
    conditions and at the corner, for the model's records of trimmed columns."""
    folder = Path(environment("SIGNOFF_DIR"))
    vref2 = float(environment("SIGNOFF_VREF2"))
    header, netlist = environment("SIGNOFF_HEADER"), environment("SIGNOFF_NETLIST")
    found = {}
    for condition, temp, vdd in (("search", 27.0, 1.8), ("corner", None, None)):
        for draw, mismatch in (("sample", True), ("plain", False)):
            place = folder / f"{condition}_{draw}"
            place.mkdir(exist_ok=True)
            coefficients, _ = block_coefficients(Bench(place, header, netlist, temp=temp, vdd=vdd, mismatch=mismatch), vref2)
            write_coefficients(folder / f"blocks_{condition}_{draw}.txt", coefficients)
            found[condition, draw] = coefficients
    sample, plain = found["corner", "sample"], found["corner", "plain"]
    return {
        "loop_offset_shift_mv": 1e3 * (sample["vos0"] - plain["vos0"]),
        "pixel_g0_shift_pct": 100 * (sample["g0"] / plain["g0"] - 1),
        "dac_step_mv": 1e3 * sample["dac_step"],
    }


def main(argv=None):
    parser = argparse.ArgumentParser(description="the column model's coefficients from block runs, and its agreement with the column")
    parser.add_argument("--blocks", action="store_true", help="only the DC coefficients of a mismatch sample, for the records")
    args = parser.parse_args(argv)
    return figures.report(blocks if args.blocks else agreement, (SimulationFailed,))


if __name__ == "__main__":
    sys.exit(main())
