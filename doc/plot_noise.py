#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# plot_noise.py  output current noise density at code 0
# ------------------------------------------------------------------------------
"""Plot the output noise density that the model bench writes.

usage: plot_noise.py NOISE_DENSITY.csv TITLE OUTPUT.png

The file holds frequency_hz, transistor_pa_per_rthz and model_pa_per_rthz.
"""

import sys
from pathlib import Path

import matplotlib
import matplotlib.ticker

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

COLUMNS = ("frequency_hz", "transistor_pa_per_rthz", "model_pa_per_rthz")


def main(argv: list[str]) -> int:
    if len(argv) != 4:
        print(__doc__, file=sys.stderr)
        return 2
    source, title, output = Path(argv[1]), argv[2], Path(argv[3])
    data = np.genfromtxt(source, delimiter=",", names=True)
    if data.dtype.names != COLUMNS or data.size < 10 or not np.all(np.isfinite(data.view((float, 3)))):
        print(f"plot_noise: {source} is not a noise density table", file=sys.stderr)
        return 1

    figure, axes = plt.subplots(figsize=(6.4, 3.6), dpi=100)
    frequency = data["frequency_hz"] / 1e6
    axes.semilogx(frequency, data["transistor_pa_per_rthz"], label=".noise, transistors")
    axes.semilogx(frequency, data["model_pa_per_rthz"], linestyle="--", label="model")
    axes.set_xlim(frequency[0], frequency[-1])
    axes.xaxis.set_major_formatter(matplotlib.ticker.ScalarFormatter())
    axes.xaxis.set_minor_formatter(matplotlib.ticker.NullFormatter())
    axes.set_xlabel("frequency (MHz)")
    axes.set_ylabel("output noise (pA/sqrt(Hz))")
    axes.set_title(title, fontsize=9)
    axes.grid(True, which="both", linewidth=0.3)
    axes.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(output)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
