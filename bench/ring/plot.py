#!/usr/bin/env python3
"""Plot the ring's bands from a bands.csv written by the ring bench."""

import argparse
import csv
import pathlib
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = pathlib.Path(__file__).resolve().parents[2]
SPAN_GHZ = (0.8, 1.2)


def read_bands(path):
    rows = []
    with open(path, newline="") as handle:
        for row in csv.DictReader(handle):
            rows.append((int(row["range"]), int(row["cap"]),
                         float(row["f_lo_hz"]) / 1e9, float(row["f_hi_hz"]) / 1e9))
    if not rows:
        raise ValueError(f"{path} holds no bands")
    return rows


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("bands", type=pathlib.Path)
    parser.add_argument("--title", default="Ring bands (schematic)")
    parser.add_argument("--output", type=pathlib.Path, default=ROOT / "doc" / "plots" / "ring_tuning.png")
    arguments = parser.parse_args()

    rows = read_bands(arguments.bands)
    figure, axes = plt.subplots(figsize=(6.4, 4.0), dpi=100)
    for range_code in range(4):
        band = [row for row in rows if row[0] == range_code]
        caps = [row[1] for row in band]
        axes.fill_between(caps, [row[2] for row in band], [row[3] for row in band],
                          step="mid", linewidth=0, label=f"range {range_code}")
    for edge in SPAN_GHZ:
        axes.axhline(edge, color="black", linestyle="--", linewidth=0.8)
    axes.set_xlim(0, 255)
    axes.set_xlabel("cap code")
    axes.set_ylabel("frequency from vlo to vhi (GHz)")
    axes.set_title(arguments.title, fontsize=10)
    axes.legend(fontsize=8, loc="upper right")
    axes.grid(alpha=0.3)
    figure.tight_layout()

    arguments.output.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(arguments.output)
    print(f"wrote {arguments.output}")


if __name__ == "__main__":
    try:
        main()
    except (OSError, KeyError, ValueError) as error:
        print(f"plot failed: {error}", file=sys.stderr)
        sys.exit(1)
