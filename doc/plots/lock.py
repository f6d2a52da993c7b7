"""Settling run of loop_tran from its run folder: python3 doc/plots/lock.py RUN_FOLDER OUT.png LABEL"""

import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np


def main(folder, output, label):
    folder = Path(folder)
    error = np.loadtxt(folder / "settling_phase_error.txt", ndmin=2)
    waves = np.loadtxt(folder / "settling.dat", usecols=(0, 7))
    start = error[0, 0]

    figure, (top, bottom) = plt.subplots(2, 1, figsize=(6, 5), dpi=90, sharex=True)
    keep = waves[:, 0] >= start - 5e-9
    top.plot((waves[keep, 0] - start) * 1e9, waves[keep, 1], linewidth=0.6)
    top.set_ylabel("vctl (V)")
    top.set_title(f"Settling run, 16 + 1/3, 200 ps phase step\n{label}", fontsize=9)
    top.grid(alpha=0.3)

    bottom.plot((error[:, 0] - start) * 1e9, error[:, 1] * 1e12, ".", markersize=2, color="0.6",
                label="feedback minus reference")
    bottom.plot((error[:, 0] - start) * 1e9, error[:, 2] * 1e12, linewidth=1.0,
                label="less the modulator's own phase")
    bottom.axhspan(-5, 5, color="0.85", zorder=0)
    bottom.set_xlabel("time from the first steady reference edge (ns)")
    bottom.set_ylabel("phase error (ps)")
    bottom.legend(fontsize=8)
    bottom.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(output)


if __name__ == "__main__":
    main(*sys.argv[1:4])
