#!/usr/bin/env python3
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from eupax import figures  # noqa: E402


def main(runs, out):
    runs, out = Path(runs), Path(out)
    names = [f"{quantity}_{index}" for index in range(1, 10) for quantity in ("pd_shs", "iout")]
    values = figures.read(runs / "linearity" / "tt" / "run.log", names)
    levels = numpy.array([values[f"pd_shs_{index}"] for index in range(1, 10)])
    outputs = numpy.array([values[f"iout_{index}"] for index in range(1, 10)]) * 1e6
    slope, offset = numpy.polyfit(levels, outputs, 1)
    span = abs(slope) * (levels.max() - levels.min())

    # CDS TRANSFER AT MID GAIN
    figure, (top, bottom) = plt.subplots(2, 1, figsize=(5, 4.2), sharex=True, gridspec_kw={"height_ratios": [2, 1]})
    top.plot(levels, outputs, "o", color="tab:blue", label="iout during rd")
    top.plot(levels, slope * levels + offset, "-", color="tab:gray", lw=1, label=f"fit, {abs(slope):.2f} uA/V")
    top.set_ylabel("iout (uA)")
    top.legend(frameon=False, fontsize=8)
    top.set_title("Column transfer, mid gain (Vsd 72 mV, x1), tt, schematic", fontsize=9)
    bottom.plot(levels, 100 * (outputs - (slope * levels + offset)) / span, "o-", color="tab:red", ms=4)
    bottom.set_ylabel("INL (% FS)")
    bottom.set_xlabel("pd at the end of shs (V)")
    bottom.axhline(0, color="tab:gray", lw=0.5)
    for axis in (top, bottom):
        axis.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(out / "transfer.png", dpi=90)
    print(f"wrote {out / 'transfer.png'}")


if __name__ == "__main__":
    main(*sys.argv[1:3])
