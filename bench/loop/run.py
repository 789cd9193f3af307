#!/usr/bin/env python3
"""Closed-loop transistor run: lock_int (ratio 10), lock_frac (ratio 10.25) or power (ratio 12, in lock)."""

import csv
import math
import pathlib
import resource
import shutil
import sys
import time

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from bench.loop.modulator import mash_lines  # noqa: E402
from bench.loop.supplies import block_power_mw, meter_vectors, metered_netlist  # noqa: E402
from bench.model.binary import build_model, need, run_case  # noqa: E402
from bench.model.fit import fit_for_preset, write_fit  # noqa: E402
from bench.rccal.search import find_trim  # noqa: E402
from bench.refdcc.settle import settled_state  # noqa: E402
from bench.ring.preset import find_preset  # noqa: E402
from measure import ngspice  # noqa: E402
from measure.duty import edge_delays, period_duties  # noqa: E402
from measure.loop import (agreement_pct, frequency_error_ppm, high_time, implied_bandwidth_mhz,  # noqa: E402
                          implied_peaking_db, mean_over_periods, overshoot_pct, percent_apart, period_average,
                          phase_error_per_period, place_reference, points_apart, ringing_mhz, settle_ns, spur_dbc)
from measure.waveform import MeasureError, crossings, load_wrdata, merge_repeated_times, print_figure  # noqa: E402

FREF = 100e6
PERIOD = 1 / FREF
EDGE = 100e-12
CLOSE = 35e-9
PRERUN = 45e-9
SETTLE_BAND = 0.05
MODULATOR_ONSET = 5
# rst_n's ramp from CLOSE crosses mid-supply 50 ps in, and the logic's input
# flop sees it 20 ps later, as the co-simulated modulator did.
RELEASE_DELAY = 70e-12

# The lock runs close on a 1 ns phase step. lock_int places it from the lock
# point that the pre-run and the fit's detector give at its corner, and
# lock_frac from the quarter period, because its taps move with the
# modulator's words once the loop closes. The power run starts near its lock
# point and stops once ten settled reference periods are in. Its modulus is a
# static word: the modulator's reset parks mod at 10, so at ratio 12 the taps
# would move by two oscillator cycles a period until it leaves reset, and the
# pre-run could not place ref at the lock point.
# lock_int keeps its 0.6 us, because its CPU at tt is CI's unit of cost and
# a shorter run would raise CI's count in lock-deck units. lock_frac settles
# within 100 ns of closing and stops at 0.5 us.
VARIANTS = {
    "lock_int": {"n_int": 10, "frac": 0x0000, "duty": 50, "step": 1e-9, "stop": 600e-9, "settled": 200e-9,
                 "modulator": True, "from_lock": True},
    "lock_frac": {"n_int": 10, "frac": 0x4000, "duty": 45, "step": 1e-9, "stop": 500e-9, "settled": 200e-9,
                  "modulator": True, "from_lock": False},
    "power": {"n_int": 12, "frac": 0x0000, "duty": 50, "step": 0.0, "stop": 250e-9, "settled": 100e-9,
              "modulator": False, "from_lock": True},
}
# the power run with each block's supply metered, outside CI
VARIANTS["power_blocks"] = VARIANTS["power"]

# The reference pin, and the corrected reference from refdcc, which clocks the
# XORs, nonov, outbuf and the logic. ref is a port of synth_core, so its vector
# is the top-level net.
PIN = "v(refin)"
XOR_REFERENCE = "v(ref)"

# refin's first edge in the pre-run, where refdcc starts from its settled
# state, and the earliest first edge of the closed loop
PRERUN_LEAD = 2e-9
EARLIEST_LEAD = 0.5e-9

MSSF_SAMPLE_NODE = "v1"
# vctrl at t = 0 against its .ic; a transient operating point would leave it anywhere
START_TOLERANCE = 1e-3
RING_KICK_NODE = "phase1"

# The centre tap locks about a quarter period behind ref.
QUADRATURE = 2.5e-9

# model against transistors: the periods compared from closing, and the
# periods the model averages for its settled lag, as the loop's 200 ns
AGREEMENT_PERIODS = 40
MODEL_SETTLED_PERIODS = 20


def bits(name, value, width):
    """Static code bits as sources behind 1 kohm, most significant first."""
    lines = []
    for position in reversed(range(width)):
        level = (value >> position) & 1
        lines.append(f"v{name}{position} {name}{position}_src 0 {{{level}*vdd}}")
        lines.append(f"r{name}{position} {name}{position}_src {name}{position} 1k")
    return lines


VECTORS = " ".join(dict.fromkeys(
    [PIN, XOR_REFERENCE, "v(xcore.vco)", "v(xcore.tap1)", "v(xcore.vctrl)", "v(fbdiv)", "i(vdda)", "i(vddd)"]))


# Centre and K_PD of the sampled detector from the mssf_pole bench at tt
# (trim code 50 found at tt, C2 1.2 pF), which place the power run's lag. The
# open-loop pre-run cannot give them: with hold set its sampled level sat
# about 50 mV below the closed loop's.
DETECTOR_CENTRE = 0.4501
DETECTOR_SLOPE = 0.464e9


def control(stop, data, vectors=VECTORS):
    return "\n".join([
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        f"save {vectors}",
        f"tran 2p {stop:.4g} 0 20p",
        "let points = length(time)",
        "print points",
        f"wrdata {data} {vectors}",
        ".endc",
        "",
    ])


def write_deck(folder, settings, preset, ref_delay, close, stop, data, corrector, vectors=VECTORS, ref_edges=None):
    """The deck and its include files in folder.

    ref_edges holds the corrected reference's first rising edge after t = 0
    and its high time, which clock the modulator.
    """
    if settings["modulator"]:
        first_rise, high = ref_edges
        modulus = mash_lines(folder, settings["n_int"], settings["frac"], first_rise, high,
                             close + RELEASE_DELAY, stop, settings["vdd"])
    else:
        modulus = [f"* static modulus {settings['n_int']}"] + bits("mod", settings["n_int"], 4)
    (folder / "mash.spice").write_text("\n".join(modulus) + "\n")
    (folder / "params.spice").write_text("\n".join([
        f".param vdd={settings['vdd']}",
        f".param close={close:.6g}",
        ".param tapen=1",
        "",
    ]))
    codes = (bits("range", preset["range"], 2) + bits("cap", preset["cap"], 8)
             + bits("unit", settings["unit"], 3) + bits("half", settings["half"], 3)
             + bits("trim", settings["trim"], 6))
    (folder / "codes.spice").write_text("\n".join(codes) + "\n")
    (folder / "refin.spice").write_text(refin_source(ref_delay, settings["duty"], settings["vdd"], stop))
    # The operating point is found with C1 and C2 at the preset and one ring
    # node held low, whose release at t = 0 starts the ring at once. refdcc
    # starts from the state given in corrector.
    initial = [f".ic v(xcore.vctrl)={preset['vctrl']:.5f} v(xcore.xmssf.{MSSF_SAMPLE_NODE})={preset['vctrl']:.5f}"
               f" v(xcore.xring.{RING_KICK_NODE})=0"]
    initial.append(".ic " + " ".join(f"v({node})={value:.6g}" for node, value in corrector.items()))
    (folder / "initial.spice").write_text("\n".join(initial) + "\n")
    (folder / "control.spice").write_text(control(stop, data, vectors))
    return (ROOT / "bench" / "loop" / "loop.sp").read_text()


def first_tap(columns, vdd):
    taps = edges(columns, "v(xcore.tap1)", vdd)
    taps = taps[taps > CLOSE]
    if taps.size == 0:
        raise MeasureError("the centre tap never rose after the loop would close")
    return taps[0]


def lock_point(settings, preset, columns, target_hz, vdd, centre=DETECTOR_CENTRE, slope=DETECTOR_SLOPE):
    """Lag of the centre tap behind the corrected reference at the lock point.

    The open-loop pre-run gives the oscillator's frequency in the whole deck,
    and with it the vctrl that the loop will settle at. The lag is placed
    where the sampled detector (centre in V, slope in V/s) gives that vctrl.
    C2 keeps the preset, which leaves the taps exactly where the pre-run found
    them, and the loop then moves vctrl within a few periods for a lag error
    of a few tens of ps. This needs taps that do not depend on ref, so the
    modulus must be static: at an integer ratio the modulator's reset word is
    the ratio itself.
    """
    if settings["frac"]:
        raise MeasureError("the lock point needs a static modulus")
    oscillator = edges(columns, "v(xcore.vco)", vdd)
    oscillator = oscillator[oscillator > PRERUN / 2]
    if oscillator.size < 10:
        raise MeasureError("too few oscillator edges in the pre-run")
    frequency = (oscillator.size - 1) / (oscillator[-1] - oscillator[0])
    vctrl = preset["vctrl"] + (target_hz - frequency) / preset["kvco_hz_per_v"]
    lag = QUADRATURE + (vctrl - centre) / slope
    print(f"lock point: {frequency / 1e9:.6f} GHz at the preset, vctrl {vctrl:.4f}, lag {lag * 1e9:.3f} ns")
    return lag


def corrector_nodes(folder):
    """Internal nodes of refdcc in the netlist that the run simulates."""
    nodes = []
    inside = False
    for line in (folder / "cells.spice").read_text().lower().splitlines():
        words = line.split("$")[0].split()
        if not words:
            continue
        if words[0] == ".subckt" and words[1:2] == ["refdcc"]:
            ports = words[2:]
            inside = True
        elif inside and words[0] == ".ends":
            return [node for node in dict.fromkeys(nodes) if node not in ports]
        elif inside and words[0][0] in "xc":
            for word in words[1:]:
                if "sky130" in word or "=" in word or word[0].isdigit():
                    break
                nodes.append(word)
    raise MeasureError("cells.spice holds no whole refdcc subcircuit")


def corrector_state(columns, nodes, instant):
    """refdcc's node voltages at instant of the pre-run, pins included, as .ic terms."""
    names = [f"v(xcore.xrefdcc.{node})" for node in nodes] + [PIN, XOR_REFERENCE]
    return {name[2:-1]: float(np.interp(instant, columns["time"], columns[name])) for name in names}


def refin_source(first_rise, duty, vdd, stop):
    """refin as a PWL source already running at t = 0, first rising at first_rise."""
    points = []
    rise = first_rise - PERIOD
    while rise < stop:
        fall = rise + duty / 100 * PERIOD
        points += [(rise, 0.0), (rise + EDGE, vdd), (fall, vdd), (fall + EDGE, 0.0)]
        rise += PERIOD
    times, levels = zip(*points)
    start = float(np.interp(0.0, times, levels, left=0.0))
    points = [(0.0, start)] + [point for point in points if point[0] > 0]
    text = " ".join(f"{time:.6g} {level:.4g}" for time, level in points)
    return f"vrefsrc refsrc 0 pwl({text})\n"


def corrector_delay(columns, vdd):
    """Delay from the reference source's rising edge to the corrected reference's in the pre-run."""
    starts = PRERUN_LEAD + PERIOD * np.arange(int(PRERUN / PERIOD) + 1)
    rises = edges(columns, XOR_REFERENCE, vdd)
    delays = edge_delays(starts, rises, PRERUN_LEAD + PERIOD, PRERUN - PERIOD)
    if delays.max() > PERIOD / 4 or np.ptp(delays) > 50e-12:
        raise MeasureError(f"the corrected reference follows its source by {delays * 1e9} ns")
    return float(delays.mean())


def check_start(columns, preset, name):
    """Raise unless the run started from the preset vctrl that its .ic sets."""
    start = columns["v(xcore.vctrl)"][0]
    if abs(start - preset["vctrl"]) > START_TOLERANCE:
        raise MeasureError(f"{name}: vctrl starts at {start:.4f} V, not at the preset {preset['vctrl']:.4f} V")


def vctrl_per_period(columns, ref_edges, periods):
    """vctrl at each of the last reference rising edges, as the model records it."""
    return np.interp(ref_edges[-periods:], columns["time"], columns["v(xcore.vctrl)"])


def model_fit(folder, settings, preset):
    """Fit the model at this corner for the preset; returns the fit file, its keys and the fit's CPU seconds."""
    build_model()
    keys, comments, report = fit_for_preset(folder, settings["trim"], preset, preset["levels"])
    fit = folder / "fit.txt"
    write_fit(fit, keys, comments, title="loop model fit for the lock bench's preset at this corner")
    return fit, keys, report["cpu_seconds"]["total"]


def model_response(folder, settings, preset, fit, first_lag, periods):
    """Run the model from the same preset and step, and return its record.

    The deck's modulator leaves reset as the loop closes, after the falling
    edge of the response's first period, and the model's is held that long.
    """
    release = 1 if response_start(settings) < CLOSE else 0
    figures, seconds = run_case(folder, fit, "preset", trace="model.csv", n_int=settings["n_int"],
                                frac=settings["frac"], range=preset["range"], cap=preset["cap"],
                                trim=settings["trim"], unit=settings["unit"], half=settings["half"],
                                vctrl=f"{preset['vctrl']:.6f}", lag_s=f"{first_lag:.6e}",
                                duty=settings["duty"] / 100, periods=periods,
                                settled_periods=MODEL_SETTLED_PERIODS, release_falls=release)
    with open(folder / "model.csv", newline="") as handle:
        rows = list(csv.DictReader(handle))
    if len(rows) < AGREEMENT_PERIODS:
        raise MeasureError(f"the model's record holds {len(rows)} periods")
    try:
        lags = np.array([float(row["tap1_lag_s"]) for row in rows])
        vctrl = np.array([float(row["vctrl_v"]) for row in rows])
    except (KeyError, ValueError) as error:
        raise MeasureError("the model's record is garbled") from error
    return {"lags": lags, "vctrl": vctrl, "settled": need(figures, "settled_lag_s", "preset"), "seconds": seconds}


def damping_figures(times, lags, settled, step):
    """Overshoot (%), ringing (MHz) and the second-order peaking (dB) and bandwidth (MHz) that they imply."""
    overshoot = overshoot_pct(times, lags, times[0], settled, step)
    ringing = ringing_mhz(times, lags, times[0], settled)
    return {"overshoot": overshoot, "ringing": ringing, "peaking": implied_peaking_db(overshoot),
            "bandwidth": implied_bandwidth_mhz(overshoot, ringing)}


def response_start(settings):
    """Earliest reference edge of the step response.

    The loop closes at CLOSE, and the first share after it passes on the
    detector's sample from the ph1 of the last reference edge before CLOSE,
    which the model's first period stands for. The first edge after CLOSE
    already carries up to a period of correction (0.11 ns at ff), and in
    lock_frac the whole first share, which the model would miss.
    """
    if settings["step"]:
        return CLOSE - PERIOD
    return CLOSE


def check_modulator(settings):
    if settings["frac"] and not settings["modulator"]:
        raise MeasureError("a fractional ratio needs the modulator")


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
    # Each block's supply is metered through its own 0 V source. The meters
    # make every time point about three times dearer, so only power_blocks has them.
    blocks = []
    if variant == "power_blocks":
        core, blocks = metered_netlist((ROOT / "spice" / "synth_core.spice").read_text())
        (folder / "synth_core.spice").write_text(core)
    else:
        shutil.copyfile(ROOT / "spice" / "synth_core.spice", folder / "synth_core.spice")
    meters = list(meter_vectors(blocks).values())

    # tau trim, by the sequencer's search on the replica
    settings["trim"] = find_trim(folder)
    print(f"trim code = {settings['trim']}")

    # band and control voltage for the target at this corner
    preset = find_preset(folder, ratio * FREF)
    print(f"preset range = {preset['range']}, cap = {preset['cap']}, vctrl = {preset['vctrl']:.4f}")

    # the model at this corner, whose detector also places lock_int's step
    if settings["step"]:
        fit, keys, fit_seconds = model_fit(folder, settings, preset)

    # Hold keeps C2 apart and the modulator stays in reset until CLOSE, so up
    # to then the oscillator, divider and taps run the same whatever ref does.
    # A pre-run with the loop never closed gives the centre tap's edges.
    # The pre-run starts refdcc from its settled state. It also gives refdcc's
    # delay, against which the step is placed, and every refdcc node at the
    # closed loop's starting phase.
    settled = settled_state(folder, settings["duty"], lead=PRERUN_LEAD)
    corrector = {f"xcore.xrefdcc.{node}": value for node, value in settled.items()}
    nodes = corrector_nodes(folder)
    saved = [f"v(xcore.xrefdcc.{node})" for node in nodes] + [PIN, XOR_REFERENCE, "v(xcore.tap1)", "v(xcore.vco)",
                                                               "v(xcore.vctrl)"]
    # The modulator stays in reset through the pre-run, so its words do not
    # depend on where ref's edges fall; a nominal edge stands in for them.
    check_modulator(settings)
    deck = write_deck(folder, settings, preset, PRERUN_LEAD, 10 * PRERUN, PRERUN, "prerun.txt", corrector,
                      " ".join(saved), (PRERUN_LEAD + EDGE, PERIOD / 2))
    log = ngspice.run(deck, folder, "prerun")
    ngspice.check_operating_point(log, "prerun")
    columns = merge_repeated_times(load_wrdata(folder / "prerun.txt", saved))
    check_start(columns, preset, "prerun")
    delay = corrector_delay(columns, corner["vdd"])
    ref_high = high_time(edges(columns, XOR_REFERENCE, corner["vdd"]),
                         edges(columns, XOR_REFERENCE, corner["vdd"], "fall"), start=PRERUN_LEAD + PERIOD)
    if not settings["step"]:
        lag = lock_point(settings, preset, columns, ratio * FREF, corner["vdd"])
    elif settings["from_lock"]:
        lock_estimate = lock_point(settings, preset, columns, ratio * FREF, corner["vdd"],
                                   keys["centre_v"], keys["kpd_v_per_s"])
        lag = lock_estimate + settings["step"]
        print_figure("lock_estimate_ns", lock_estimate * 1e9)
    else:
        lag = QUADRATURE + settings["step"]
    ref_delay = place_reference(first_tap(columns, corner["vdd"]), lag, delay, PERIOD, EARLIEST_LEAD)
    print(f"refdcc delay {delay * 1e9:.3f} ns, refin first rises at {ref_delay * 1e9:.3f} ns")

    # Closed loop. refin runs from t = 0 in phase with its first rise at
    # ref_delay, and refdcc starts from the pre-run's state at that phase,
    # latch and ramp included, since a refin held low for longer than its low
    # half would take refdcc off its settled duty for about 100 ns.
    stop = settings["stop"]
    last_start = PRERUN_LEAD + PERIOD * math.floor((PRERUN - PRERUN_LEAD) / PERIOD)
    corrector = corrector_state(columns, nodes, last_start - ref_delay)
    first_rise = (ref_delay + delay) % PERIOD or PERIOD
    deck = write_deck(folder, settings, preset, ref_delay, CLOSE, stop, "loop.txt", corrector,
                      " ".join([VECTORS] + meters), ref_edges=(first_rise, ref_high))
    started = time.time()
    before = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime
    log = ngspice.run(deck, folder, "loop", timeout_s=3 * 3600)
    ngspice.check_operating_point(log, "loop")
    cpu_minutes = (resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime - before) / 60
    wall_minutes = (time.time() - started) / 60

    names = list(dict.fromkeys([PIN, XOR_REFERENCE, "v(xcore.vco)", "v(xcore.tap1)", "v(xcore.vctrl)",
                                "i(vdda)", "i(vddd)"] + meters))
    # The modulus word's PWL corners are breakpoints, after which ngspice
    # restarts with steps below the printed precision of time.
    columns = merge_repeated_times(load_wrdata(folder / "loop.txt", names))
    if columns["time"][-1] < stop * 0.999:
        raise MeasureError("the run stopped early")
    check_start(columns, preset, "loop")
    vdd = corner["vdd"]
    ref_edges = edges(columns, XOR_REFERENCE, vdd)
    osc_edges = edges(columns, "v(xcore.vco)", vdd)
    phase = phase_error_per_period(ref_edges, edges(columns, "v(xcore.tap1)", vdd))
    with open(folder / "phase.csv", "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["ref_edge_s", "tap1_lag_s"])
        writer.writerows(phase.tolist())

    # Figures over whole reference periods at the end of the run
    periods = int(round(settings["settled"] * FREF))
    error = frequency_error_ppm(osc_edges, ref_edges, ratio, periods=periods)
    points = ngspice.measured(log, "points")
    cycles = osc_edges.size
    supply = -mean_over_periods(columns["time"], columns["i(vdda)"] + columns["i(vddd)"], ref_edges, periods) * vdd
    vctrl = mean_over_periods(columns["time"], columns["v(xcore.vctrl)"], ref_edges, periods)

    # The modulator's pattern is averaged out of the lag over its period. Its
    # first words reach the centre tap three to four edges after closing, and
    # until then the divider counts the reset modulus, so in fractional mode
    # the response is read from the sixth edge on (the first is the last edge
    # before closing), against the step at the first.
    pattern = 65536 // math.gcd(settings["frac"], 65536)
    closed = phase[phase[:, 0] >= response_start(settings)]
    onset = MODULATOR_ONSET if pattern > 1 else 0
    if closed.shape[0] < onset + pattern + 4:
        raise MeasureError("too few centre-tap edges after the loop closed")
    times, lags = period_average(closed[onset:, 0], closed[onset:, 1], pattern)
    settled = closed[closed[:, 0] >= stop - settings["settled"], 1]
    if settled.size < pattern:
        raise MeasureError("too few centre-tap edges in the settled window")
    lock_lag = settled.mean()
    settled = settled[:settled.size - settled.size % pattern].mean()
    step = closed[0, 1] - settled
    high = high_time(ref_edges, edges(columns, XOR_REFERENCE, vdd, "fall"),
                     start=stop - settings["settled"])

    # refdcc should hold its duty from the first period on
    _, duties = period_duties(columns["time"], columns[XOR_REFERENCE], vdd / 2, 0, CLOSE)
    print("# corrected duty from the preset: " + " ".join(f"{100 * duty:.2f}%" for duty in duties))

    print_figure("trim_code", settings["trim"])
    print_figure("refdcc_delay_ns", delay * 1e9)
    print_figure("ref_duty_pct", 100 * high / PERIOD)
    print_figure("freq_error_ppm", abs(error))
    print_figure("phase_step_ns", (closed[0, 1] - lock_lag) * 1e9)
    print_figure("lock_lag_ns", lock_lag * 1e9)
    window = lags[times >= stop - settings["settled"]]
    if window.size < 2:
        raise MeasureError("fewer than two lags in the settled window")
    print_figure("settled_drift_ps", abs(window[-1] - window[0]) * 1e12)
    print_figure("lag_offset_ns", (lock_lag - high / 2) * 1e9)
    print_figure("vctrl_v", vctrl)
    if settings["step"]:
        first = closed[0, 0]
        print_figure("overshoot_pct", overshoot_pct(times, lags, first, settled, step))
        print_figure("settle_ns", settle_ns(times, lags, first, settled, SETTLE_BAND, step) - (CLOSE - first) * 1e9)

        # the model from the same preset, trim and first phase error
        model = model_response(folder, settings, preset, fit, closed[0, 1], closed.shape[0])
        model_lags, loop_lags = model["lags"], closed[:, 1]
        if onset:
            _, model_lags = period_average(np.arange(model_lags.size - onset), model_lags[onset:], pattern)
            _, loop_lags = period_average(closed[onset:, 0], loop_lags[onset:], pattern)
        print_figure("agreement_pct", agreement_pct(model_lags, model["settled"], loop_lags, settled,
                                                    AGREEMENT_PERIODS - onset - pattern + 1, step=step))
        print_figure("model_settled_lag_ns", model["settled"] * 1e9)
        ripple_periods = int(round(settings["settled"] * FREF))
        print_figure("vctrl_ripple_mv", np.ptp(vctrl_per_period(columns, ref_edges, ripple_periods)) * 1e3)
        print_figure("model_vctrl_ripple_mv", np.ptp(model["vctrl"][-ripple_periods:]) * 1e3)
        print_figure("model_fit_cpu_minutes", fit_seconds / 60)
        print_figure("tune_delay_ns", keys["tune_delay_s"] * 1e9)
        print_figure("tune_pole_mhz", keys["tune_pole_hz"] / 1e6)
        print_figure("tune_slow_pole_mhz", keys["tune_slow_pole_hz"] / 1e6)
        print_figure("tune_slow_share_pct", 100 * keys["tune_slow_share"])
        print_figure("drive_v", keys["drive_v"])

        # damping of both on the same step, which the modulator's pattern would mask in lock_frac
        if not onset:
            loop_damping = damping_figures(times, lags, settled, step)
            model_times = first + PERIOD * np.arange(model["lags"].size)
            model_damping = damping_figures(model_times, model["lags"], model["settled"],
                                            model["lags"][0] - model["settled"])
            print_figure("ringing_mhz", loop_damping["ringing"])
            print_figure("implied_peaking_db", loop_damping["peaking"])
            print_figure("implied_bandwidth_mhz", loop_damping["bandwidth"])
            print_figure("model_overshoot_pct", model_damping["overshoot"])
            print_figure("model_ringing_mhz", model_damping["ringing"])
            print_figure("model_implied_peaking_db", model_damping["peaking"])
            print_figure("model_implied_bandwidth_mhz", model_damping["bandwidth"])
            print_figure("overshoot_diff_pts", points_apart(model_damping["overshoot"], loop_damping["overshoot"]))
            print_figure("ringing_diff_pct", percent_apart(model_damping["ringing"], loop_damping["ringing"]))
        print_figure("model_cpu_seconds", model["seconds"])
        print_figure("model_speed_ratio", cpu_minutes * 60 / model["seconds"])
    if variant == "lock_int":
        print_figure("ref_spur_dbc", spur_dbc(osc_edges, FREF, start=stop - 200e-9))
    if variant == "lock_frac":
        print_figure("fref4_spur_dbc", spur_dbc(osc_edges, FREF / 4, start=stop - 200e-9))
    print_figure("total_mw", supply * 1e3)
    if blocks:
        powers = block_power_mw(columns, blocks, ref_edges, periods, vdd, supply * 1e3)
        for block, power in powers.items():
            print_figure(f"power_{block}_mw", power)
    print_figure("points_per_cycle", points / cycles)
    print_figure("cpu_minutes", cpu_minutes)
    print_figure("wall_minutes", wall_minutes)
    usage = [resource.getrusage(who) for who in (resource.RUSAGE_CHILDREN, resource.RUSAGE_SELF)]
    print_figure("bench_cpu_minutes", sum(use.ru_utime + use.ru_stime for use in usage) / 60)


if __name__ == "__main__":
    ngspice.bench_main("loop bench", main)
