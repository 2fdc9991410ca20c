import numpy
import pytest

from eupax.linearity import inl_pct

LEVELS = numpy.linspace(0.65, 0.15, 9)


def test_straight_line_has_none():
    assert inl_pct(LEVELS, 1e-6 - 9.6e-6 * (LEVELS - 0.65)) == pytest.approx(0, abs=1e-9)


def test_known_bow():
    # a parabola's deviation from its least-squares line, over x in [-1, 1] at 9 points
    x = numpy.linspace(-1, 1, 9)
    bow = 0.1 * x ** 2
    outputs = 2.0 * x + bow
    deviation = bow - numpy.polyval(numpy.polyfit(x, bow, 1), x)
    expected = 100 * numpy.max(numpy.abs(deviation)) / (2.0 * 2)
    assert inl_pct(x, outputs) == pytest.approx(expected, rel=1e-9)
    assert inl_pct(x, outputs) == pytest.approx(100 * 0.1 * (1 - 0.41666666666666663) / 4, rel=1e-6)


def test_scale_and_sign_do_not_matter():
    outputs = numpy.sqrt(LEVELS)
    assert inl_pct(LEVELS, -3 * outputs) == pytest.approx(inl_pct(LEVELS, outputs), rel=1e-9)
    assert inl_pct(LEVELS[::-1], outputs[::-1]) == pytest.approx(inl_pct(LEVELS, outputs), rel=1e-9)


def test_one_bad_point():
    outputs = 1.0 * LEVELS
    outputs[4] += 0.01
    # 0.01 on a 0.5 span is 2%, less what the fit takes up (1/9 of it)
    assert inl_pct(LEVELS, outputs) == pytest.approx(2.0 * (1 - 1 / 9), rel=0.02)


def test_garbled_inputs_fail():
    with pytest.raises(ValueError):
        inl_pct([0.65, 0.4], [1, 2])
    with pytest.raises(ValueError):
        inl_pct(LEVELS, LEVELS[:-1])
    with pytest.raises(ValueError):
        inl_pct(LEVELS, numpy.full_like(LEVELS, numpy.nan))
    with pytest.raises(ValueError):
        inl_pct(LEVELS, numpy.ones_like(LEVELS))
