import argparse
import os
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

from . import figures

# Each gain comes from two flat-field levels in one transient of three lines (an unmeasured line,
# then one line at each level), on the analog column with the logic's outputs held at the code's
# levels: the co-simulated logic does not survive a reset between transients. The code is searched
# on transistors until the model exists.

ROOT = Path(__file__).resolve().parent.parent
SEARCH_TEMP = 27.0
SEARCH_VDD = 1.8
LEVELS = (0.2, 0.8)  # flat fields, in parts of full-scale light
CODES = range(32)
CENTRE = 16
SEARCH_STEPS = 3


@dataclass(frozen=True)
class Conditions:
    temp: float
    vdd: float
    mismatch: bool


class SimulationFailed(Exception):
    pass


def first_code(reference_gain, gain, vsd_mv):
    """Code expected to bring the gain to the reference, for a gain proportional to Vsd and 1 mV a code."""
    if reference_gain <= 0 or gain <= 0:
        raise ValueError("gains must be positive")
    return min(max(CENTRE + round((reference_gain / gain - 1) * vsd_mv), CODES[0]), CODES[-1])


def search(measure, reference_gain, vsd_mv):
    """Code whose gain lies nearest the reference, from the first guess and up to SEARCH_STEPS moves.

    measure(code) returns the column's gain at that code. Returns (code, gain, {code: gain})."""
    found = {CENTRE: measure(CENTRE)}
    code = first_code(reference_gain, found[CENTRE], vsd_mv)
    for _ in range(SEARCH_STEPS):
        if code not in found:
            found[code] = measure(code)
        # gain rises with code; move one code toward the reference and stop once it is bracketed
        below = [known for known, gain in found.items() if gain <= reference_gain]
        above = [known for known, gain in found.items() if gain >= reference_gain]
        if below and above and min(above) - max(below) <= 1:
            break
        code = code + 1 if found[code] < reference_gain else code - 1
        if code not in CODES:
            break
    best = min(found, key=lambda known: abs(found[known] / reference_gain - 1))
    return best, found[best], found


def deck(header, netlist, conditions, code, vref1, vref2, vrst):
    taps = "\n".join(f"vtap{index} tap_n{index} 0 {{{'0' if index == code else 'vdd'}}}" for index in CODES)
    lines = [
        f"* trim: gain at code {code}, {conditions}",
        f'.include "{header}"',
        f'.include "{netlist}"',
        f'.include "{ROOT}/cells/column.spice"',
        f'.include "{ROOT}/benches/common/line.inc"',
        f'.include "{ROOT}/benches/common/sources.inc"',
        f".temp {conditions.temp}",
        f".param vdd = {conditions.vdd}",
        f".param vref2 = {vref2}",
        f".param vrst = {vrst}",
        f".param vref1 = {vref1}",
        ".param tstart = 0.5u",
        ".param trel = {tstart + 7.955u}",
        # The header switches mismatch on for a sample; the reference column has none.
        *([] if conditions.mismatch else [".param MC_MM_SWITCH = 0"]),
        "vsup vdd 0 {vdd}",
        "vref2s vref2_s 0 {vref2}",
        "rref2 vref2_s vref2 10",
        "vref1s vref1_s 0 {vref1}",
        "rref1 vref1_s vref1 1k",
        "vrsts vrst_s 0 {vrst}",
        "rrsts vrst_s vrst 100",
        "vgselq gsel_q 0 0",
        taps,
        "xcol vdd 0 vref2 vref1 vrst pd ib_amp ib_dac ib_ped en gsel_q "
        + " ".join(f"tap_n{index}" for index in CODES) + " rst shs shr rd iout column_analog",
        "xpd pd 0 bench_photodiode",
        f"vlevel level 0 pwl(0 {LEVELS[0]} {{trel + tline}} {LEVELS[0]} {{trel + tline + 1n}} {LEVELS[1]})",
        "xlight pd level 0 bench_light",
        "xbamp ib_amp vdd 0 bench_bias",
        "xbdac ib_dac vdd 0 bench_bias",
        "xbped ib_ped vdd 0 bench_bias",
        "xadc iout 0 bench_adc",
        ".ic v(pd)={vrst}",
        ".csparam tfirst = {tstart + tline}",
        ".csparam tstep = {tline}",
        ".csparam tstop = {tstart + 2 * tline + 8u}",
        ".control",
        "save v(pd) i(v.xadc.viadc)",
        "tran 10n $&tstop 0 100n",
        "let iout = -i(v.xadc.viadc)",
    ]
    for index in (1, 2):
        lines += [
            f"let tshs = tfirst + {index - 1} * tstep + 3.5u",
            f"let trd0 = tfirst + {index - 1} * tstep + 6.3u",
            f"let trd1 = tfirst + {index - 1} * tstep + 7.4u",
            f"meas tran pd_shs_{index} find v(pd) at=$&tshs",
            f"meas tran iout_{index} avg iout from=$&trd0 to=$&trd1",
        ]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


class Column:
    """Runs the gain measurements of one sample at one corner, each in its own ngspice run."""

    def __init__(self, folder, header, netlist, vref1, vref2, vrst):
        self.folder, self.header, self.netlist = Path(folder), header, netlist
        self.vref1, self.vref2, self.vrst = vref1, vref2, vrst
        self.runs = 0

    def gain(self, conditions, code):
        self.runs += 1
        name = f"gain{self.runs:02d}"
        (self.folder / f"{name}.sp").write_text(deck(self.header, self.netlist, conditions, code, self.vref1, self.vref2, self.vrst))
        log = self.folder / f"{name}.log"
        with log.open("w") as output:
            done = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=self.folder, stdout=output, stderr=subprocess.STDOUT)
        text = log.read_text(errors="replace")
        if done.returncode != 0 or "Error" in text or "aborted" in text:
            raise SimulationFailed(f"ngspice failed in {log}")
        values = figures.read(log, ["pd_shs_1", "pd_shs_2", "iout_1", "iout_2"])
        swing = values["pd_shs_1"] - values["pd_shs_2"]
        if swing < 0.1:
            raise SimulationFailed(f"the flat fields of {log} are {swing:.3f} V apart")
        return (values["iout_2"] - values["iout_1"]) / swing


def trim(column, corner, vsd_mv):
    """Figures of one sample: the code found at 27 C and 1.8 V, and its gain held at the corner."""
    search_plain = Conditions(SEARCH_TEMP, SEARCH_VDD, mismatch=False)
    search_sample = Conditions(SEARCH_TEMP, SEARCH_VDD, mismatch=True)
    reference = column.gain(search_plain, CENTRE)
    code, searched_gain, found = search(lambda code: column.gain(search_sample, code), reference, vsd_mv)
    held = column.gain(Conditions(corner.temp, corner.vdd, mismatch=True), code)
    corner_reference = column.gain(Conditions(corner.temp, corner.vdd, mismatch=False), CENTRE)
    return {
        "gain_dev_pct": 100 * abs(held / corner_reference - 1),
        "trim_code": code,
        "untrimmed_dev_pct": 100 * (found[CENTRE] / reference - 1),
        "search_dev_pct": 100 * (searched_gain / reference - 1),
        "sample_gain_ua_per_v": held * 1e6,
        "reference_gain_ua_per_v": corner_reference * 1e6,
        "transistor_runs": column.runs,
    }


def environment(name):
    value = os.environ.get(name)
    if value in (None, ""):
        raise SimulationFailed(f"{name} is not set; the trim runs under signoff")
    return value


def main(argv=None):
    parser = argparse.ArgumentParser(description="production trim of one column on transistors")
    parser.add_argument("--vref1", type=float, default=1.478, help="mid gain: Vsd 72 mV below vref2")
    args = parser.parse_args(argv)
    def compute():
        vref2 = float(environment("SIGNOFF_VREF2"))
        column = Column(environment("SIGNOFF_DIR"), environment("SIGNOFF_HEADER"), environment("SIGNOFF_NETLIST"),
                        args.vref1, vref2, float(environment("SIGNOFF_VRST")))
        corner = Conditions(float(environment("SIGNOFF_TEMP")), float(environment("SIGNOFF_VDD")), mismatch=True)
        return trim(column, corner, (vref2 - args.vref1) * 1e3)

    return figures.report(compute, (SimulationFailed,))

if __name__ == "__main__":
    sys.exit(main())
