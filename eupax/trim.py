import argparse
import fcntl
import hashlib
import json
import os
import re
import sys
from dataclasses import dataclass
from pathlib import Path

from . import figures, model

# Each gain comes from two flat-field levels in one transient of three lines (an unmeasured line,
# then one line at each level), on the analog column with the logic's outputs held at the code's
# levels: the co-simulated logic does not survive a reset between transients. The code is searched
# on the real-number model, whose coefficients come from DC runs of the pixel, the amplifier, the
# DAC and the mirror at the search conditions, and each code that the model picks is confirmed on
# transistors. The memory keeps the model's typical coefficients there, because its fit needs
# transients and it cancels from a gain over the code-16 gain.

ROOT = Path(__file__).resolve().parent.parent
SEARCH_TEMP = 27.0
SEARCH_VDD = 1.8
LEVELS = (0.2, 0.8)  # flat fields, in parts of full-scale light
CODES = range(32)
CENTRE = 16
CONFIRMATIONS = 2  # transistor runs after the first confirmation, at most
OFFSET_SPAN = 0.03  # V, the Vsd offset that a sample's gain error is searched over


@dataclass(frozen=True)
class Conditions:
    temp: float
    vdd: float
    mismatch: bool


SimulationFailed = model.SimulationFailed


def solve_offset(relative_gain, ratio, code=CENTRE, span=OFFSET_SPAN, steps=40):
    """Vsd offset at which the model's relative gain at code equals ratio, by bisection.

    relative_gain(code, offset) falls as the offset grows, because the offset is taken from Vsd."""
    if ratio <= 0:
        raise ValueError("gains must be positive")
    low, high = -span, span
    if not relative_gain(code, high) <= ratio <= relative_gain(code, low):
        raise ValueError(f"a gain {ratio:.4f} times the reference lies outside the model's reach")
    for _ in range(steps):
        middle = (low + high) / 2
        if relative_gain(code, middle) > ratio:
            low = middle
        else:
            high = middle
    return (low + high) / 2


def model_code(relative_gain, offset):
    """Code whose modelled gain at this offset lies nearest the reference."""
    return min(CODES, key=lambda code: abs(relative_gain(code, offset) - 1))


def search(measure, relative_gain, reference_gain, known=None):
    """Code from the model, confirmed on transistors.

    measure(code) is the sample's gain on transistors, and relative_gain(code, offset) the model's
    gain over its own code-16 gain with the Vsd offset taken from the loop. The sample's offset is
    found from its code-16 gain; after each transistor run it is found again from the code just run,
    and the search ends once the model picks a code already measured. known holds gains measured
    already. Returns (code, gain, {code: gain})."""
    found = dict(known) if known else {}
    if CENTRE not in found:
        found[CENTRE] = measure(CENTRE)
    offset = solve_offset(relative_gain, found[CENTRE] / reference_gain)
    code = model_code(relative_gain, offset)
    for _ in range(1 + CONFIRMATIONS):
        if code in found:
            break
        found[code] = measure(code)
        offset = solve_offset(relative_gain, found[code] / reference_gain, code=code)
        code = model_code(relative_gain, offset)
    best = min(found, key=lambda known: abs(found[known] / reference_gain - 1))
    return best, found[best], found


def deck(header, netlist, conditions, code, vref1, vref2, vrst):
    taps = "\n".join(f"vtap{index} tap_n{index} 0 {{{'0' if index == code else 'vdd'}}}" for index in CODES)
    lines = [
        f"* trim: gain at code {code}, {conditions}",
        f'.include "{header}"',
        f'.include "{netlist}"',
        # reltol 1e-3 halves a gain run's time and moved the trim gains of a tt and three ss_cold
        # samples by at most 0.002% against 1e-4, against a code step of about 1.4%
        ".option reltol=1e-3",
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
            f"let tshr = tfirst + {index - 1} * tstep + 5.89u",
            f"meas tran pd_shs_{index} find v(pd) at=$&tshs",
            f"meas tran pd_shr_{index} find v(pd) at=$&tshr",
            f"meas tran iout_{index} avg iout from=$&trd0 to=$&trd1",
        ]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


GAIN_VALUES = ["pd_shs_1", "pd_shr_1", "pd_shs_2", "pd_shr_2", "iout_1", "iout_2"]


def reference_key(text, header, netlist):
    """Digest of a mismatch-free deck: its text with the sample's folder taken out, and every file
    it reads. The header's title and seed are left out, because a run without mismatch does not
    depend on them; anything else that differs (a corner, a patched netlist) gives another key."""
    folder = str(Path(header).parent)
    digest = hashlib.sha256(text.replace(folder, "SAMPLE").encode())
    header_text = Path(header).read_text()
    header_text = re.sub(r"\A\*[^\n]*\n", "", header_text)
    digest.update(re.sub(r"\bseed=\d+", "", header_text).encode())
    for path in (netlist, ROOT / "cells/column.spice", ROOT / "cells/trim_logic_cosim.spice",
                 ROOT / "cells/trim_dac.spice", ROOT / "benches/common/line.inc", ROOT / "benches/common/sources.inc"):
        digest.update(Path(path).read_bytes())
    return digest.hexdigest()[:24]


class Column:
    """Runs the gain measurements of one sample at one corner, each in its own ngspice run.

    A run without mismatch (the reference column) is the same for every sample of a corner, so the
    first sample to need it runs it and leaves its figures in the bench's shared folder; the others
    wait on its lock and read them. The sample's own folder names the run that made them."""

    def __init__(self, folder, header, netlist, vref1, vref2, vrst, shared=None):
        self.folder, self.header, self.netlist = Path(folder), header, netlist
        self.vref1, self.vref2, self.vrst = vref1, vref2, vrst
        self.shared = Path(shared) if shared is not None else self.folder.parent / "reference_runs"
        self.runs = 0
        self.shared_runs = 0
        self.levels = None

    def record(self, conditions, code):
        text = deck(self.header, self.netlist, conditions, code, self.vref1, self.vref2, self.vrst)
        self.shared.mkdir(parents=True, exist_ok=True)
        return text, self.shared / f"{reference_key(text, self.header, self.netlist)}.json"

    def busy(self, conditions, code):
        """True while another sample is making this mismatch-free run."""
        _, record = self.record(conditions, code)
        if record.exists():
            return False
        with open(record.with_suffix(".lock"), "w") as lock:
            try:
                fcntl.flock(lock, fcntl.LOCK_EX | fcntl.LOCK_NB)
            except BlockingIOError:
                return True
            fcntl.flock(lock, fcntl.LOCK_UN)
        return False

    def measure(self, conditions, code):
        if conditions.mismatch:
            return self.run(deck(self.header, self.netlist, conditions, code, self.vref1, self.vref2, self.vrst))
        text, record = self.record(conditions, code)
        with open(record.with_suffix(".lock"), "w") as lock:
            fcntl.flock(lock, fcntl.LOCK_EX)
            if record.exists():
                known = json.loads(record.read_text())
                self.shared_runs += 1
                (self.folder / f"reference{self.shared_runs:02d}.txt").write_text(f"figures of {known['log']}\n")
                return known["values"]
            values = self.run(text)
            record.write_text(json.dumps({"log": str(self.folder / f"gain{self.runs:02d}.log"), "values": values}))
            return values

    def run(self, text):
        self.runs += 1
        log = model.run_deck(self.folder, f"gain{self.runs:02d}", text)
        return figures.read(log, GAIN_VALUES)

    def gain(self, conditions, code):
        values = self.measure(conditions, code)
        swing = values["pd_shs_1"] - values["pd_shs_2"]
        if swing < 0.1:
            raise SimulationFailed(f"the flat fields of the code-{code} run of {conditions} are {swing:.3f} V apart")
        self.levels = [(values["pd_shs_1"], values["pd_shr_1"]), (values["pd_shs_2"], values["pd_shr_2"])]
        return (values["iout_2"] - values["iout_1"]) / swing


class ModelGain:
    """The model's flat-field gain over its own code-16 gain, at a code and a Vsd offset."""

    def __init__(self, folder, coefficients, levels, vref1, vref2):
        self.folder, self.coefficients, self.levels = folder, coefficients, levels
        self.vref1, self.vref2 = vref1, vref2
        self.known = {}
        self.runs = 0

    def gain(self, code, offset):
        if (code, offset) not in self.known:
            self.runs += 1
            coefficients = {**self.coefficients, "vos0": self.coefficients["vos0"] + offset}
            lines = model.model_lines(self.folder, coefficients, self.levels, code=code, vref1=self.vref1, vref2=self.vref2)
            swing = self.levels[0][0] - self.levels[1][0]
            self.known[code, offset] = (lines[1] - lines[0]) / swing
        return self.known[code, offset]

    def __call__(self, code, offset):
        return self.gain(code, offset) / self.gain(CENTRE, 0.0)


def search_model(folder, header, netlist, levels, vref1, vref2):
    """The model at the search conditions, from DC runs of the mismatch-free blocks."""
    bench = model.Bench(folder, header, netlist, temp=SEARCH_TEMP, vdd=SEARCH_VDD, mismatch=False)
    coefficients, _ = model.pixel_coefficients(bench, vref2)
    coefficients.update(model.loop_coefficients(bench))
    coefficients.update(model.dac_coefficients(bench)[0])
    coefficients.update(model.mirror_coefficients(bench))
    return ModelGain(folder, coefficients, levels, vref1, vref2)


def trim(column, relative_model, corner):
    """Figures of one sample: the code found at 27 C and 1.8 V, and its gain held at the corner.

    relative_model(levels) gives the model's relative gain for the flat fields' pd levels. At a
    corner that is itself the search condition, the searched gains are the held ones."""
    search_plain = Conditions(SEARCH_TEMP, SEARCH_VDD, mismatch=False)
    search_sample = Conditions(SEARCH_TEMP, SEARCH_VDD, mismatch=True)
    # While another sample makes the shared reference run, this one makes its own code-16 run
    # rather than wait; the model's levels still come from the reference run, made last.
    known = {}
    if column.busy(search_plain, CENTRE):
        known[CENTRE] = column.gain(search_sample, CENTRE)
    reference = column.gain(search_plain, CENTRE)
    relative_gain = relative_model(column.levels)
    code, searched_gain, found = search(lambda code: column.gain(search_sample, code), relative_gain, reference, known)
    if corner == search_sample:
        held, corner_reference = searched_gain, reference
    else:
        held = column.gain(corner, code)
        corner_reference = column.gain(Conditions(corner.temp, corner.vdd, mismatch=False), CENTRE)
    return {
        "gain_dev_pct": 100 * abs(held / corner_reference - 1),
        "trim_code": code,
        "untrimmed_dev_pct": 100 * (found[CENTRE] / reference - 1),
        "search_dev_pct": 100 * (searched_gain / reference - 1),
        "sample_gain_ua_per_v": held * 1e6,
        "reference_gain_ua_per_v": corner_reference * 1e6,
        "transistor_runs": column.runs,
        "shared_reference_runs": column.shared_runs,
        "confirmations": len(found) - 1,
        "model_runs": relative_gain.runs,
    }


def environment(name):
    value = os.environ.get(name)
    if value in (None, ""):
        raise SimulationFailed(f"{name} is not set; the trim runs under signoff")
    return value


def main(argv=None):
    parser = argparse.ArgumentParser(description="production trim of one column, searched on the model, confirmed on transistors")
    parser.add_argument("--vref1", type=float, default=1.478, help="mid gain: Vsd 72 mV below vref2")
    args = parser.parse_args(argv)

    def compute():
        vref2 = float(environment("SIGNOFF_VREF2"))
        folder, header, netlist = environment("SIGNOFF_DIR"), environment("SIGNOFF_HEADER"), environment("SIGNOFF_NETLIST")
        column = Column(folder, header, netlist, args.vref1, vref2, float(environment("SIGNOFF_VRST")))
        corner = Conditions(float(environment("SIGNOFF_TEMP")), float(environment("SIGNOFF_VDD")), mismatch=True)
        return trim(column, lambda levels: search_model(folder, header, netlist, levels, args.vref1, vref2), corner)

    return figures.report(compute, (SimulationFailed,))


if __name__ == "__main__":
    sys.exit(main())
