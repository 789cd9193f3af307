#!/usr/bin/env python3
"""Ring phase noise by source, free-running and through the loop, from the model bench's records."""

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
BAND = (10e3, 50e6)
SHARED_COLOURS = ("tab:blue", "tab:orange", "tab:green", "tab:brown")
BUDGET_DBC_AT_1GHZ = -95.0


def read_rows(path):
    try:
        with open(path, newline="") as handle:
            rows = list(csv.DictReader(handle))
    except OSError as error:
        raise SystemExit(f"cannot read {path}: {error}")
    if not rows:
        raise SystemExit(f"{path} holds no rows")
    return rows


def read_psd(path):
    data = np.array([(float(row["frequency_hz"]), float(row["psd_s2_per_hz"])) for row in read_rows(path)])
    return data[:, 0], data[:, 1]


def read_sources(path):
    """{device: (kind, frequencies, S_y)} from ring_sources.csv."""
    sources = {}
    for row in read_rows(path):
        kind, frequencies, levels = sources.setdefault(row["device"], (row["kind"], [], []))
        frequencies.append(float(row["frequency_hz"]))
        levels.append(float(row["sy_per_hz"]))
    return {device: (kind, np.array(frequencies), np.array(levels))
            for device, (kind, frequencies, levels) in sources.items()}


def carrier():
    return RATIO * FREF


def free_running_dbc(frequency, sy):
    """L(f) of a free-running ring at the loop's carrier from its S_y."""
    return 10 * np.log10(np.maximum(carrier() ** 2 * sy / (2 * frequency**2), 1e-30))


def output_dbc(psd_s2_per_hz):
    """L(f) of the output from its time error's one-sided PSD."""
    return 10 * np.log10(np.maximum((2 * math.pi * carrier()) ** 2 * psd_s2_per_hz / 2, 1e-30))


def short_name(device):
    """m.xr.xmngate.msky130_fd_pr__nfet_01v8 reads as xr.xmngate."""
    parts = device.split(".")
    return ".".join(parts[1:3]) if len(parts) > 2 else device


def main(folder, target, title):
    folder = pathlib.Path(folder)
    sources = read_sources(folder / "ring_sources.csv")
    ranked = [row["device"] for row in read_rows(folder / "ring_jitter.csv") if row["kind"] == "shared"]
    jitter = {row["device"]: float(row["jitter_ps"]) for row in read_rows(folder / "ring_jitter.csv")}
    grid = next(iter(sources.values()))[1]
    if any(frequency.shape != grid.shape or np.any(frequency != grid) for _, frequency, _ in sources.values()):
        raise SystemExit("ring_sources.csv holds more than one frequency grid")
    stages = sum(sy for kind, _, sy in sources.values() if kind == "local")
    total = sum(sy for _, _, sy in sources.values())

    freqs, closed = read_psd(folder / "psd_all.csv")
    _, residue = read_psd(folder / "psd_none.csv")
    inside = (freqs >= BAND[0]) & (freqs <= BAND[1])

    figure, axis = plt.subplots(figsize=(7.2, 4.6), dpi=100)
    axis.semilogx(grid, free_running_dbc(grid, total), color="black", linewidth=1.2, label="ring, free-running")
    for device, colour in zip(ranked, SHARED_COLOURS):
        axis.semilogx(grid, free_running_dbc(grid, sources[device][2]), color=colour, linewidth=0.8,
                      label=f"{short_name(device)} ({jitter[device]:.1f} ps in the loop)")
    axis.semilogx(grid, free_running_dbc(grid, stages), color="tab:purple", linewidth=0.8, linestyle="--",
                  label="three stages' own devices")
    axis.semilogx(freqs[inside], output_dbc(closed[inside]), color="tab:red", linewidth=0.9,
                  label="output, closed loop, every source")
    axis.semilogx(freqs[inside], output_dbc(residue[inside]), color="tab:red", linewidth=0.6, linestyle=":",
                  label="output, modulator residue (noiseless)")
    budget = BUDGET_DBC_AT_1GHZ + 20 * math.log10(carrier() / 1e9)
    axis.plot([1e6], [budget], marker="v", color="black", linestyle="none", label="ring budget at 1 MHz")

    axis.set_xlim(*BAND)
    axis.set_ylim(-170, max(0.0, float(np.max(free_running_dbc(grid, total)))) + 5)
    axis.set_xlabel("offset (Hz)")
    axis.set_ylabel("L(f) (dBc/Hz)")
    axis.set_title(title, fontsize=8)
    axis.grid(True, which="both", linewidth=0.3)
    axis.legend(fontsize=6.5, loc="lower left")
    figure.tight_layout()
    figure.savefig(target)


if __name__ == "__main__":
    if len(sys.argv) < 3:
        raise SystemExit("usage: plot.py RUN_FOLDER out.png [title]")
    main(sys.argv[1], sys.argv[2], sys.argv[3] if len(sys.argv) > 3 else "Ring phase noise by source, loop model")
