"""Sampled-filter pole, detector gain and centre (bench mssf_pole)."""

import pathlib
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[2]))

from bench.rccal.search import find_trim, trim_sources
from measure import mssf, ngspice
from measure.waveform import MeasureError, load_wrdata, print_figure

FREF = 100e6
PERIOD = 1 / FREF
EDGE = 100e-12
START = 1e-9
STEP = 100e-12
PRESET_END = 40e-9
STEP_PERIOD = 30
PERIODS = 50
SETTLED = 5
FIT = 15

# vctrl is read late in ph1, after S2 has opened and before ref falls
SAMPLE_OFFSET = 4.5e-9


def tap_pwl(vdd):
    points = [(0.0, 0.0)]
    for n in range(PERIODS + 1):
        shift = STEP if n >= STEP_PERIOD else 0.0
        rise = START + n * PERIOD + PERIOD / 4 + shift
        fall = rise + PERIOD / 2
        points += [(rise, 0.0), (rise + EDGE, vdd), (fall, vdd), (fall + EDGE, 0.0)]
    return " ".join(f"{time:.6g} {value:.4g}" for time, value in points)


def run_pole(folder, code):
    """Centre, gain and pole of the sampled detector with trim at code."""
    vdd = ngspice.corner()["vdd"]
    stop = START + PERIODS * PERIOD

    template = (pathlib.Path(__file__).parent / "pole.sp").read_text()
    deck = template.format(
        vdd="{vdd}",
        start=f"{START:.6g}",
        edge=f"{EDGE:.6g}",
        half=f"{PERIOD / 2 - EDGE:.6g}",
        period=f"{PERIOD:.6g}",
        tap_pwl=tap_pwl(vdd),
        preset_end=f"{PRESET_END:.6g}",
        preset_fall=f"{PRESET_END + EDGE:.6g}",
        trim_sources=trim_sources(code),
        stop=f"{stop:.6g}",
    )
    ngspice.run(deck, folder, "pole")

    wave = load_wrdata(folder / "pole.txt", ["v(vctrl)", "v(vmid)"])
    instants = START + np.arange(PERIODS) * PERIOD + SAMPLE_OFFSET
    samples = mssf.sample_at(wave["time"], wave["v(vctrl)"], instants)
    vmid = mssf.sample_at(wave["time"], wave["v(vmid)"], instants)

    before = samples[STEP_PERIOD - SETTLED:STEP_PERIOD]
    if np.ptp(before) > 2e-3:
        raise MeasureError(f"vctrl still moves by {np.ptp(before) * 1e3:.2f} mV before the step")
    centre = float(np.mean(before))
    z, final = mssf.fit_pole(samples[STEP_PERIOD:STEP_PERIOD + FIT])
    return {
        "pole_z": z,
        "pole_mhz": mssf.pole_mhz(z, FREF),
        "kpd_v_per_ns": (final - centre) / (STEP * 1e9),
        "centre_v": centre,
        "vmid_v": float(np.mean(vmid[STEP_PERIOD - SETTLED:STEP_PERIOD])),
    }


def main():
    folder = ngspice.run_folder()
    ngspice.stage(folder)
    code = find_trim(folder)
    figures = run_pole(folder, code)

    print_figure("trim_code", code)
    for name, value in figures.items():
        print_figure(name, value)
    print_figure("centre_offset_mv", abs(figures["centre_v"] - figures["vmid_v"]) * 1e3)


if __name__ == "__main__":
    ngspice.bench_main("mssf_pole", main)
