#!/usr/bin/env python3
"""Phase noise by source from the model bench's PSD records."""

import csv
import math
import pathlib
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

FREF = 100e6
RATIO = 10.25
SOURCES = (("ring", "ring"), ("detector", "detector sample"), ("hold", "C1 to C2 share"),
           ("edges", "tap edges"))
BAND = (10e3, 50e6)


def read_psd(path):
    with open(path, newline="") as handle:
        rows = list(csv.DictReader(handle))
    if not rows:
        raise SystemExit(f"{path} holds no PSD")
    data = np.array([(float(row["frequency_hz"]), float(row["psd_s2_per_hz"])) for row in rows])
    return data[:, 0], data[:, 1]


def phase_noise_dbc(psd_s2_per_hz):
    """L(f) of the output from its time error's one-sided PSD."""
    carrier = RATIO * FREF
    return 10 * np.log10(np.maximum((2 * math.pi * carrier) ** 2 * psd_s2_per_hz / 2, 1e-30))


def main(folder, target, title):
    folder = pathlib.Path(folder)
    freqs, total = read_psd(folder / "psd_all.csv")
    _, residue = read_psd(folder / "psd_none.csv")
    inside = (freqs >= BAND[0]) & (freqs <= BAND[1])

    figure, axis = plt.subplots(figsize=(6.4, 4.0), dpi=100)
    axis.semilogx(freqs[inside], phase_noise_dbc(total[inside]), color="black", linewidth=0.9, label="all")
    # Each source ran alone on top of the modulator's residue, which is taken out again.
    for name, label in SOURCES:
        other, psd = read_psd(folder / f"psd_{name}.csv")
        if other.shape != freqs.shape or np.any(other != freqs):
            raise SystemExit(f"psd_{name}.csv has another frequency grid")
        axis.semilogx(freqs[inside], phase_noise_dbc(np.maximum(psd - residue, 0)[inside]), linewidth=0.7,
                      label=label)
    axis.semilogx(freqs[inside], phase_noise_dbc(residue[inside]), linewidth=0.7, linestyle=":",
                  label="modulator residue (noiseless)")
    axis.set_ylim(-170, -60)
    axis.set_xlabel("offset (Hz)")
    axis.set_ylabel("L(f) (dBc/Hz)")
    axis.set_title(title, fontsize=9)
    axis.grid(True, which="both", linewidth=0.3)
    axis.legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(target)


if __name__ == "__main__":
    if len(sys.argv) < 3:
        raise SystemExit("usage: plot.py RUN_FOLDER out.png [title]")
    main(sys.argv[1], sys.argv[2], sys.argv[3] if len(sys.argv) > 3 else "Phase noise by source, loop model")
