"""Hold-node droop with the reference stopped high and low (bench mssf_droop)."""

import pathlib
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[2]))

from measure import mssf, ngspice
from measure.waveform import MeasureError, load_wrdata, print_figure

PERIOD = 10e-9
EDGE = 100e-12
START = 1e-9
HOLD_AT = 103e-9
PRESET_AT = 104e-9
STOP = 5e-6
FIT_START = 2e-6
FIT_STOP = 5e-6

# last ref edge before it stops, high after a rise or low after a fall
LAST_EDGE = {"high": START + 11 * PERIOD, "low": START + 10.5 * PERIOD}


def ref_pwl(level, vdd):
    points = [(0.0, 0.0)]
    time = START
    high = False
    while time <= LAST_EDGE[level] + 1e-12:
        points += [(time, vdd if high else 0.0), (time + EDGE, 0.0 if high else vdd)]
        high = not high
        time += PERIOD / 2
    return " ".join(f"{t:.6g} {v:.4g}" for t, v in points)


def droop(level, folder, vdd):
    template = (pathlib.Path(__file__).parent / "droop.sp").read_text()
    name = f"droop_{level}"
    deck = template.format(
        vdd="{vdd}",
        ref_pwl=ref_pwl(level, vdd),
        hold_at=f"{HOLD_AT:.6g}",
        hold_end=f"{HOLD_AT + EDGE:.6g}",
        preset_at=f"{PRESET_AT:.6g}",
        preset_end=f"{PRESET_AT + EDGE:.6g}",
        stop=f"{STOP:.6g}",
        name=name,
    )
    ngspice.run(deck, folder, name)

    wave = load_wrdata(folder / f"{name}.txt", ["v(vctrl)", "v(vmid)", "v(ph1)", "v(ph2)"])
    late = wave["time"] > FIT_START
    vmid = float(np.mean(wave["v(vmid)"][late]))
    if not 0.15 * vdd < vmid < 0.35 * vdd:
        raise MeasureError(f"{level}: bias gives vmid = {vmid:.3f} V, so the tie level is not real")
    preset = float(np.interp(PRESET_AT, wave["time"], wave["v(vctrl)"]))
    if abs(preset - vmid) > 0.02:
        raise MeasureError(f"{level}: preset left vctrl at {preset:.3f} V against vmid {vmid:.3f} V")
    if np.max(wave["v(ph2)"][late]) > vdd / 2:
        raise MeasureError(f"{level}: ph2 rises while hold is asserted")
    ph1_level = vdd if level == "high" else 0.0
    if np.max(np.abs(wave["v(ph1)"][late] - ph1_level)) > vdd / 4:
        raise MeasureError(f"{level}: ph1 does not rest {level} with ref stopped")
    return mssf.droop_mv_per_us(wave["time"], wave["v(vctrl)"], FIT_START, FIT_STOP)


def main():
    folder = ngspice.run_folder()
    ngspice.stage(folder)
    vdd = ngspice.corner()["vdd"]

    rates = {level: droop(level, folder, vdd) for level in ("high", "low")}
    print_figure("droop_high_mv_per_us", rates["high"])
    print_figure("droop_low_mv_per_us", rates["low"])
    print_figure("droop_mv_per_us", mssf.worst_abs(list(rates.values())))


if __name__ == "__main__":
    ngspice.bench_main("mssf_droop", main)
