import numpy


def inl_pct(levels, outputs):
    """Largest deviation from the least-squares line, in % of the fitted full-scale output."""
    levels = numpy.asarray(levels, dtype=float)
    outputs = numpy.asarray(outputs, dtype=float)
    if levels.shape != outputs.shape or levels.ndim != 1:
        raise ValueError("levels and outputs must be two lists of equal length")
    if len(levels) < 3:
        raise ValueError("a fit needs three levels or more")
    if not (numpy.all(numpy.isfinite(levels)) and numpy.all(numpy.isfinite(outputs))):
        raise ValueError("a level or an output is not a number")
    slope, offset = numpy.polyfit(levels, outputs, 1)
    span = abs(slope) * (levels.max() - levels.min())
    if span <= 1e-9 * numpy.max(numpy.abs(outputs)):
        raise ValueError("the output does not move over the levels")
    deviation = outputs - (slope * levels + offset)
    return 100 * numpy.max(numpy.abs(deviation)) / span
