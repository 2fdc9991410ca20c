import shutil
from pathlib import Path

import pytest

from eupax import trim, trim_pair

VSD = 0.072
REFERENCE = 10e-6
CASES = Path(__file__).parent / "cases" / "trim_pair"
SEARCH = trim.Conditions(27.0, 1.8, True)


def relative_model(step=1e-3):
    """The model's gain over its code-16 gain: proportional to Vsd, less the offset."""
    def relative_gain(code, offset):
        return (VSD + step * (code - 16) - offset) / VSD
    relative_gain.runs = 0
    return relative_gain


def column(offset, step=1e-3):
    """A column whose loop takes offset (V) from Vsd."""
    return lambda code: REFERENCE * (VSD + step * (code - 16) - offset) / VSD


def nearest(gain):
    return min(trim.CODES, key=lambda code: abs(gain(code) / REFERENCE - 1))


class Runs:
    """Both columns read in one run, with every pair of codes asked for kept in order."""

    def __init__(self, first, second):
        self.columns = (first, second)
        self.asked = []

    def __call__(self, codes):
        self.asked.append(codes)
        return tuple(gain(code) for gain, code in zip(self.columns, codes))


# SEARCH IN STEP

@pytest.mark.parametrize("offsets", [(2.16e-3, -2.16e-3), (-2.16e-3, 2.16e-3), (7.6e-3, 0.0)])
def test_each_column_gets_its_own_code(offsets):
    runs = Runs(column(offsets[0]), column(offsets[1]))
    codes, found, done = trim_pair.search(runs, [relative_model(), relative_model()], (REFERENCE, REFERENCE))
    assert codes == (nearest(runs.columns[0]), nearest(runs.columns[1]))
    assert runs.asked == [(16, 16), codes] or codes == (16, 16)
    assert set(done) == set(runs.asked)


def test_known_codes_and_sign():
    # 3% low at code 16 is 2.16 mV taken from 72 mV, so two codes up; 3% high, two codes down
    runs = Runs(column(2.16e-3), column(-2.16e-3))
    codes, _, _ = trim_pair.search(runs, [relative_model(), relative_model()], (REFERENCE, REFERENCE))
    assert codes == (18, 14)


def test_a_column_that_has_ended_keeps_its_code():
    # column a's model is true, so its first pick ends it; column b's model has a long step and
    # overshoots, so it needs more runs, through which a stays at its code
    runs = Runs(column(5e-3), column(-12e-3))
    models = [relative_model(), relative_model(step=1.1e-3)]
    codes, found, done = trim_pair.search(runs, models, (REFERENCE, REFERENCE))
    assert codes == (nearest(runs.columns[0]), nearest(runs.columns[1]))
    assert len(runs.asked) > 2
    assert all(asked[0] == codes[0] for asked in runs.asked[1:])
    assert list(found[0]) == [16, codes[0]]
    assert len(runs.asked) <= 2 + trim.CONFIRMATIONS


def test_a_column_at_code_16_is_confirmed_by_its_first_run():
    runs = Runs(column(0.0), column(3e-3))
    codes, found, _ = trim_pair.search(runs, [relative_model(), relative_model()], (REFERENCE, REFERENCE))
    assert codes == (16, 19)
    assert runs.asked == [(16, 16), (16, 19)]
    assert list(found[0]) == [16]


def test_known_centre_is_not_run_again():
    runs = Runs(column(2.16e-3), column(0.0))
    known = runs((16, 16))
    trim_pair.search(runs, [relative_model(), relative_model()], (REFERENCE, REFERENCE), known)
    assert runs.asked.count((16, 16)) == 1


def test_out_of_reach_fails():
    runs = Runs(column(0.0), lambda code: 3 * REFERENCE)
    with pytest.raises(ValueError):
        trim_pair.search(runs, [relative_model(), relative_model()], (REFERENCE, REFERENCE))


# FIGURES OF A SAMPLE

class FakePair:
    def __init__(self, offsets, busy=False, drift=1.2):
        self.columns = [column(offset) for offset in offsets]
        self.runs = 0
        self.shared_runs = 0
        self.levels = None
        self.is_busy = busy
        self.drift = drift
        self.order = []

    def gains(self, conditions, codes, wait=True):
        if self.is_busy and not wait:
            return None
        self.runs += 1
        self.order.append((conditions, codes))
        self.levels = {side: [(0.55, 0.65), (0.25, 0.65)] for side in trim_pair.SIDES}
        drift = 1.0 if conditions.temp == trim.SEARCH_TEMP else self.drift
        if not conditions.mismatch:
            return (drift * REFERENCE, drift * REFERENCE)
        return tuple(drift * gain(code) for gain, code in zip(self.columns, codes))


def models(levels):
    assert set(levels) == set(trim_pair.SIDES)
    return [relative_model(), relative_model()]


@pytest.mark.parametrize("offsets", [(2.16e-3, -0.9e-3), (-0.9e-3, 2.16e-3)])
def test_worse_column_is_the_pair_figure(offsets):
    found = trim_pair.trim_pair(FakePair(offsets), models, SEARCH)
    deviations = [found["gain_dev_pct_a"], found["gain_dev_pct_b"]]
    assert deviations[0] != pytest.approx(deviations[1])
    assert found["gain_dev_pct"] == max(deviations)
    assert found["gain_dev_pct"] == pytest.approx(100 * 0.16e-3 / VSD, rel=1e-6)


def test_search_corner_figures():
    found = trim_pair.trim_pair(FakePair((2.16e-3, -2.16e-3)), models, SEARCH)
    assert (found["trim_code_a"], found["trim_code_b"]) == (18, 14)
    assert found["untrimmed_dev_pct_a"] == pytest.approx(-3.0, abs=1e-9)
    assert found["untrimmed_dev_pct_b"] == pytest.approx(3.0, abs=1e-9)
    assert found["sample_gain_a_ua_per_v"] == pytest.approx(10.0 * (VSD - 0.16e-3) / VSD)
    assert found["transistor_runs"] == 3
    assert found["confirmations"] == 1


@pytest.mark.parametrize("busy", [False, True])
def test_other_corner_holds_both_codes(busy):
    pair = FakePair((2.16e-3, -2.16e-3), busy=busy)
    found = trim_pair.trim_pair(pair, models, trim.Conditions(-20.0, 1.71, True))
    held, reference = (pair.order[-2], pair.order[-1]) if busy else (pair.order[-1], pair.order[-2])
    assert reference[1] == (16, 16) and not reference[0].mismatch and reference[0].temp == -20.0
    assert held[1] == (18, 14) and held[0].mismatch and held[0].temp == -20.0
    assert found["transistor_runs"] == 5
    assert found["gain_dev_pct_a"] == pytest.approx(100 * 0.16e-3 / VSD, rel=1e-6)
    assert found["sample_gain_a_ua_per_v"] == pytest.approx(12.0 * (VSD - 0.16e-3) / VSD)


class ScriptedModel:
    """A model whose pick after each code run is given; its offset is the code it was found at."""

    def __init__(self, picks):
        self.picks = picks
        self.runs = 0


def test_final_codes_never_run_together_get_a_run(monkeypatch):
    # a: 16, 17, 18, then back to 17, its best; b: 16, 14, 13, its best, where it ends
    monkeypatch.setattr(trim, "solve_offset", lambda relative_gain, ratio, code=16: code)
    monkeypatch.setattr(trim, "model_code", lambda relative_gain, offset: relative_gain.picks[offset])
    pair = FakePair((0.0, 0.0))
    gains = ({16: 0.98, 17: 1.001, 18: 1.003}, {16: 1.03, 14: 1.004, 13: 1.001})
    pair.columns = [lambda code, side=side: REFERENCE * gains[side][code] for side in range(2)]
    scripted = [ScriptedModel({16: 17, 17: 18, 18: 17}), ScriptedModel({16: 14, 14: 13, 13: 13})]
    found = trim_pair.trim_pair(pair, lambda levels: scripted, SEARCH)
    assert [codes for _, codes in pair.order] == [(16, 16), (16, 16), (17, 14), (18, 13), (17, 13)]
    assert (found["trim_code_a"], found["trim_code_b"]) == (17, 13)
    assert found["confirmations"] == 2
    assert found["transistor_runs"] == 5


def test_busy_reference_lets_the_sample_run_first():
    waiting, free = FakePair((2e-3, -1e-3), busy=True), FakePair((2e-3, -1e-3))
    late, early = trim_pair.trim_pair(waiting, models, SEARCH), trim_pair.trim_pair(free, models, SEARCH)
    assert [conditions.mismatch for conditions, _ in waiting.order[:2]] == [True, False]
    assert [conditions.mismatch for conditions, _ in free.order[:2]] == [False, True]
    assert waiting.runs == free.runs
    assert late == early


# DECK AND RUNS

def test_deck_holds_each_column_at_its_code():
    text = trim_pair.deck("header.spice", "cells.spice", SEARCH, (3, 29), 1.478, 1.55, 0.65)
    low = [line.split()[0] for line in text.split("\n") if line.startswith("vtap") and line.endswith(" {0}")]
    assert low == ["vtapa3", "vtapb29"]
    assert sum(line.startswith("vtap") for line in text.split("\n")) == 64
    assert "MC_MM_SWITCH" not in text
    assert text.index(".option reltol=1e-3") > text.index('.include "cells.spice"')
    assert text.count("bench_bias") == 5 and text.count("bench_adc") == 2
    plain = trim_pair.deck("header.spice", "cells.spice", trim.Conditions(27.0, 1.8, False), (16, 16), 1.478, 1.55, 0.65)
    assert ".param MC_MM_SWITCH = 0" in plain


def fake_samples(tmp_path, monkeypatch, log="pair_run.log"):
    runs = []

    def run_deck(folder, name, text):
        runs.append((Path(folder).name, name, "MC_MM_SWITCH = 0" not in text))
        target = Path(folder) / f"{name}.log"
        shutil.copy(CASES / log, target)
        return target

    monkeypatch.setattr(trim.model, "run_deck", run_deck)
    pairs = []
    for index in (1, 2):
        folder = tmp_path / "trim_pair" / f"tt_sample_{index}"
        folder.mkdir(parents=True)
        (folder / "header.spice").write_text(f"* tt sample {index}\n.option seed={index} reltol=1e-4\n")
        (folder / "cells.spice").write_text("* cells\n")
        pairs.append(trim_pair.Pair(folder, str(folder / "header.spice"), str(folder / "cells.spice"), 1.478, 1.55, 0.65))
    return pairs, runs


def test_gains_of_both_columns_known(tmp_path, monkeypatch):
    pairs, _ = fake_samples(tmp_path, monkeypatch)
    first, second = pairs[0].gains(SEARCH, (16, 16))
    assert first == pytest.approx(5e-6, rel=1e-9)
    assert second == pytest.approx(5.5e-6, rel=1e-9)
    assert pairs[0].levels["b"] == [(0.5, 0.65), (0.2, 0.65)]


def test_reference_pair_runs_once_for_the_samples(tmp_path, monkeypatch):
    pairs, runs = fake_samples(tmp_path, monkeypatch)
    plain = trim.Conditions(27.0, 1.8, False)
    assert pairs[0].gains(plain, (16, 16)) == pairs[1].gains(plain, (16, 16))
    assert [run[0] for run in runs] == ["tt_sample_1"]
    assert (pairs[1].runs, pairs[1].shared_runs) == (0, 1)
    pairs[1].gains(plain, (17, 16))
    pairs[1].gains(SEARCH, (16, 16))
    assert len(runs) == 3


@pytest.mark.parametrize("log", ["missing_measure.log", "garbled.log"])
def test_missing_or_garbled_figure_fails(tmp_path, monkeypatch, log):
    pairs, _ = fake_samples(tmp_path, monkeypatch, log)
    with pytest.raises(trim.figures.MissingFigure):
        pairs[0].gains(SEARCH, (16, 16))
    with pytest.raises(trim.figures.MissingFigure):
        pairs[0].gains(trim.Conditions(27.0, 1.8, False), (16, 16))
    assert not list((tmp_path / "trim_pair" / "reference_runs").glob("*.json"))


def test_flat_fields_that_do_not_differ_fail(tmp_path, monkeypatch):
    pairs, _ = fake_samples(tmp_path, monkeypatch, "dark_column.log")
    with pytest.raises(trim.SimulationFailed, match="column b"):
        pairs[0].gains(SEARCH, (16, 16))


def test_outside_signoff_fails(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_VREF2", raising=False)
    assert trim_pair.main([]) == 1
    assert "Error" in capsys.readouterr().out


def test_a_sample_does_not_wait_on_a_reference_run_in_progress(tmp_path, monkeypatch):
    import fcntl
    pairs, runs = fake_samples(tmp_path, monkeypatch)
    plain = trim.Conditions(27.0, 1.8, False)
    _, record = pairs[0].record(plain, (16, 16))
    with open(record.with_suffix(".lock"), "w") as lock:
        fcntl.flock(lock, fcntl.LOCK_EX)
        assert pairs[1].gains(plain, (16, 16), wait=False) is None
        assert pairs[1].gains(SEARCH, (16, 16), wait=False) is not None
    assert (pairs[1].runs, pairs[1].shared_runs) == (1, 0)
    assert not record.exists()
    assert pairs[1].gains(plain, (16, 16), wait=False) is not None
    assert pairs[0].gains(plain, (16, 16), wait=False) is not None
    assert (pairs[1].runs, pairs[0].runs, pairs[0].shared_runs) == (2, 0, 1)
