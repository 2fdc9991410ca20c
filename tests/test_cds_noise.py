import math

import numpy
import pytest

from eupax import cds_noise

T = 2.4e-6


def grid(points_per_decade=2000):
    return numpy.logspace(0, 7, 7 * points_per_decade + 1)


def test_equal_transfers_give_sine_squared():
    frequency = grid(50)
    psd = numpy.full_like(frequency, 3e-18)
    expected = 4 * psd * numpy.sin(math.pi * frequency * T) ** 2
    assert numpy.allclose(cds_noise.weighted(frequency, psd, psd, T), expected, rtol=1e-9, atol=1e-30)


def test_no_reset_transfer_leaves_signal_psd():
    frequency = grid(50)
    psd = 1e-16 / frequency
    result = cds_noise.weighted(frequency, psd, numpy.zeros_like(psd), T)
    assert numpy.allclose(result, psd, rtol=1e-12)


def test_flicker_with_unequal_transfers_has_known_integral():
    # Below 1 / (2 pi T) the cosine is 1, so a 1/f source reaches the output with (sqrt(a) - sqrt(b))^2.
    frequency = grid()
    flicker = 2e-15 / frequency
    signal, reset = 9.0, 4.0
    short = 1e-12
    result = cds_noise.integrate(frequency, cds_noise.weighted(frequency, signal * flicker, reset * flicker, short))
    expected = (math.sqrt(signal) - math.sqrt(reset)) ** 2 * 2e-15 * math.log(1e7)
    assert result == pytest.approx(expected, rel=1e-3)


def test_swapped_samples_give_same_weight():
    frequency = grid(20)
    first = 5e-18 / frequency
    second = numpy.full_like(frequency, 2e-20)
    assert numpy.allclose(cds_noise.weighted(frequency, first, second, T), cds_noise.weighted(frequency, second, first, T))


def test_white_noise_integral():
    frequency = grid()
    assert cds_noise.integrate(frequency, numpy.full_like(frequency, 1e-18)) == pytest.approx(1e-18 * (1e7 - 1), rel=1e-6)


def test_grid_short_of_band_fails():
    frequency = numpy.logspace(0, 6, 100)
    with pytest.raises(ValueError):
        cds_noise.integrate(frequency, numpy.ones_like(frequency))


def test_garbled_inputs_fail():
    frequency = grid(10)
    with pytest.raises(ValueError):
        cds_noise.weighted(frequency, numpy.ones(3), numpy.ones(3), T)
    with pytest.raises(ValueError):
        cds_noise.weighted(frequency, -numpy.ones_like(frequency), numpy.ones_like(frequency), T)
    with pytest.raises(ValueError):
        cds_noise.integrate(frequency, numpy.full_like(frequency, numpy.nan))
    with pytest.raises(ValueError):
        cds_noise.integrate(frequency[::-1], numpy.ones_like(frequency))


def test_sampled_ktc():
    # kT/C of 1 pF at 27 C is (64.4 uV)^2; through 50 uS it is (3.22 nA)^2
    assert math.sqrt(cds_noise.sampled_ktc(27, 1e-12, 50e-6)) == pytest.approx(3.218e-9, rel=1e-3)
    with pytest.raises(ValueError):
        cds_noise.sampled_ktc(27, 0, 50e-6)
