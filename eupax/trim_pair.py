import argparse
import fcntl
import hashlib
import json
import sys

from . import figures, model, trim
from .trim import CENTRE, CODES, CONFIRMATIONS, LEVELS, SEARCH_TEMP, SEARCH_VDD, Conditions, SimulationFailed

# One transient reads both columns of the pair, each at its own code, so the two searches share
# their runs. The columns' models differ only in the flat fields' pd levels of the mismatch-free pair.

ROOT = trim.ROOT
PAIR_CELLS = ROOT / "cells/column_pair.spice"
SIDES = ("a", "b")


def deck(header, netlist, conditions, codes, vref1, vref2, vrst):
    taps = []
    ports = []
    for side, code in zip(SIDES, codes):
        taps += [f"vtap{side}{index} tap_n{side}{index} 0 {{{'0' if index == code else 'vdd'}}}" for index in CODES]
        ports.append(f"pd_{side} ib_amp_{side} ib_ped_{side} gsel_q_{side} iout_{side} "
                     + " ".join(f"tap_n{side}{index}" for index in CODES))
    lines = [
        f"* trim pair: gains at codes {codes[0]} and {codes[1]}, {conditions}",
        f'.include "{header}"',
        f'.include "{netlist}"',
        # reltol 1e-3 cut a pair run at tt from 106 to 62 s and moved its two gains by under 0.001%
        # against 1e-4, against a code step of about 1.4%
        ".option reltol=1e-3",
        f'.include "{PAIR_CELLS}"',
        f'.include "{ROOT}/benches/common/line.inc"',
        f'.include "{ROOT}/benches/common/sources.inc"',
        f".temp {conditions.temp}",
        f".param vdd = {conditions.vdd}",
        f".param vref2 = {vref2}",
        f".param vrst = {vrst}",
        f".param vref1 = {vref1}",
        ".param tstart = 0.5u",
        ".param trel = {tstart + 7.955u}",
        *([] if conditions.mismatch else [".param MC_MM_SWITCH = 0"]),
        "",
        "* SUPPLIES AND REFERENCES",
        "vsup vdd 0 {vdd}",
        "vref2s vref2_s 0 {vref2}",
        "rref2 vref2_s vref2 10",
        "vref1s vref1_s 0 {vref1}",
        "rref1 vref1_s vref1 1k",
        "vrsts vrst_s 0 {vrst}",
        "rrsts vrst_s vrst 100",
        "",
        "* LOGIC OUTPUTS HELD",
        "vgselqa gsel_q_a 0 0",
        "vgselqb gsel_q_b 0 0",
        *taps,
        "",
        "* PAIR",
        "xpair vdd 0 vref2 vref1 vrst ib_dac en rst shs shr rd",
        *(f"+ {group}" for group in ports),
        "+ column_pair_analog",
        "xbdac ib_dac vdd 0 bench_bias",
        f"vlevel level 0 pwl(0 {LEVELS[0]} {{trel + tline}} {LEVELS[0]} {{trel + tline + 1n}} {LEVELS[1]})",
    ]
    for side in SIDES:
        lines += [
            f"xpd{side} pd_{side} 0 bench_photodiode",
            f"xlight{side} pd_{side} level 0 bench_light",
            f"xbamp{side} ib_amp_{side} vdd 0 bench_bias",
            f"xbped{side} ib_ped_{side} vdd 0 bench_bias",
            f"xadc{side} iout_{side} 0 bench_adc",
        ]
    lines += [
        ".ic v(pd_a)={vrst} v(pd_b)={vrst}",
        ".csparam tfirst = {tstart + tline}",
        ".csparam tstep = {tline}",
        ".csparam tstop = {tstart + 2 * tline + 8u}",
        "",
        ".control",
        "save v(pd_a) v(pd_b) i(v.xadca.viadc) i(v.xadcb.viadc)",
        "tran 10n $&tstop 0 100n",
        "let iout_a = -i(v.xadca.viadc)",
        "let iout_b = -i(v.xadcb.viadc)",
    ]
    for index in (1, 2):
        lines += [
            f"let tshs = tfirst + {index - 1} * tstep + 3.5u",
            f"let tshr = tfirst + {index - 1} * tstep + 5.89u",
            f"let trd0 = tfirst + {index - 1} * tstep + 6.3u",
            f"let trd1 = tfirst + {index - 1} * tstep + 7.4u",
        ]
        for side in SIDES:
            lines += [
                f"meas tran pd_shs_{index}_{side} find v(pd_{side}) at=$&tshs",
                f"meas tran pd_shr_{index}_{side} find v(pd_{side}) at=$&tshr",
                f"meas tran iout_{index}_{side} avg iout_{side} from=$&trd0 to=$&trd1",
            ]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


GAIN_VALUES = [f"{name}_{side}" for side in SIDES for name in trim.GAIN_VALUES]


class Pair(trim.Column):
    """Gain runs of one sample's pair at one corner, each run reading both columns.

    The mismatch-free pair's runs are shared among the samples of a corner through the bench's
    shared folder, as the single column's are."""

    def record(self, conditions, codes):
        text = deck(self.header, self.netlist, conditions, codes, self.vref1, self.vref2, self.vrst)
        self.shared.mkdir(parents=True, exist_ok=True)
        digest = hashlib.sha256(trim.reference_key(text, self.header, self.netlist).encode())
        digest.update(PAIR_CELLS.read_bytes())
        return text, self.shared / f"{digest.hexdigest()[:24]}.json"

    def measure(self, conditions, codes, wait=True):
        """The run's figures. Without wait, None while another sample makes the same mismatch-free run.

        Samples that start together all pass the single column's probe for a busy reference, and
        all but one then wait a whole run on its lock, so the lock itself is tried here."""
        if conditions.mismatch:
            return self.run(deck(self.header, self.netlist, conditions, codes, self.vref1, self.vref2, self.vrst))
        text, record = self.record(conditions, codes)
        with open(record.with_suffix(".lock"), "w") as lock:
            try:
                fcntl.flock(lock, fcntl.LOCK_EX if wait else fcntl.LOCK_EX | fcntl.LOCK_NB)
            except BlockingIOError:
                return None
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

    def gains(self, conditions, codes, wait=True):
        """Both columns' flat-field gains at codes (a, b), in one run; None as measure gives it."""
        values = self.measure(conditions, codes, wait)
        if values is None:
            return None
        found, levels = [], {}
        for side, code in zip(SIDES, codes):
            swing = values[f"pd_shs_1_{side}"] - values[f"pd_shs_2_{side}"]
            if swing < 0.1:
                raise SimulationFailed(f"the flat fields of column {side} at code {code}, {conditions}, "
                                       f"are {swing:.3f} V apart")
            levels[side] = [(values[f"pd_shs_1_{side}"], values[f"pd_shr_1_{side}"]),
                            (values[f"pd_shs_2_{side}"], values[f"pd_shr_2_{side}"])]
            found.append((values[f"iout_2_{side}"] - values[f"iout_1_{side}"]) / swing)
        self.levels = levels
        return tuple(found)


def nearest(found, reference):
    return min(found, key=lambda code: abs(found[code] / reference - 1))


def search(measure, relative_gains, reference_gains, known=None):
    """Both columns' codes from their models, confirmed in shared transistor runs.

    measure(codes) gives both gains at codes (a, b) in one run. Each column follows the single
    column's search: its offset is found from its code-16 gain and again from each code run, and
    its search ends once its model picks a code already run. known holds the code-16 gains if they
    were run already. Returns (codes, [{code: gain}, {code: gain}], {codes: gains} of every run)."""
    runs = {}
    centre = (CENTRE, CENTRE)
    runs[centre] = tuple(known) if known is not None else measure(centre)
    found = [{CENTRE: gain} for gain in runs[centre]]

    def pick(side, code):
        offset = trim.solve_offset(relative_gains[side], found[side][code] / reference_gains[side], code=code)
        return trim.model_code(relative_gains[side], offset)

    picks = [pick(side, CENTRE) for side in range(2)]
    for _ in range(1 + CONFIRMATIONS):
        searching = [picks[side] not in found[side] for side in range(2)]
        if not any(searching):
            break
        codes = tuple(picks[side] if searching[side] else nearest(found[side], reference_gains[side]) for side in range(2))
        runs[codes] = measure(codes)
        for side in range(2):
            if searching[side]:
                found[side][codes[side]] = runs[codes][side]
                picks[side] = pick(side, codes[side])
    codes = tuple(nearest(found[side], reference_gains[side]) for side in range(2))
    return codes, found, runs


def pair_models(folder, header, netlist, levels, vref1, vref2):
    """Each column's model: DC runs of the mismatch-free blocks once, with each column's pd levels."""
    first = trim.search_model(folder, header, netlist, levels[SIDES[0]], vref1, vref2)
    return [first, trim.ModelGain(folder, first.coefficients, levels[SIDES[1]], vref1, vref2)]


def trim_pair(pair, relative_models, corner):
    """Figures of one sample's pair: both codes found at 27 C and 1.8 V, and their gains held at
    the corner. relative_models(levels) gives both columns' models from {side: pd levels}."""
    search_plain = Conditions(SEARCH_TEMP, SEARCH_VDD, mismatch=False)
    search_sample = Conditions(SEARCH_TEMP, SEARCH_VDD, mismatch=True)
    centre = (CENTRE, CENTRE)

    # own code-16 run first while another sample makes the shared one
    known = None
    references = pair.gains(search_plain, centre, wait=False)
    if references is None:
        known = pair.gains(search_sample, centre)
        references = pair.gains(search_plain, centre)
    relative_gains = relative_models(pair.levels)
    codes, found, runs = search(lambda codes: pair.gains(search_sample, codes), relative_gains, references, known)

    # The trimmed pair is held together. Where the search never ran both final codes in one run,
    # which happens when a column's best code is not its last, that run is made here.
    if corner == search_sample:
        held = runs[codes] if codes in runs else pair.gains(search_sample, codes)
        corner_references = references
    else:
        corner_plain = Conditions(corner.temp, corner.vdd, mismatch=False)
        corner_references = pair.gains(corner_plain, centre, wait=False)
        held = pair.gains(corner, codes)
        if corner_references is None:
            corner_references = pair.gains(corner_plain, centre)

    def each(name, values):
        return {name.format(side=side): value for side, value in zip(SIDES, values)}

    deviations = [100 * abs(gain / reference - 1) for gain, reference in zip(held, corner_references)]
    untrimmed = [100 * (column[CENTRE] / reference - 1) for column, reference in zip(found, references)]
    searched = [100 * (column[code] / reference - 1) for column, code, reference in zip(found, codes, references)]
    return {
        **each("gain_dev_pct_{side}", deviations),
        "gain_dev_pct": max(deviations),
        **each("trim_code_{side}", codes),
        **each("sample_gain_{side}_ua_per_v", [gain * 1e6 for gain in held]),
        **each("reference_gain_{side}_ua_per_v", [gain * 1e6 for gain in corner_references]),
        **each("untrimmed_dev_pct_{side}", untrimmed),
        **each("search_dev_pct_{side}", searched),
        "transistor_runs": pair.runs,
        "shared_reference_runs": pair.shared_runs,
        "confirmations": len(runs) - 1,
        "model_runs": sum(relative_gain.runs for relative_gain in relative_gains),
    }


def main(argv=None):
    parser = argparse.ArgumentParser(description="production trim of both columns of a pair on one DAC string")
    parser.add_argument("--vref1", type=float, default=1.478, help="mid gain: Vsd 72 mV below vref2")
    args = parser.parse_args(argv)

    def compute():
        vref2 = float(trim.environment("SIGNOFF_VREF2"))
        folder = trim.environment("SIGNOFF_DIR")
        header, netlist = trim.environment("SIGNOFF_HEADER"), trim.environment("SIGNOFF_NETLIST")
        pair = Pair(folder, header, netlist, args.vref1, vref2, float(trim.environment("SIGNOFF_VRST")))
        corner = Conditions(float(trim.environment("SIGNOFF_TEMP")), float(trim.environment("SIGNOFF_VDD")), mismatch=True)
        return trim_pair(pair, lambda levels: pair_models(folder, header, netlist, levels, args.vref1, vref2), corner)

    return figures.report(compute, (SimulationFailed,))


if __name__ == "__main__":
    sys.exit(main())
