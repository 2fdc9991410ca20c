import argparse
import math
import os
import re
import sys
from pathlib import Path

import numpy

from . import cds_noise, figures

# An estimate from .noise runs at DC operating points: each generator's output PSD at the signal
# and reset samples is weighted for CDS, the memories' sampled kT/C is added, and the read phase
# is added in RSS.

INTERVAL = 2.4e-6  # shs falls at 3.5 us, shr at 5.9 us
LOW = 1.0
HIGH = 10e6
LIGHTS = ("dark", "full")
TOTALS = ("inoise_spectrum", "onoise_spectrum")

# Bench artefacts: the holds of the floating nodes and of the sampled bias lines, the latch that
# holds those lines, the ADC's 100 ohm and the photodiode. The diode's dark-current shot noise is
# no read noise, and on a DC hold its level is set by the hold resistor.
ARTEFACTS = ("rpdhold", "rsighold", "rsigholdb", "routhold", "routholdb", "rholdn", "rholdp",
             "rlatch", "xadc.radc", "xpd")

# CONTRIBUTIONS
# Devices are told apart by the nets they sit on in the run's own netlist (cells.spice), because
# extraction renames them. The column's instances and the subcircuits they are:
COLUMN = {"xpix": "pixel", "xamp": "vsd_amp", "xmir": "mirror", "xmem": "cds_memory"}
# The DAC (xdac, cells/trim_dac.spice) is one level more: its string and its taps.
DAC = {"xstring": "trim_string", "xtaps": "trim_taps"}

# the gate nets of the devices that sample their own gates at each point (both halves at x2); their
# kT/C stands in for their noise there
SAMPLING = {"shs": ("siggate", "siggateb"), "shr": ("outgate", "outgateb")}

# groups of the bench's own sources
BENCH_GROUPS = {"rref1": "loop", "rref2": "loop", "xbamp": "loop", "xbdac": "loop", "xbped": "memory"}
ORDER = ("mtr", "loop", "mirror", "memory", "other")

# The operating points are only worth their noise if the loop holds Vsd at its setting and each
# held gate sits where it was sampled.
VSD_TOLERANCE_MV = 1.0
HOLD_TOLERANCE_MV = 0.05


class Spectrum:
    """One .noise run: frequency in Hz and the PSD of every output noise vector in V^2/Hz."""

    def __init__(self, frequency, psd):
        self.frequency = frequency
        self.psd = psd


def read_spectrum(path):
    """A wrdata file with vector names and a single scale; the vectors are densities in V/sqrt(Hz)."""
    path = Path(path)
    if not path.exists():
        raise figures.MissingFigure(f"{path} is missing")
    lines = path.read_text(errors="replace").split("\n")
    names = lines[0].split()
    if not names or names[0] != "frequency" or "onoise_spectrum" not in names:
        raise ValueError(f"{path} has no header of noise vectors")
    rows = [line.split() for line in lines[1:] if line.strip()]
    if len(rows) < 2 or any(len(row) != len(names) for row in rows):
        raise ValueError(f"{path} has rows that do not match its header")
    try:
        data = numpy.array(rows, dtype=float)
    except ValueError as error:
        raise ValueError(f"{path} holds a value that is not a number") from error
    if not numpy.all(numpy.isfinite(data)):
        raise ValueError(f"{path} holds a value that is not finite")
    frequency = data[:, 0]
    if not numpy.all(numpy.diff(frequency) > 0):
        raise ValueError(f"the frequencies of {path} do not rise")
    psd = {name: data[:, column] ** 2 for column, name in enumerate(names) if name.startswith("onoise")}
    return Spectrum(frequency, psd)


def joined(low, high):
    """Two runs of one point as one spectrum; the upper run's first frequency repeats the lower's last."""
    if set(low.psd) != set(high.psd):
        raise ValueError("the two bands of a point hold different vectors")
    keep = high.frequency > low.frequency[-1] * (1 + 1e-9)
    psd = {name: numpy.concatenate([low.psd[name], high.psd[name][keep]]) for name in low.psd}
    return Spectrum(numpy.concatenate([low.frequency, high.frequency[keep]]), psd)


def sample_spectrum(folder, light, point):
    low = read_spectrum(folder / f"noise_{light}_{point}_low.txt")
    high = read_spectrum(folder / f"noise_{light}_{point}_high.txt")
    return joined(low, high)


def device_path(name):
    """Instance path of a noise vector, e.g. xcol.xpix.xmtr.msky130_fd_pr__pfet_01v8_lvt or rref1."""
    return re.sub(r"^onoise[._](?:[a-z]\.)?", "", name)


def leaves(names):
    """Each generator with the path of its device. ngspice also writes each device's total, and the
    device's generators carry its name with a '.' or '_' suffix; only the generators are summed."""
    names = {name for name in names if name.startswith("onoise") and name not in TOTALS}
    parent = {}
    for name in names:
        for separator in re.finditer(r"[._]", name):
            if name[:separator.start()] in names:
                parent[name] = name[:separator.start()]
    return {name: device_path(parent.get(name, name)) for name in names - set(parent.values())}


def matches(path, prefix):
    return path == prefix or path.startswith(prefix + ".")


def read_cells(path):
    """{subcircuit: {device: [nets]}} of a SPICE netlist; each device's nets in the order given,
    a MOS's as drain, gate, source, bulk. Only instance lines (x...) are kept."""
    path = Path(path)
    if not path.exists():
        raise figures.MissingFigure(f"{path} is missing")
    cells, current = {}, None
    lines = []
    for line in path.read_text(errors="replace").split("\n"):
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    for line in lines:
        words = line.split("$")[0].split()
        if not words or words[0].startswith("*"):
            continue
        keyword = words[0].lower()
        if keyword == ".subckt":
            current = cells.setdefault(words[1].lower(), {})
        elif keyword == ".ends":
            current = None
        elif current is not None and keyword.startswith("x"):
            nets = [word.lower() for word in words[1:] if "=" not in word]
            current[keyword] = nets[:-1]
    for subcircuit in (*COLUMN.values(), *DAC.values()):
        if subcircuit not in cells:
            raise ValueError(f"{path} has no subcircuit {subcircuit}")
    return cells


def device_nets(path, cells):
    """The nets of the column device that a generator's path names, or None for any other."""
    parts = path.split(".")
    if len(parts) >= 4 and parts[:2] == ["xcol", "xdac"] and parts[2] in DAC:
        subcircuit, device = DAC[parts[2]], parts[3]
    elif len(parts) >= 3 and parts[0] == "xcol" and parts[1] in COLUMN:
        subcircuit, device = COLUMN[parts[1]], parts[2]
    else:
        return None
    devices = cells[subcircuit]
    if device not in devices:
        raise ValueError(f"no device {device} in {subcircuit}")
    return devices[device]


def group(path, cells):
    """mtr, loop, mirror (with Msel and the keep-alive source), memory or other."""
    for prefix, name in BENCH_GROUPS.items():
        if matches(path, prefix):
            return name
    nets = device_nets(path, cells)
    if nets is None:
        return "other"
    instance = path.split(".")[1]
    if instance == "xpix":
        return {"pd": "mtr", "gate": "mirror"}.get(nets[1] if len(nets) > 1 else "", "other")
    if instance == "xamp":
        return "mirror" if {"pbias", "pbiash"} & set(nets[:2]) else "loop"
    return {"xdac": "loop", "xmir": "mirror", "xmem": "memory"}[instance]


def sampling(paths, cells, point):
    """The generators of the memory devices whose gates are sampled at this point; both halves must be there."""
    found = {name for name, path in paths.items()
             if path.split(".")[1:2] == ["xmem"] and (device_nets(path, cells) or [None, None])[1] in SAMPLING[point]}
    gates = {device_nets(paths[name], cells)[1] for name in found}
    if gates != set(SAMPLING[point]):
        raise ValueError(f"the {point} point has no sampling device on {sorted(set(SAMPLING[point]) - gates)}")
    return found


def generators(spectrum, scale, excluded, cells=None, point=None):
    """Output current PSD (A^2/Hz) of each generator, the output voltage's times scale in A/V, less every
    device under an excluded prefix and, at a sampling point, the sampling devices. Each excluded
    prefix must name a device of the run."""
    paths = leaves(spectrum.psd)
    total = sum(spectrum.psd[name] for name in paths)
    if not numpy.allclose(total, spectrum.psd["onoise_spectrum"], rtol=1e-3, atol=0):
        raise ValueError("the generators do not add up to the run's total output noise")
    for prefix in excluded:
        if not any(matches(path, prefix) for path in paths.values()):
            raise ValueError(f"no device {prefix} in the run")
    sampled = sampling(paths, cells, point) if point else set()
    return {name: (path, spectrum.psd[name] * scale ** 2) for name, path in paths.items()
            if name not in sampled and not any(matches(path, prefix) for prefix in excluded)}


def integrated(frequency, sources):
    return sum(cds_noise.integrate(frequency, psd, LOW, HIGH) for _, psd in sources.values())


def cds_variances(frequency, signal, reset, interval):
    """CDS output variance (A^2) of each generator, with its path; one absent at a point counts zero there."""
    variances = {}
    zero = numpy.zeros_like(frequency)
    for name in set(signal) | set(reset):
        path = signal[name][0] if name in signal else reset[name][0]
        signal_psd = signal[name][1] if name in signal else zero
        reset_psd = reset[name][1] if name in reset else zero
        psd = cds_noise.weighted(frequency, signal_psd, reset_psd, interval)
        variances[name] = (path, cds_noise.integrate(frequency, psd, LOW, HIGH))
    return variances


def light_noise(folder, values, light, temperature, interval, cells):
    """Figures of one light level, in uV rms at the photodiode node."""
    signal_run = sample_spectrum(folder, light, "shs")
    reset_run = sample_spectrum(folder, light, "shr")
    read_run = read_spectrum(folder / f"noise_{light}_rd.txt")
    if signal_run.frequency.shape != reset_run.frequency.shape or not numpy.allclose(signal_run.frequency, reset_run.frequency, rtol=1e-9):
        raise ValueError("the signal and reset samples have different frequency grids")

    gm_signal = values[f"gm_sig_us_{light}"] * 1e-6
    gm_output = values[f"gm_out_us_{light}"] * 1e-6
    gain = values[f"iout_gain_us_{light}"] * 1e-6
    if min(gain, gm_signal, gm_output, values["adc_ohm"]) <= 0:
        raise ValueError(f"gain, gm and the ADC resistance at {light} must be positive")

    # SOURCES AT EACH POINT
    signal = generators(signal_run, gm_signal, ARTEFACTS, cells, "shs")
    reset = generators(reset_run, gm_output, ARTEFACTS, cells, "shr")
    read = generators(read_run, 1 / values["adc_ohm"], ARTEFACTS)

    # CDS AND SAMPLED kT/C
    sums = dict.fromkeys(ORDER, 0.0)
    for path, variance in cds_variances(signal_run.frequency, signal, reset, interval).values():
        sums[group(path, cells)] += variance
    ktc = (cds_noise.sampled_ktc(temperature, values[f"cap_sig_pf_{light}"] * 1e-12, gm_signal)
           + cds_noise.sampled_ktc(temperature, values[f"cap_out_pf_{light}"] * 1e-12, gm_output))
    sums["memory"] += ktc
    read_phase = integrated(read_run.frequency, read)

    def referred(variance):
        return math.sqrt(variance) / gain * 1e6

    found = {f"read_noise_uv_{light}": referred(sum(sums.values()) + read_phase),
             f"column_gain_us_{light}": gain * 1e6,
             f"signal_sample_uv_{light}": referred(integrated(signal_run.frequency, signal)),
             f"reset_sample_uv_{light}": referred(integrated(reset_run.frequency, reset)),
             f"read_phase_uv_{light}": referred(read_phase)}
    for name in ORDER:
        found[f"{name}_uv_{light}"] = referred(sums[name])
    found[f"memory_ktc_uv_{light}"] = referred(ktc)
    return found


def check_points(values):
    """Vsd at both samples within VSD_TOLERANCE_MV of its setting, and every held gate within
    HOLD_TOLERANCE_MV of its sampled level, at each light level."""
    for light in LIGHTS:
        for point in ("shs", "shr"):
            error = values[f"vsd_{point}_mv_{light}"] - values["vsd_setting_mv"]
            if abs(error) > VSD_TOLERANCE_MV:
                raise ValueError(f"Vsd at the {point} point ({light}) is {error:+.3f} mV off its setting")
        for memory in ("sig", "out"):
            error = values[f"hold_error_{memory}_mv_{light}"]
            if abs(error) > HOLD_TOLERANCE_MV:
                raise ValueError(f"the held {memory} gate ({light}) is {error:+.4f} mV off its sampled level")


def read_noise(folder, temperature, interval=INTERVAL):
    """Every figure of the bench; read_noise_uv is the worse of dark and full scale."""
    folder = Path(folder)
    quantities = ("iout_gain_us", "gm_sig_us", "gm_out_us", "cap_sig_pf", "cap_out_pf", "vsd_shs_mv", "vsd_shr_mv",
                  "hold_error_sig_mv", "hold_error_out_mv")
    names = ["adc_ohm", "vsd_setting_mv"] + [f"{quantity}_{light}" for light in LIGHTS for quantity in quantities]
    values = figures.read(folder / "run.log", names)
    check_points(values)
    cells = read_cells(folder / "cells.spice")
    found = {}
    for light in LIGHTS:
        found |= light_noise(folder, values, light, temperature, interval, cells)
    return {"read_noise_uv": max(found[f"read_noise_uv_{light}"] for light in LIGHTS)} | found


def main(argv=None):
    parser = argparse.ArgumentParser(description="read noise of the noise bench, referred to pd")
    parser.add_argument("--folder", help="run folder of the noise bench (default: $SIGNOFF_DIR)")
    parser.add_argument("--temperature", type=float, help="in C (default: $SIGNOFF_TEMP)")
    args = parser.parse_args(argv)
    def compute():
        folder = args.folder or os.environ.get("SIGNOFF_DIR")
        if not folder:
            raise figures.MissingFigure("no run folder: SIGNOFF_DIR is not set")
        temperature = args.temperature
        if temperature is None:
            if not os.environ.get("SIGNOFF_TEMP"):
                raise figures.MissingFigure("no temperature: SIGNOFF_TEMP is not set")
            temperature = float(os.environ["SIGNOFF_TEMP"])
        return read_noise(folder, temperature)

    return figures.report(compute)

if __name__ == "__main__":
    sys.exit(main())
