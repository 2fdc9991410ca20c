from pathlib import Path

import pytest

from eupax import trim

VSD = 0.072
REFERENCE = 10e-6


def relative_model(step=1e-3):
    """The model's gain over its code-16 gain: proportional to Vsd, less the offset."""
    def relative_gain(code, offset):
        return (VSD + step * (code - 16) - offset) / VSD
    relative_gain.runs = 0
    return relative_gain


def column(error, step=1e-3):
    """A sample's gain on transistors against code, with a gain error common to every code."""
    def gain(code):
        return REFERENCE * (1 + error) * (VSD + step * (code - 16)) / VSD
    return gain


def offset_column(offset, step=1e-3):
    """A sample whose loop takes offset (V) from Vsd, the error that the model's search assumes."""
    def gain(code):
        return REFERENCE * (VSD + step * (code - 16) - offset) / VSD
    return gain


def nearest(gain):
    return min(trim.CODES, key=lambda code: abs(gain(code) / REFERENCE - 1))


@pytest.mark.parametrize("error", [0.03, -0.03, 0.1, -0.1, 0.0])
def test_search_finds_nearest_code(error):
    gain = column(error)
    code, found_gain, found = trim.search(gain, relative_model(), REFERENCE)
    assert code == nearest(gain)
    assert found_gain == gain(code)
    assert abs(found_gain / REFERENCE - 1) <= 0.5e-3 / VSD * 1.01 + 1e-9


@pytest.mark.parametrize("offset", [3.3e-3, -3.3e-3, 7.6e-3])
def test_a_true_model_needs_one_confirmation(offset):
    gain = offset_column(offset)
    code, _, found = trim.search(gain, relative_model(), REFERENCE)
    assert code == nearest(gain)
    assert len(found) == 2


def test_high_gain_takes_a_lower_code():
    assert trim.search(column(0.05), relative_model(), REFERENCE)[0] < 16
    assert trim.search(column(-0.05), relative_model(), REFERENCE)[0] > 16


def test_offset_known():
    # 3% low at code 16 is 2.16 mV taken from 72 mV
    offset = trim.solve_offset(relative_model(), 0.97)
    assert offset == pytest.approx(2.16e-3, abs=1e-6)
    assert trim.solve_offset(relative_model(), 1.03) == pytest.approx(-2.16e-3, abs=1e-6)
    assert trim.model_code(relative_model(), 2.16e-3) == 18


@pytest.mark.parametrize("error", [0.12, -0.12])
def test_a_model_with_a_long_step_still_converges(error):
    # the model's step is 1.1 mV against the column's 1 mV, so the first pick overshoots
    gain = column(error)
    code, _, found = trim.search(gain, relative_model(step=1.1e-3), REFERENCE)
    assert code == nearest(gain)
    assert len(found) <= 2 + trim.CONFIRMATIONS


def test_range_is_clamped():
    code, _, _ = trim.search(offset_column(20e-3), relative_model(), REFERENCE)
    assert code == 31
    code, _, _ = trim.search(offset_column(-20e-3), relative_model(), REFERENCE)
    assert code == 0


def test_out_of_reach_fails():
    with pytest.raises(ValueError):
        trim.solve_offset(relative_model(), 2.0)
    with pytest.raises(ValueError):
        trim.solve_offset(relative_model(), 0.0)


class FakeColumn:
    def __init__(self, error, busy=False):
        self.runs = 0
        self.shared_runs = 0
        self.levels = [(0.55, 0.65), (0.25, 0.65)]
        self.error = error
        self.is_busy = busy
        self.order = []

    def busy(self, conditions, code):
        return self.is_busy

    def gain(self, conditions, code):
        self.runs += 1
        self.order.append((conditions.mismatch, code))
        error = self.error if conditions.mismatch else 0.0
        drift = 1.0 if conditions.temp == trim.SEARCH_TEMP else 1.2
        return drift * column(error)(code)


def test_search_corner_reuses_its_runs():
    figures = trim.trim(FakeColumn(0.04), lambda levels: relative_model(), trim.Conditions(27.0, 1.8, True))
    assert figures["transistor_runs"] == 3
    assert figures["gain_dev_pct"] == pytest.approx(abs(figures["search_dev_pct"]))


def test_other_corner_holds_the_code():
    figures = trim.trim(FakeColumn(0.04), lambda levels: relative_model(), trim.Conditions(-20.0, 1.71, True))
    assert figures["transistor_runs"] == 5
    assert figures["gain_dev_pct"] == pytest.approx(abs(figures["search_dev_pct"]), abs=1e-9)
    assert figures["untrimmed_dev_pct"] == pytest.approx(4.0)


def test_outside_signoff_fails(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_VREF2", raising=False)
    assert trim.main([]) == 1
    assert "Error" in capsys.readouterr().out


def fake_samples(tmp_path, monkeypatch, netlists=("* cells\n", "* cells\n")):
    """Two samples' folders under one bench folder, and an ngspice stand-in that counts its runs."""
    runs = []

    def run_deck(folder, name, text):
        runs.append((Path(folder).name, name, "MC_MM_SWITCH = 0" not in text))
        log = Path(folder) / f"{name}.log"
        scale = 1.1 if "MC_MM_SWITCH = 0" not in text else 1.0
        log.write_text(f"pd_shs_1 = 0.55\npd_shr_1 = 0.65\npd_shs_2 = 0.25\npd_shr_2 = 0.65\niout_1 = 1e-6\niout_2 = {1e-6 + scale * 3e-6}\n")
        return log

    monkeypatch.setattr(trim.model, "run_deck", run_deck)
    columns = []
    for index, netlist_text in enumerate(netlists, start=1):
        folder = tmp_path / "trim" / f"tt_sample_{index}"
        folder.mkdir(parents=True)
        (folder / "header.spice").write_text(f"* tt sample {index}\n.option seed={index} reltol=1e-4\n")
        (folder / "cells.spice").write_text(netlist_text)
        columns.append(trim.Column(folder, str(folder / "header.spice"), str(folder / "cells.spice"), 1.478, 1.55, 0.65))
    return columns, runs


def test_reference_column_runs_once_for_the_samples(tmp_path, monkeypatch):
    columns, runs = fake_samples(tmp_path, monkeypatch)
    plain, sample = trim.Conditions(27.0, 1.8, False), trim.Conditions(27.0, 1.8, True)
    assert columns[0].gain(plain, 16) == pytest.approx(1e-5)
    assert columns[1].gain(plain, 16) == pytest.approx(1e-5)
    assert columns[1].levels == [(0.55, 0.65), (0.25, 0.65)]
    assert columns[1].gain(sample, 16) == pytest.approx(1.1e-5)
    assert [run[0] for run in runs] == ["tt_sample_1", "tt_sample_2"]
    assert (columns[0].runs, columns[1].runs, columns[1].shared_runs) == (1, 1, 1)
    assert "tt_sample_1/gain01.log" in (columns[1].folder / "reference01.txt").read_text()


def test_reference_column_runs_again_for_another_netlist_or_code(tmp_path, monkeypatch):
    columns, runs = fake_samples(tmp_path, monkeypatch, ("* cells\n", "* cells, patched\n"))
    plain = trim.Conditions(27.0, 1.8, False)
    columns[0].gain(plain, 16)
    columns[1].gain(plain, 16)
    columns[0].gain(plain, 17)
    columns[0].gain(trim.Conditions(-20.0, 1.71, False), 16)
    assert len(runs) == 4


def test_reference_run_that_fails_is_not_shared(tmp_path, monkeypatch):
    columns, runs = fake_samples(tmp_path, monkeypatch)
    monkeypatch.setattr(trim.model, "run_deck", lambda folder, name, text: Path(folder) / "absent.log")
    with pytest.raises(trim.figures.MissingFigure):
        columns[0].gain(trim.Conditions(27.0, 1.8, False), 16)
    assert not list((tmp_path / "trim" / "reference_runs").glob("*.json"))


def test_busy_reference_lets_the_sample_run_first():
    waiting, free = FakeColumn(0.04, busy=True), FakeColumn(0.04)
    corner = trim.Conditions(27.0, 1.8, True)
    late, early = trim.trim(waiting, lambda levels: relative_model(), corner), trim.trim(free, lambda levels: relative_model(), corner)
    assert waiting.order[:2] == [(True, trim.CENTRE), (False, trim.CENTRE)]
    assert free.order[:2] == [(False, trim.CENTRE), (True, trim.CENTRE)]
    assert late == early


def test_busy_while_another_sample_holds_the_lock(tmp_path, monkeypatch):
    import fcntl
    columns, runs = fake_samples(tmp_path, monkeypatch)
    plain = trim.Conditions(27.0, 1.8, False)
    assert not columns[1].busy(plain, 16)
    _, record = columns[0].record(plain, 16)
    with open(record.with_suffix(".lock"), "w") as lock:
        fcntl.flock(lock, fcntl.LOCK_EX)
        assert columns[1].busy(plain, 16)
    assert not columns[1].busy(plain, 16)
    columns[0].gain(plain, 16)
    assert not columns[1].busy(plain, 16)
