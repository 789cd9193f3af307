#!/usr/bin/env python3
"""Lock transient plot from a loop run's loop.txt."""

import pathlib
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = pathlib.Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from measure.waveform import crossings, load_wrdata  # noqa: E402

FREF = 100e6


def main(source, target, title):
    columns = load_wrdata(source, ["v(ref)", "v(xcore.vco)", "v(xcore.tap1)", "v(xcore.vctrl)"])
    time = columns["time"]
    vdd = columns["v(ref)"].max()
    ref = crossings(time, columns["v(ref)"], vdd / 2, "rise")
    osc = crossings(time, columns["v(xcore.vco)"], vdd / 2, "rise")
    index = np.arange(osc.size, dtype=float)
    cycles = np.interp(ref, osc, index, left=np.nan, right=np.nan)
    frequency = np.diff(cycles) * FREF

    figure, (top, bottom) = plt.subplots(2, 1, sharex=True, figsize=(6.4, 4.0), dpi=100)
    top.plot(time * 1e6, columns["v(xcore.vctrl)"], linewidth=0.8)
    top.set_ylabel("vctrl (V)")
    top.set_title(title, fontsize=9)
    bottom.plot(ref[1:] * 1e6, frequency / 1e9, marker=".", linewidth=0.8)
    bottom.set_ylabel("f per ref period (GHz)")
    bottom.set_xlabel("time (us)")
    for axis in (top, bottom):
        axis.grid(True, linewidth=0.3)
    figure.tight_layout()
    figure.savefig(target)


if __name__ == "__main__":
    if len(sys.argv) < 3:
        raise SystemExit("usage: plot.py loop.txt out.png [title]")
    main(sys.argv[1], sys.argv[2], sys.argv[3] if len(sys.argv) > 3 else "Closed loop, transistor run")
