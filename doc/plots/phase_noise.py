"""Phase noise by source from a noise budget record: python3 doc/plots/phase_noise.py RECORD OUT.png LABEL

make noise draws doc/plots/phase_noise_tt.png from the noise bench's record at tt,
build/noise/tt/spec/noise/tt/phase_noise.txt. A phase_noise_n*.txt that loop_model writes at tt has the
same columns and can be drawn the same way."""

import math
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

LOW_HZ, HIGH_HZ = 10e3, 125e6


def main(record, output, label):
    with open(record) as text:
        names = text.readline().lstrip("#").split("(")[0].split()[1:]
    data = np.loadtxt(record, ndmin=2)
    if data.shape[1] != len(names) + 1:
        raise SystemExit(f"{record}: {data.shape[1]} columns for {len(names)} names")
    hz = data[:, 0]
    inside = (hz >= LOW_HZ) & (hz <= HIGH_HZ)

    figure, axes = plt.subplots(figsize=(6, 4), dpi=90)
    for index, name in enumerate(names):
        psd = data[inside, index + 1]
        rms = math.sqrt(np.trapezoid(psd, hz[inside]))
        level = np.where(psd > 0, 10 * np.log10(np.maximum(psd, 1e-300) / 2), np.nan)
        axes.semilogx(hz[inside], level, lw=1.6 if name == "total" else 1, color="k" if name == "total" else None,
                      label=f"{name} ({rms * 1e3:.1f} mrad)")
    axes.set_xlim(LOW_HZ, HIGH_HZ)
    axes.set_xlabel("offset (Hz)")
    axes.set_ylabel("L(f) (dBc/Hz)")
    axes.set_title(label, fontsize=9)
    axes.grid(True, which="both", lw=0.3)
    axes.legend(fontsize=7, loc="lower left")
    figure.tight_layout()
    figure.savefig(output)


if __name__ == "__main__":
    main(*sys.argv[1:4])
