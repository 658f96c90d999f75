#!/usr/bin/env python3
"""Plot the typical demo run: PAD, the operator's inputs, psi and DET.

Reads the waveforms that benches/detect.sp writes with wrdata (columns: time and value
for each of v(pad), x, xf, x', x'', the comparator node and the buffered DET) and writes
a small PNG. The run that made the data is named on the plot.
usage: plot_detect.py WAVES.txt OUT.png [RUN]
"""
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

NAMES = ["pad", "x", "xf", "xd", "xdd", "node", "det"]


def read(path):
    data = np.loadtxt(path)
    if data.ndim != 2 or data.shape[1] != 2 * len(NAMES):
        raise SystemExit(f"plot_detect.py: {path} has {data.shape} columns, not {2 * len(NAMES)}")
    return data[:, 0], {name: data[:, 2 * n + 1] for n, name in enumerate(NAMES)}


def main(waves, png, run="signoff sim signoff/sortapsense.toml detect --corner tt"):
    t, w = read(waves)
    ms = t * 1e3
    fig, ax = plt.subplots(4, 1, figsize=(8, 7), sharex=True)
    ax[0].plot(ms, w["pad"] * 1e3)
    ax[0].set_ylabel("PAD (mV)")
    for name, label in (("xf", "x (filtered)"), ("xd", "x'"), ("xdd", "x''")):
        ax[1].plot(ms, w[name] * 1e3, label=label)
    ax[1].set_ylabel("operator inputs (mV)")
    ax[1].legend(loc="upper right", fontsize=7)
    ax[2].plot(ms, (w["xd"] ** 2 - w["xf"] * w["xdd"]) * 1e6)
    ax[2].set_ylabel("x'^2 - x*x'' (mV^2)")
    ax[3].plot(ms, w["det"], label="DET (buffered)")
    ax[3].plot(ms, w["node"], label="comparator node", alpha=0.6)
    ax[3].set_ylabel("V")
    ax[3].legend(loc="upper right", fontsize=7)
    ax[3].set_xlabel("time (ms)")
    fig.suptitle("sortapsense, tt, neo_core extracted, other cells schematic: trim search then ten 1 mV taps\n"
                 f"(bench detect; {run})", fontsize=9)
    fig.tight_layout()
    fig.savefig(png, dpi=80)


if __name__ == "__main__":
    if len(sys.argv) not in (3, 4):
        raise SystemExit(__doc__)
    main(*sys.argv[1:])
