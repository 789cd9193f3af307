#!/usr/bin/env python3
"""Closed-loop transistor run: lock_int (ratio 10), lock_frac (ratio 10.25) or power (ratio 12)."""

import csv
import math
import pathlib
import resource
import shutil
import sys
import time

ROOT = pathlib.Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from bench.loop.cosim import check_log, mash_lines  # noqa: E402
from bench.ring.preset import find_preset  # noqa: E402
from measure import ngspice  # noqa: E402
from measure.loop import frequency_error_ppm, phase_error_per_period, spur_dbc  # noqa: E402
from measure.waveform import MeasureError, crossings, load_wrdata, print_figure  # noqa: E402

FREF = 100e6
STOP = 600e-9
CLOSE = 35e-9
PRERUN = 45e-9
PHASE_STEP = 1e-9

VARIANTS = {
    "lock_int": {"n_int": 10, "frac": 0x0000},
    "lock_frac": {"n_int": 10, "frac": 0x4000},
    "power": {"n_int": 12, "frac": 0x0000},
}

# The centre tap locks about a quarter period behind ref.
QUADRATURE = 2.5e-9


def bits(name, value, width):
    """Static code bits as sources behind 1 kohm, most significant first."""
    lines = []
    for position in reversed(range(width)):
        level = (value >> position) & 1
        lines.append(f"v{name}{position} {name}{position}_src 0 {{{level}*vdd}}")
        lines.append(f"r{name}{position} {name}{position}_src {name}{position} 1k")
    return lines


def control(stop, data):
    return "\n".join([
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        "save v(ref) v(xcore.vco) v(xcore.tap1) v(xcore.vctrl) v(fbdiv) i(vdda) i(vddd)",
        f"tran 2p {stop:.4g} 0 20p",
        "let points = length(time)",
        "print points",
        f"wrdata {data} v(ref) v(xcore.vco) v(xcore.tap1) v(xcore.vctrl) v(fbdiv) i(vdda) i(vddd)",
        ".endc",
        "",
    ])


def write_deck(folder, settings, preset, ref_delay, close, stop, data):
    (folder / "mash.spice").write_text(
        "\n".join(mash_lines(folder, settings["n_int"], settings["frac"], release=close)) + "\n")
    (folder / "params.spice").write_text("\n".join([
        f".param vdd={settings['vdd']}",
        f".param ref_delay={ref_delay:.6g}",
        f".param close={close:.6g}",
        ".param tapen=1",
        "",
    ]))
    codes = (bits("range", preset["range"], 2) + bits("cap", preset["cap"], 8)
             + bits("unit", settings["unit"], 3) + bits("half", settings["half"], 3))
    (folder / "codes.spice").write_text("\n".join(codes) + "\n")
    # The operating point is found with C1 and C2 at the preset and one ring
    # node held low, whose release at t = 0 starts the ring at once.
    (folder / "initial.spice").write_text(
        f".ic v(xcore.vctrl)={preset['vctrl']:.5f} v(xcore.xmssf.{MSSF_SAMPLE_NODE})={preset['vctrl']:.5f}"
        f" v(xcore.xring.{RING_KICK_NODE})=0\n")
    (folder / "control.spice").write_text(control(stop, data))
    return (ROOT / "bench" / "loop" / "loop.sp").read_text()


MSSF_SAMPLE_NODE = "v1"
RING_KICK_NODE = "phase1"


def edges(columns, name, vdd, edge="rise"):
    return crossings(columns["time"], columns[name], vdd / 2, edge)


def main():
    variant = sys.argv[1] if len(sys.argv) > 1 else ""
    if variant not in VARIANTS:
        raise SystemExit(f"usage: run.py {{{'|'.join(VARIANTS)}}}")
    settings = dict(VARIANTS[variant])
    alpha = settings["frac"] / 65536
    ratio = settings["n_int"] + alpha
    settings["unit"] = settings["n_int"] + (1 if alpha >= 0.5 else 0) - 8
    settings["half"] = int(math.floor(ratio / 2 + 0.5))

    corner = ngspice.corner()
    settings["vdd"] = corner["vdd"]
    folder = ngspice.run_folder()
    ngspice.stage(folder)
    shutil.copyfile(ROOT / "spice" / "synth_core.spice", folder / "synth_core.spice")

    # band and control voltage for the target at this corner
    preset = find_preset(folder, ratio * FREF)
    print(f"preset range = {preset['range']}, cap = {preset['cap']}, vctrl = {preset['vctrl']:.4f}")

    # Hold keeps C2 apart and the modulator stays in reset until CLOSE, so up
    # to then the oscillator, divider and taps run the same whatever ref does.
    # A pre-run with the loop never closed gives the centre tap's edges.
    deck = write_deck(folder, settings, preset, 0.0, 10 * PRERUN, PRERUN, "prerun.txt")
    check_log(ngspice.run(deck, folder, "prerun"), settings["n_int"], settings["frac"])
    columns = load_wrdata(folder / "prerun.txt", ["v(xcore.tap1)"])
    tap_edges = edges(columns, "v(xcore.tap1)", corner["vdd"])
    tap_edges = tap_edges[tap_edges > CLOSE]
    if tap_edges.size == 0:
        raise MeasureError("the centre tap never rose after the loop would close")
    ref_delay = (tap_edges[0] - QUADRATURE - PHASE_STEP) % (1 / FREF)

    # closed loop
    deck = write_deck(folder, settings, preset, ref_delay, CLOSE, STOP, "loop.txt")
    started = time.time()
    before = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime
    log = ngspice.run(deck, folder, "loop", timeout_s=3 * 3600)
    check_log(log, settings["n_int"], settings["frac"])
    cpu_minutes = (resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime - before) / 60
    wall_minutes = (time.time() - started) / 60

    names = ["v(ref)", "v(xcore.vco)", "v(xcore.tap1)", "v(xcore.vctrl)", "i(vdda)", "i(vddd)"]
    columns = load_wrdata(folder / "loop.txt", names)
    if columns["time"][-1] < STOP * 0.999:
        raise MeasureError("the run stopped early")
    vdd = corner["vdd"]
    ref_edges = edges(columns, "v(ref)", vdd)
    osc_edges = edges(columns, "v(xcore.vco)", vdd)
    phase = phase_error_per_period(ref_edges, edges(columns, "v(xcore.tap1)", vdd))
    with open(folder / "phase.csv", "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["ref_edge_s", "tap1_lag_s"])
        writer.writerows(phase.tolist())

    error = frequency_error_ppm(osc_edges, ref_edges, ratio)
    points = ngspice.measured(log, "points")
    cycles = osc_edges.size

    window = columns["time"] >= STOP - 100e-9
    supply = -(columns["i(vdda)"][window] + columns["i(vddd)"][window]).mean() * vdd

    settled = phase[phase[:, 0] >= STOP - 200e-9, 1]
    first = phase[phase[:, 0] >= CLOSE, 1]
    if first.size == 0 or settled.size == 0:
        raise MeasureError("no centre-tap edges after the loop closed")
    print_figure("freq_error_ppm", abs(error))
    print_figure("phase_step_ns", (first[0] - settled.mean()) * 1e9)
    print_figure("lock_lag_ns", settled.mean() * 1e9)
    print_figure("vctrl_v", columns["v(xcore.vctrl)"][window].mean())
    if variant == "lock_int":
        print_figure("ref_spur_dbc", spur_dbc(osc_edges, FREF, start=STOP - 200e-9))
    print_figure("total_mw", supply * 1e3)
    print_figure("points_per_cycle", points / cycles)
    print_figure("cpu_minutes", cpu_minutes)
    print_figure("wall_minutes", wall_minutes)


if __name__ == "__main__":
    ngspice.bench_main("loop bench", main)
