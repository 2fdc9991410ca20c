import numpy
import pytest

from eupax import model, records


def test_inl_known():
    levels = numpy.linspace(0.65, 0.15, 11)
    outputs = 2e-6 - 4e-6 * (levels - 0.65)
    inl, gain = records.inl_pct(levels, outputs)
    assert inl == pytest.approx(0, abs=1e-9)
    assert gain == pytest.approx(4e-6)
    # a bow of 1% of the span at mid-scale: the best line sits at its mean over the 11 levels, 0.6
    bowed = outputs + 0.01 * 2e-6 * (1 - ((levels - 0.40) / 0.25) ** 2)
    assert records.inl_pct(levels, bowed)[0] == pytest.approx(0.6, rel=1e-6)


def test_inl_needs_levels():
    with pytest.raises(ValueError):
        records.inl_pct([0.65, 0.15], [1e-6, 2e-6])
    with pytest.raises(ValueError):
        records.inl_pct([0.4, 0.4, 0.4], [1e-6, 2e-6, 3e-6])


def test_nearest_code_in_both_orders():
    assert records.nearest_code([0.9, 0.97, 1.02, 1.1], 1.0) == 2
    assert records.nearest_code([1.1, 1.02, 0.97, 0.9], 1.0) == 1
    with pytest.raises(ValueError):
        records.nearest_code([], 1.0)


def test_spread_known():
    mean, sigma, worst = records.spread([1.0, 2.0, 3.0, 6.0])
    assert mean == pytest.approx(3.0)
    assert sigma == pytest.approx(numpy.std([1, 2, 3, 6], ddof=1))
    assert worst == pytest.approx(3.0)
    assert records.spread([6.0, 3.0, 2.0, 1.0])[2] == pytest.approx(3.0)
    with pytest.raises(ValueError):
        records.spread([1.0, float("nan")])


def test_column_draw_adds_each_block_shift():
    nominal = {name: 1.0 for names in records.BLOCKS.values() for name in names}
    nominal["mem_gain1"] = 0.99
    plain = dict(nominal)
    shifted = {name: value + 0.5 for name, value in plain.items()}
    drawn = {block: (shifted if block == "loop" else plain) for block in records.BLOCKS}
    column = records.column_draw(nominal, plain, drawn)
    assert column["vos0"] == pytest.approx(1.5)
    assert column["g0"] == pytest.approx(1.0)
    assert column["mem_gain1"] == 0.99


def test_missing_runs_fail(tmp_path):
    with pytest.raises(records.RecordFailed):
        records.corner_coefficients(tmp_path)
    with pytest.raises(records.RecordFailed):
        records.samples(tmp_path, "tt")
    (tmp_path / "tt_sample_1").mkdir()
    (tmp_path / "tt_sample_2").mkdir()
    with pytest.raises(records.RecordFailed):
        records.samples(tmp_path, "tt")
    with pytest.raises(model.figures.MissingFigure):
        records.dark_pull(tmp_path)


def test_model_transfer_gain_doubles_at_x2(tmp_path):
    found = records.transfer(tmp_path, {"g2": 0.0, "g3": 0.0, "h1": 0.0}, pull=0.0)
    mid, highest = found["mid", 16], found["highest", 16]
    assert mid[0] > 0
    # highest gain: Vsd 120 against 72 mV, and x2
    assert highest[0] / mid[0] == pytest.approx(2 * 120 / 72, rel=0.03)
