import math

import numpy

# ngspice has no periodic noise analysis, so the read noise is an estimate. Each source's output
# PSD at the signal sample (S_s) and at the reset sample (S_r) is combined as
#     S_s + S_r - 2 sqrt(S_s S_r) cos(2 pi f T)
# with T the time between the samples. Equal transfers give 4 S sin^2(pi f T); a source whose
# transfer differs between the samples keeps part of its low-frequency noise.


def weighted(frequency, signal_psd, reset_psd, interval):
    frequency = numpy.asarray(frequency, dtype=float)
    signal_psd = numpy.asarray(signal_psd, dtype=float)
    reset_psd = numpy.asarray(reset_psd, dtype=float)
    if not (frequency.shape == signal_psd.shape == reset_psd.shape):
        raise ValueError("frequency and the two spectra must have one length")
    if interval <= 0:
        raise ValueError("the sample interval must be positive")
    if numpy.any(signal_psd < 0) or numpy.any(reset_psd < 0):
        raise ValueError("a power spectral density cannot be negative")
    return signal_psd + reset_psd - 2 * numpy.sqrt(signal_psd * reset_psd) * numpy.cos(2 * math.pi * frequency * interval)


def integrate(frequency, psd, low=1.0, high=10e6):
    """Integral of a PSD over [low, high] by the trapezoid rule; the grid must cover the band."""
    frequency = numpy.asarray(frequency, dtype=float)
    psd = numpy.asarray(psd, dtype=float)
    if frequency.shape != psd.shape or len(frequency) < 2:
        raise ValueError("frequency and psd must have one length of two or more")
    if not numpy.all(numpy.diff(frequency) > 0):
        raise ValueError("frequency must rise")
    if frequency[0] > low * 1.001 or frequency[-1] < high * 0.999:
        raise ValueError(f"the grid {frequency[0]:g} to {frequency[-1]:g} Hz does not cover {low:g} to {high:g} Hz")
    if not numpy.all(numpy.isfinite(psd)):
        raise ValueError("the spectrum holds a value that is not a number")
    keep = (frequency >= low * 0.999) & (frequency <= high * 1.001)
    return float(numpy.trapezoid(psd[keep], frequency[keep]))


def sampled_ktc(temperature_c, capacitance, gm):
    """Current variance that a memory holds after sampling kT/C on its gate."""
    if capacitance <= 0 or gm < 0:
        raise ValueError("capacitance must be positive and gm not negative")
    return 1.380649e-23 * (temperature_c + 273.15) / capacitance * gm ** 2
