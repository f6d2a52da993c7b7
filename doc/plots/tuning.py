"""Tuning curves from a vco bench table: python3 doc/plots/tuning.py TABLE.csv OUT.png LABEL"""

import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np


def main(table, output, label):
    data = np.genfromtxt(table, delimiter=",", names=True)
    figure, axes = plt.subplots(figsize=(6, 4), dpi=100)
    for code in np.unique(data["code"]):
        band = data[data["code"] == code]
        band = band[np.argsort(band["vctl_v"])]
        axes.plot(band["vctl_v"], band["f_hz"] / 1e9, marker=".", linewidth=0.8,
                  color=plt.cm.viridis(code / 31))
    axes.axhspan(3.2, 4.8, color="0.9", zorder=0)
    axes.set_xlabel("vctl (V) at the vset taps that the table holds, read once settled")
    axes.set_ylabel("frequency (GHz)")
    axes.set_title(f"Oscillator bands 0 to 31\n{label}", fontsize=9)
    axes.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(output)


if __name__ == "__main__":
    main(*sys.argv[1:4])
