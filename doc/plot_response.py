#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# plot_response.py  plot the bandpass response of each code
# ------------------------------------------------------------------------------
"""Plot |I(out)/I(in)| of codes 0 to 5 from the files that the ac bench writes."""

import sys
from pathlib import Path

import matplotlib
import matplotlib.ticker

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402


def main(argv: list[str]) -> int:
    if len(argv) != 4:
        print("usage: plot_response.py RUN_FOLDER TITLE OUTPUT.png", file=sys.stderr)
        return 2
    run, title, output = Path(argv[1]), argv[2], Path(argv[3])

    figure, axes = plt.subplots(figsize=(6.4, 3.6), dpi=100)
    for code in range(6):
        data = np.loadtxt(run / f"response_code{code}")
        axes.semilogx(data[:, 0] / 1e6, 20 * np.log10(data[:, 1]), label=f"code {code}")

    axes.set_xlim(30, 1000)
    axes.set_xticks([30, 50, 100, 200, 500, 1000])
    axes.xaxis.set_major_formatter(matplotlib.ticker.ScalarFormatter())
    axes.xaxis.set_minor_formatter(matplotlib.ticker.NullFormatter())
    axes.set_ylim(-20, 3)
    axes.set_xlabel("frequency (MHz)")
    axes.set_ylabel("I(out)/I(in) (dB)")
    axes.set_title(title)
    axes.grid(True, which="both", linewidth=0.3)
    axes.legend(fontsize=8, ncol=2)
    figure.tight_layout()
    figure.savefig(output)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
