"""Device-noise keys of the loop model, estimated from .noise and the ring's impulse sensitivity."""

import math
import pathlib
import re
import resource
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[2]))

from bench.rccal.search import find_trim, trim_sources  # noqa: E402
from bench.ring import ring_deck  # noqa: E402
from bench.ring.preset import find_preset  # noqa: E402
from measure import ngspice, noise  # noqa: E402
from measure.waveform import MeasureError, crossings, load_wrdata, print_figure  # noqa: E402

HERE = pathlib.Path(__file__).resolve().parent
TARGET_HZ = 1.025e9
STAGES = 3

# impulse sensitivity run
KICKS = 40
CHECK_KICKS = 8
KICK_CHARGE = 5e-15
CHECK_CHARGE = 10e-15
KICK_HALF_WIDTH = 4e-12
KICK_SPACING = 4
SETTLE_PERIODS = 2
AVERAGE_PERIODS = 1.75
LEAD_PERIODS = 20
POINTS_PER_CYCLE = 200
LINEARITY_LIMIT_PCT = 10.0

# ring bias points
BIAS_POINTS = 24
OFFSET_HZ = 1e6
WHITE_HZ = 100e6
SLOPE_HZ = 100e3
ADMITTANCE_HZ = 100e6
TRANSFER_HZ = 1e6

# frequency-noise spectra, with the white point above them for the local run
SPECTRUM_LOW_HZ = 10e3
SPECTRUM_HIGH_HZ = 10e6
POINTS_PER_DECADE = 5

# K_VCO from band runs, against the one the ISF and the gate transfers predict
KVCO_STEP_V = 0.02
KVCO_LIMIT_PCT = 30.0

# detector and hold node
DETECTOR_LOW_HZ = 10e3
DETECTOR_HIGH_HZ = 100e9
DETECTOR_POINTS_PER_DECADE = 10
PROBE_HZ = 1e6

# tap edge
EDGE_S = 30e-12
FB_CYCLES = 6
EDGE_SETTLE_CYCLES = 6
EDGE_POINTS_PER_CYCLE = 200
EDGE_NOISE_HZ = 100e6
DRIVEN_BY = ["xdl.q0", "xdl.clk", "xdl.clk2", "xdl.clk1", "vco"]
DRIVING = ["xxor.tapb0", "xxor.xnor0", "xxor.xor0"]
HELD = ["vco", "fbdiv", "xdl.clk1", "xdl.clk2", "xdl.clk", "xdl.xtap0.a", "xdl.xtap0.b",
        "xdl.q0", "tap0", "xxor.tapb0", "xxor.xnor0", "xxor.xor0"]

# ring-only jitter: a first-order high-pass at the loop's f_K
JITTER_LOW_HZ = 10e3
JITTER_HIGH_HZ = 50e6
LOOP_CORNER_HZ = 3.3e6
BUDGET_DBC_AT_1GHZ = -95.0


class CpuClock:
    """CPU seconds spent by ngspice since the last reading."""

    def __init__(self):
        self.last = self._now()

    @staticmethod
    def _now():
        usage = resource.getrusage(resource.RUSAGE_CHILDREN)
        return usage.ru_utime + usage.ru_stime

    def lap(self):
        now = self._now()
        spent, self.last = now - self.last, now
        return spent


def fill(template, values):
    text = (HERE / template).read_text()
    for key, value in values.items():
        text = text.replace(f"@{key}@", str(value))
    leftover = re.search(r"@\w+@", text)
    if leftover:
        raise MeasureError(f"{template}: {leftover.group()} is not filled in")
    return text


def code_pins(range_code, cap_code, vdd):
    """The ring's range and cap pins tied to the rails for one band."""
    levels = ring_deck.code_levels(range_code, cap_code, vdd)
    order = ["vrange1", "vrange0"] + [f"vcap{bit}" for bit in range(7, -1, -1)]
    return " ".join("vdda" if levels[name] > 0 else "0" for name in order)


def values_file(name):
    return f"{name}_values.txt"


def run_with_values(deck, folder, name):
    """Run a deck whose control lines print to values_file(name), and read that file.

    ngspice's notes on stderr can cut into a printed line of the log, so values are
    printed to their own file.
    """
    path = folder / values_file(name)
    path.unlink(missing_ok=True)
    ngspice.run(deck, folder, name)
    return noise.read_values(path)


def log_sweep(low_hz, high_hz):
    return f"dec {POINTS_PER_DECADE} {low_hz:.6e} {high_hz:.6e}"


def noise_lines(output, source, sweep, stem, vectors="all"):
    """.noise over a sweep, written to stem.txt, with every device's share for 'all'."""
    summary = " 1" if vectors == "all" else ""
    return [
        f"alter {source} ac=1",
        f"noise v({output}) {source} {sweep}{summary}",
        "setplot noise1",
        f"wrdata {stem}.txt {vectors}",
        "destroy all",
        f"alter {source} ac=0",
    ]


def capacitance_lines(source, current, name, hz, target):
    """Capacitance at a node from the imaginary part of its admittance."""
    return [
        f"alter {source} ac=1",
        f"ac lin 1 {hz:.6e} {hz:.6e}",
        f"let {name} = imag({current})/{2 * math.pi * hz:.9e}",
        f"print {name} >> {target}",
        "destroy all",
        f"alter {source} ac=0",
    ]


# impulse sensitivity

def kick_times(period):
    """Kick times: the sweep at the base charge, then the linearity check at twice it."""
    sweep = [(LEAD_PERIODS + k * KICK_SPACING + k / KICKS) * period for k in range(KICKS)]
    start = LEAD_PERIODS + KICKS * KICK_SPACING + 1
    check = [(start + k * KICK_SPACING + k / CHECK_KICKS) * period for k in range(CHECK_KICKS)]
    return np.array(sweep), np.array(check)


def kick_pwl(times, charges):
    points = ["0 0"]
    for time, charge in zip(times, charges):
        peak = charge / KICK_HALF_WIDTH
        points += [f"{time - KICK_HALF_WIDTH:.9e} 0", f"{time:.9e} {peak:.6e}",
                   f"{time + KICK_HALF_WIDTH:.9e} 0"]
    return " ".join(points)


def run_isf(folder, preset, vdd):
    """Impulse sensitivity of the first stage output per coulomb, from one kicked transient."""
    period = 1 / preset["f_at_vctrl_hz"]
    sweep, check = kick_times(period)
    kicks = np.concatenate((sweep, check))
    charges = np.array([KICK_CHARGE] * KICKS + [CHECK_CHARGE] * CHECK_KICKS)
    stop = kicks[-1] + (KICK_SPACING + 1) * period
    step = period / POINTS_PER_CYCLE
    deck = fill("noise_isf.sp", {
        "VCTRL": f"{preset['vctrl']:.6g}",
        "CODE_PINS": code_pins(preset["range"], preset["cap"], vdd),
        "KICKS": kick_pwl(kicks, charges),
        "STEP": f"{step:.6e}",
        "STOP": f"{stop:.6e}",
    })
    ngspice.run(deck, folder, "noise_isf")

    nodes = ("phase1", "phase2", "phase3")
    wave = load_wrdata(folder / "isf.txt", [f"v(x{copy}.{node})" for copy in ("quiet", "kicked")
                                            for node in nodes] + ["v(vcoquiet)", "v(vcokicked)"])
    time = wave["time"]
    if time[-1] < stop * 0.999:
        raise MeasureError("the kicked transient ended early")
    half = vdd / 2

    quiet_vco = crossings(time, wave["v(vcoquiet)"], half, "rise")
    kicked_vco = crossings(time, wave["v(vcokicked)"], half, "rise")
    measured = float(np.mean(np.diff(quiet_vco[quiet_vco > LEAD_PERIODS * period / 2])))

    times, offsets = [], []
    for node in nodes:
        for edge in ("rise", "fall"):
            quiet = crossings(time, wave[f"v(xquiet.{node})"], half, edge)
            kicked = crossings(time, wave[f"v(xkicked.{node})"], half, edge)
            paired, offset = noise.edge_offsets(quiet, kicked, measured)
            times.append(paired)
            offsets.append(offset)
    shifts = noise.phase_shifts(np.concatenate(times), np.concatenate(offsets), kicks, measured,
                                SETTLE_PERIODS, AVERAGE_PERIODS)
    phases = noise.kick_phases(kicked_vco, kicks)
    per_charge = noise.impulse_sensitivity(shifts, charges, 1.0)

    # bias points from the last quiet cycle before the first kick
    before = quiet_vco[quiet_vco < kicks[0] - KICK_HALF_WIDTH]
    if before.size < 2:
        raise MeasureError("no whole quiet cycle before the first kick")
    bias_phases = np.arange(BIAS_POINTS) / BIAS_POINTS
    instants = before[-2] + bias_phases * (before[-1] - before[-2])
    levels = np.array([np.interp(instants, time, wave[f"v(xquiet.{node})"]) for node in nodes]).T

    return {
        "period": measured,
        "phases": phases[:KICKS],
        "per_charge": per_charge[:KICKS],
        "check_phases": phases[KICKS:],
        "check_per_charge": per_charge[KICKS:],
        "bias_phases": bias_phases,
        "bias_levels": levels,
    }


def linearity_error_pct(isf):
    """Largest miss of the double kicks against the sweep, in percent of the sweep's peak."""
    expected = noise.periodic_interp(isf["phases"], isf["per_charge"], isf["check_phases"])
    peak = np.max(np.abs(isf["per_charge"]))
    return float(np.max(np.abs(isf["check_per_charge"] - expected)) / peak * 100)


# ring bias points

def hold_lines(levels):
    return [f"alter vhold{stage + 1} dc={level:.6f}" for stage, level in enumerate(levels)]


def injections(nets):
    return "\n".join(f"iinject{index} 0 {net} dc 0 ac 0" for index, net in enumerate(nets))


def fm_sources(nets, gains):
    """Controlled sources that sum gain times voltage over the nets into node fm."""
    lines, below = [], "0"
    for index, (net, gain) in enumerate(zip(nets, gains)):
        node = "fm" if index == len(nets) - 1 else f"fm{index}"
        lines.append(f"efm{index} {node} {below} {net} 0 {gain:.9e}")
        below = node
    return "\n".join(lines)


def ring_steps(levels, nets, target):
    """Local noise, capacitances and the transfers of the bias nets and vctrl at every bias point."""
    lines = []
    for point, level in enumerate(levels):
        tag = f"{point:02d}"
        lines += hold_lines(level)
        lines += noise_lines("sense1", "vhold1", log_sweep(SPECTRUM_LOW_HZ, WHITE_HZ), f"ring_noise_{tag}")
        for stage in (1, 2, 3):
            lines += capacitance_lines(f"vhold{stage}", f"i(vsense{stage})", f"cnode{stage}_{tag}",
                                       ADMITTANCE_HZ, target)
        for source in [f"iinject{index}" for index in range(len(nets))] + ["vctrl"]:
            names = [f"v{index}_{source}_{tag}" for index in range(len(nets))] + [f"in_{source}_{tag}"]
            lines += [f"alter {source} ac=1", f"ac lin 1 {TRANSFER_HZ:.6e} {TRANSFER_HZ:.6e}"]
            lines += [f"let {name} = real(v({net}))" for name, net in zip(names, nets)]
            lines += [f"let {names[-1]} = -real(i(vsense1))", f"print {' '.join(names)} >> {target}",
                      "destroy all", f"alter {source} ac=0"]
    return lines


def fm_steps(levels):
    lines = []
    for point, level in enumerate(levels):
        lines += hold_lines(level)
        lines += noise_lines("fm", "vctrl", log_sweep(SPECTRUM_LOW_HZ, SPECTRUM_HIGH_HZ), f"ring_fm_{point:02d}")
    return lines


def device_noise(folder, stem, low_hz, high_hz, select):
    """Frequencies and the flicker and other noise of the selected devices in one run's sweep."""
    columns = load_wrdata(folder / f"{stem}.txt", ["onoise_spectrum"])
    frequency = noise.sweep_frequencies(columns["frequency"], low_hz, high_hz, POINTS_PER_DECADE)
    parts = noise.generator_densities(columns)
    chosen = {device: value for device, value in parts.items() if select(device)}
    if not chosen:
        raise MeasureError(f"{stem}: no device was selected")
    return frequency, chosen


def measured_kvco(folder, preset, vdd):
    """K_VCO (Hz/V) about the preset vctrl, from two band runs."""
    runs = [(preset["range"], preset["cap"], preset["vctrl"] + sign * KVCO_STEP_V, f"kvco_{index}")
            for index, sign in enumerate((-1, 1))]
    low, high = ring_deck.run_bands(folder, "noise_kvco", runs, vdd)
    return (high - low) / (2 * KVCO_STEP_V)


def run_ring_noise(folder, preset, isf, vdd):
    """Ring frequency noise from 10 kHz to 10 MHz by device, from the bias points and the ISF."""
    split = noise.DeviceSplit((folder / "cells.spice").read_text())
    nets = split.bias_nets
    pins = code_pins(preset["range"], preset["cap"], vdd)
    levels = isf["bias_levels"]
    points = range(len(levels))
    deck = fill("noise_ring.sp", {"VCTRL": f"{preset['vctrl']:.6g}", "CODE_PINS": pins,
                                  "INJECTIONS": injections(nets), "FM": fm_sources(nets, [0.0] * len(nets)),
                                  "STEPS": "\n".join(ring_steps(levels, nets, values_file("noise_ring")))})
    values = run_with_values(deck, folder, "noise_ring")

    white, flicker, grid = [], {}, None
    for point in points:
        frequency, parts = device_noise(folder, f"ring_noise_{point:02d}", SPECTRUM_LOW_HZ, WHITE_HZ,
                                        split.is_local)
        grid = noise.same_grid(grid, frequency, f"ring_noise_{point:02d}")
        white.append(sum(other[-1] for _, other in parts.values()))
        for device, (device_flicker, _) in parts.items():
            flicker.setdefault(device, []).append(device_flicker)
    if any(len(densities) != len(levels) for densities in flicker.values()):
        raise MeasureError("the bias points do not list the same stage devices")
    band = grid <= SPECTRUM_HIGH_HZ * (1 + 1e-6)
    frequency = grid[band]
    capacitance = np.array([[values[f"cnode{stage}_{point:02d}"] for stage in (1, 2, 3)]
                            for point in points])
    if np.any(capacitance <= 0):
        raise MeasureError("a stage output shows no capacitance")

    def response(source, point):
        names = [f"v{index}_{source}_{point:02d}" for index in range(len(nets))] + [f"in_{source}_{point:02d}"]
        return tuple(values[name] for name in names)

    transfers = np.array([noise.partial_transfers(*[response(f"iinject{index}", point)
                                                    for index in range(len(nets))])
                          for point in points])
    phases, per_charge, bias = isf["phases"], isf["per_charge"], isf["bias_phases"]
    gains = [STAGES * noise.frequency_sensitivity(phases, per_charge, bias, transfers[:, index])
             for index in range(len(nets))]
    control = [response("vctrl", point)[-1] for point in points]
    kvco_isf = STAGES * noise.frequency_sensitivity(phases, per_charge, bias, control) / (2 * math.pi)
    kvco_bands = measured_kvco(folder, preset, vdd)
    kvco_error = (kvco_isf / kvco_bands - 1) * 100
    if abs(kvco_error) > KVCO_LIMIT_PCT:
        raise MeasureError(f"the ISF predicts K_VCO {kvco_isf / 1e6:.2f} MHz/V against "
                           f"{kvco_bands / 1e6:.2f} from the band runs")

    # Shared sources, as frequency noise through the bias nets. vctrl reaches the stages
    # through the same nets or beside them, so the band runs' K_VCO scales every gain.
    scale = kvco_bands / kvco_isf
    deck = fill("noise_ring.sp", {"VCTRL": f"{preset['vctrl']:.6g}", "CODE_PINS": pins,
                                  "INJECTIONS": injections(nets),
                                  "FM": fm_sources(nets, [gain * scale for gain in gains]),
                                  "STEPS": "\n".join(fm_steps(levels))})
    ngspice.run(deck, folder, "noise_ring_fm")
    shared_by_device = {}
    for point in points:
        fm_grid, parts = device_noise(folder, f"ring_fm_{point:02d}", SPECTRUM_LOW_HZ, SPECTRUM_HIGH_HZ,
                                      lambda device: not split.is_local(device))
        noise.same_grid(frequency, fm_grid, f"ring_fm_{point:02d}")
        for device, (device_flicker, other) in parts.items():
            shared_by_device.setdefault(device, []).append(device_flicker + other)
    if any(len(densities) != len(levels) for densities in shared_by_device.values()):
        raise MeasureError("the bias points do not list the same shared devices")
    shared_by_device = {device: np.mean(densities, axis=0) for device, densities in shared_by_device.items()}

    # each stage's own sources, with the cycle's bias points
    local_white = STAGES * noise.white_frequency_psd(phases, per_charge, bias, white)
    local_by_device = {
        device: STAGES * np.array([noise.flicker_frequency_psd(phases, per_charge, bias,
                                                               [density[index] for density in densities])
                                   for index in np.flatnonzero(band)])
        for device, densities in flicker.items()}
    local = local_white + sum(local_by_device.values())
    shared = sum(shared_by_device.values())

    q_max = float(np.mean(capacitance[:, 0])) * vdd
    gamma_rms, gamma_dc = noise.isf_rms_dc(phases, per_charge * q_max)
    at_offset = noise.grid_index(frequency, OFFSET_HZ)
    at_slope = noise.grid_index(frequency, SLOPE_HZ)
    coloured = local - local_white + shared
    return {
        "f_hz": 1 / isf["period"],
        "q_max_c": q_max,
        "node_capacitance_f": capacitance.mean(axis=0),
        "gamma_rms": gamma_rms,
        "gamma_dc": gamma_dc,
        "bias_nets": nets,
        "fm_gains": gains,
        "kvco_isf_hz_per_v": kvco_isf,
        "kvco_bands_hz_per_v": kvco_bands,
        "kvco_error_pct": kvco_error,
        "fm_scale": scale,
        "frequency_hz": frequency,
        "local": local,
        "shared": shared,
        "white_local": local_white,
        "local_by_device": local_by_device,
        "shared_by_device": shared_by_device,
        "stage_of": {device: split.stage(device) for device in local_by_device},
        "l1m_dbc": noise.dbc(noise.phase_noise(float(local[at_offset] + shared[at_offset]), OFFSET_HZ)),
        "flicker_exponent": noise.power_law_exponent(coloured[at_slope], SLOPE_HZ, coloured[at_offset],
                                                     OFFSET_HZ),
    }


# detector sample and hold share

def run_detector(folder, trim_code, vdd):
    """Noise sampled on C0 + C1 at the end of ph1, and the capacitances of the share."""
    ph1_on = [f"alter vph1 dc={vdd:.6g}", "alter vph2 dc=0"]
    ph_off = ["alter vph1 dc=0", "alter vph2 dc=0"]
    sweep = f"dec {DETECTOR_POINTS_PER_DECADE}"
    target = values_file("noise_detector")
    steps = (ph1_on
             + ["alter vph1 ac=1",
                f"noise v(xmssf.v1) vph1 {sweep} {DETECTOR_LOW_HZ:.6e} {DETECTOR_HIGH_HZ:.6e} 1",
                "setplot noise2", "print all > detector_total.txt", "destroy all", "alter vph1 ac=0"]
             + capacitance_lines("iprobe1", "1/v(xmssf.v1)", "csampled", PROBE_HZ, target)
             + ph_off
             + capacitance_lines("iprobe1", "1/v(xmssf.v1)", "cfirst", PROBE_HZ, target)
             + capacitance_lines("iprobe2", "1/v(vctrl)", "csecond", PROBE_HZ, target))
    deck = fill("noise_detector.sp", {"TRIM_SOURCES": trim_sources(trim_code), "STEPS": "\n".join(steps)})
    (folder / "detector_total.txt").unlink(missing_ok=True)
    values = run_with_values(deck, folder, "noise_detector")

    totals = {name: value for name, value in noise.read_values(folder / "detector_total.txt").items()
              if name.startswith("onoise_total")}
    parts = noise.generator_densities(totals, noise.INTEGRATED)
    flicker = sum(float(value[0][0]) for value in parts.values())
    other = sum(float(value[1][0]) for value in parts.values())
    return {
        "sampled_v": math.sqrt(flicker + other),
        "sampled_flicker_v": math.sqrt(flicker),
        "c_sampled_f": values["csampled"],
        "c_first_f": values["cfirst"],
        "c_second_f": values["csecond"],
    }


# tap edge

def node_name(node):
    return re.sub(r"\W", "_", node)


def hold_elements(nodes):
    lines = []
    for node in nodes:
        if node in ("vco", "fbdiv"):
            continue
        name = node_name(node)
        lines += [f"vhold_{name} hold_{name} 0 dc 0 ac 0", f"vsense_{name} hold_{name} {node} 0",
                  f"hsense_{name} sense_{name} 0 vsense_{name} 1"]
    return "\n".join(lines)


def run_edge(folder, period, trim_code, vdd, temp_c):
    """rms jitter of the tap0 edge as XOR0 passes it on, for a rising and a falling tap."""
    fb_period = FB_CYCLES * period
    stop = (EDGE_SETTLE_CYCLES + FB_CYCLES) * period
    recorded = [f"v({node})" for node in HELD]
    deck = fill("noise_edge.sp", {
        "EDGE": f"{EDGE_S:.6g}",
        "HIGH": f"{period / 2 - EDGE_S:.6e}",
        "PERIOD": f"{period:.6e}",
        "FB_DELAY": f"{3.25 * period:.6e}",
        "FB_HIGH": f"{fb_period / 2 - EDGE_S:.6e}",
        "FB_PERIOD": f"{fb_period:.6e}",
        "TRIM_SOURCES": trim_sources(trim_code),
        "STEP": f"{period / EDGE_POINTS_PER_CYCLE:.6e}",
        "STOP": f"{stop:.6e}",
        "VECTORS": " ".join(recorded),
    })
    ngspice.run(deck, folder, "noise_edge")
    wave = load_wrdata(folder / "edge.txt", recorded)
    time = wave["time"]
    half = vdd / 2
    edges = {node: np.sort(np.concatenate([crossings(time, wave[f"v({node})"], half, edge)
                                           for edge in ("rise", "fall")])) for node in HELD}

    events = []
    settled = edges["tap0"][edges["tap0"] > EDGE_SETTLE_CYCLES * period]
    if settled.size < 2:
        raise MeasureError("tap0 does not switch twice after the settling cycles")
    for anchor in settled[:2]:
        path = noise.edge_path(edges, (DRIVEN_BY, DRIVING), ("tap0", anchor), period)
        clock, flop = path["xdl.clk"], path["xdl.q0"]
        precharged = edges["xdl.xtap0.b"][(edges["xdl.xtap0.b"] > clock) & (edges["xdl.xtap0.b"] < flop)]
        if precharged.size > 1:
            raise MeasureError("the tap flop's precharged node switches twice in one edge")
        if precharged.size:
            path["xdl.xtap0.b"] = float(precharged[0])
        path.pop("vco")
        events.append(path)

    steps = []
    for index, path in enumerate(events):
        for node, instant in path.items():
            tag = f"{index}_{node_name(node)}"
            for held in HELD:
                level = float(np.interp(instant, time, wave[f"v({held})"]))
                source = f"v{held}" if held in ("vco", "fbdiv") else f"vhold_{node_name(held)}"
                steps.append(f"alter {source} dc={level:.6f}")
            name = node_name(node)
            steps += noise_lines(f"sense_{name}", f"vhold_{name}",
                                 f"lin 2 {EDGE_NOISE_HZ / 10:.6e} {EDGE_NOISE_HZ:.6e}", f"edge_{tag}",
                                 vectors="onoise_spectrum")
            steps += capacitance_lines(f"vhold_{name}", f"i(vsense_{name})", f"cedge_{tag}", ADMITTANCE_HZ,
                                       values_file("noise_edge_hold"))
    deck = fill("noise_edge_hold.sp", {"TRIM_SOURCES": trim_sources(trim_code), "HOLDS": hold_elements(HELD),
                                       "STEPS": "\n".join(steps)})
    values = run_with_values(deck, folder, "noise_edge_hold")

    jitters, stages = [], []
    for index, path in enumerate(events):
        terms = []
        for node, instant in path.items():
            tag = f"{index}_{node_name(node)}"
            columns = load_wrdata(folder / f"edge_{tag}.txt", ["onoise_spectrum"])
            if not math.isclose(columns["frequency"][-1], EDGE_NOISE_HZ, rel_tol=1e-6):
                raise MeasureError(f"edge_{tag} ends at {columns['frequency'][-1]:.4g} Hz")
            density = float(columns["onoise_spectrum"][-1]) ** 2
            capacitance = values[f"cedge_{tag}"]
            slope = noise.slope_at(time, wave[f"v({node})"], instant)
            terms.append(noise.edge_jitter(density, capacitance, slope, vdd, temp_c))
            stages.append((index, node, terms[-1], capacitance, slope, density))
        jitters.append(noise.root_sum_square(terms))
    return {"edge_jitter_s": noise.worst(jitters), "edges_s": jitters, "stages": stages}


# ring-only jitter

def fractional(spectrum, carrier_hz):
    """S_y (1/Hz) from an angular frequency noise spectrum in (rad/s)^2/Hz."""
    return np.asarray(spectrum) / (2 * math.pi * carrier_hz) ** 2


def highpass_error(frequency):
    return frequency**2 / (frequency**2 + LOOP_CORNER_HZ**2)


def estimate_noise(folder, target_hz=TARGET_HZ, preset=None, trim_code=None):
    """The noise keys of the fit file at the run's corner, for the band nearest target_hz, and details.

    header.spice and cells.spice must be staged in folder, where the runs go and where
    noise.fit (the keys with how each was estimated), noise_summary.txt and
    ring_sources.csv (each device's S_y) are written. preset and trim_code may pass
    find_preset's and find_trim's answers to reuse them.
    """
    folder = pathlib.Path(folder)
    corner = ngspice.corner()
    vdd, temp_c = corner["vdd"], corner["temp"]
    clock = CpuClock()
    cpu = {}

    if preset is None:
        preset = find_preset(folder, target_hz)
    if trim_code is None:
        trim_code = find_trim(folder)
    cpu["preset_and_trim"] = clock.lap()
    isf = run_isf(folder, preset, vdd)
    linearity = linearity_error_pct(isf)
    if linearity > LINEARITY_LIMIT_PCT:
        raise MeasureError(f"the double kicks miss the sweep by {linearity:.1f} % of its peak")
    cpu["isf"] = clock.lap()
    ring = run_ring_noise(folder, preset, isf, vdd)
    cpu["ring_noise"] = clock.lap()
    detector = run_detector(folder, trim_code, vdd)
    cpu["detector"] = clock.lap()
    edge = run_edge(folder, isf["period"], trim_code, vdd, temp_c)
    cpu["edge"] = clock.lap()

    carrier = ring["f_hz"]
    keys = {
        "ring_fm_hz": ring["frequency_hz"],
        "ring_fm_local_sy": fractional(ring["local"], carrier),
        "ring_fm_shared_sy": fractional(ring["shared"], carrier),
        "detector_noise_v": detector["sampled_v"],
        "hold_noise_v": noise.share_noise_v(detector["c_first_f"], detector["c_second_f"], temp_c),
        "edge_jitter_s": edge["edge_jitter_s"],
    }
    total = keys["ring_fm_local_sy"] + keys["ring_fm_shared_sy"]
    details = {
        "corner": corner, "preset": preset, "trim_code": trim_code, "isf": isf, "ring": ring,
        "detector": detector, "edge": edge, "cpu": cpu, "linearity_pct": linearity,
        "ktc_sampled_v": noise.ktc_v(detector["c_sampled_f"], temp_c),
        "l1m_at_1ghz_dbc": ring["l1m_dbc"] - 20 * math.log10(carrier / 1e9),
        "ring_jitter_s": noise.loop_jitter_s(ring["frequency_hz"], total, JITTER_LOW_HZ, JITTER_HIGH_HZ,
                                             highpass_error),
        "sources": source_spectra(ring),
    }
    write_results(folder, keys, details)
    return keys, details


def source_spectra(ring):
    """Every device's S_y as (device, kind, stage, spectrum), shared devices first, largest at 1 MHz first."""
    at = noise.grid_index(ring["frequency_hz"], OFFSET_HZ)
    rows = [(device, "shared", 0, fractional(spectrum, ring["f_hz"]))
            for device, spectrum in ring["shared_by_device"].items()]
    rows += [(device, "local", ring["stage_of"][device], fractional(spectrum, ring["f_hz"]))
             for device, spectrum in ring["local_by_device"].items()]
    return sorted(rows, key=lambda row: (row[1] != "shared", -row[3][at]))


def list_line(name, values):
    return f"{name} = " + " ".join(f"{float(value):.6g}" for value in values)


def fit_lines(keys, details):
    """The noise keys as fit-file lines, each after a comment on how it was estimated."""
    ring, detector = details["ring"], details["detector"]
    return [
        "# Device-noise estimates (schematic, .noise and the ring's impulse sensitivity), "
        f"corner {details['corner']['name']}",
        f"# ring: ISF of {KICKS} charge kicks, .noise at {BIAS_POINTS} bias points of the cycle, "
        f"noise on the nets into the stages ({', '.join(ring['bias_nets'])}) scaled to the band runs' "
        f"K_VCO by {ring['fm_scale']:.3f}; "
        f"Gamma_rms {ring['gamma_rms']:.3f}, Gamma_dc {ring['gamma_dc']:.4f}; "
        f"one-sided S_y of the stages' own and the shared devices at {ring['f_hz'] / 1e9:.4f} GHz",
        list_line("ring_fm_hz", keys["ring_fm_hz"]),
        list_line("ring_fm_local_sy", keys["ring_fm_local_sy"]),
        list_line("ring_fm_shared_sy", keys["ring_fm_shared_sy"]),
        "# detector: .noise of xorcomb and mssf in ph1 with XOR0 high, integrated on C1 from "
        f"{DETECTOR_LOW_HZ:g} to {DETECTOR_HIGH_HZ:g} Hz (kT/(C0 + C1) alone {details['ktc_sampled_v']:.4g} V)",
        f"detector_noise_v = {keys['detector_noise_v']:.6g}",
        f"# hold: kT/C of the share of C1 ({detector['c_first_f'] * 1e12:.3f} pF) with C2 "
        f"({detector['c_second_f'] * 1e12:.3f} pF), as left on C2",
        f"hold_noise_v = {keys['hold_noise_v']:.6g}",
        "# edges: .noise current and capacitance of each node from vco to XOR0 at its crossing, "
        "over its slope, rss, worse of the two tap edges",
        f"edge_jitter_s = {keys['edge_jitter_s']:.6g}",
    ]


def write_results(folder, keys, details):
    isf, ring, edge = details["isf"], details["ring"], details["edge"]
    (folder / "noise.fit").write_text("\n".join(fit_lines(keys, details)) + "\n")

    with open(folder / "noise_isf.csv", "w") as handle:
        handle.write("phase,isf_per_fc,charge_fc\n")
        for phases, values, charge in ((isf["phases"], isf["per_charge"], KICK_CHARGE),
                                       (isf["check_phases"], isf["check_per_charge"], CHECK_CHARGE)):
            for phase, value in zip(phases, values):
                handle.write(f"{phase:.5f},{value * 1e-15:.6e},{charge * 1e15:g}\n")

    with open(folder / "ring_sources.csv", "w") as handle:
        handle.write("device,kind,stage,frequency_hz,sy_per_hz\n")
        for device, kind, stage, spectrum in details["sources"]:
            for frequency, value in zip(ring["frequency_hz"], spectrum):
                handle.write(f"{device},{kind},{stage},{frequency:.6e},{value:.6e}\n")

    at = noise.grid_index(ring["frequency_hz"], OFFSET_HZ)
    lines = [
        f"L(1 MHz) at 1 GHz = {details['l1m_at_1ghz_dbc']:.2f} dBc/Hz against {BUDGET_DBC_AT_1GHZ} dBc/Hz",
        f"detector_noise_v = {keys['detector_noise_v']:.6g}",
        f"hold_noise_v = {keys['hold_noise_v']:.6g}",
        f"edge_jitter_s = {keys['edge_jitter_s']:.6g}",
        f"band: range {details['preset']['range']} cap {details['preset']['cap']} "
        f"vctrl {details['preset']['vctrl']:.4f} V, trim code {details['trim_code']}",
        f"q_max = {ring['q_max_c'] * 1e15:.1f} fC, stage output C = "
        + ", ".join(f"{value * 1e15:.1f}" for value in ring["node_capacitance_f"]) + " fF",
        f"isf linearity (double kicks) = {details['linearity_pct']:.2f} % of peak",
        f"K_VCO from the ISF {ring['kvco_isf_hz_per_v'] / 1e6:.2f} MHz/V, from band runs "
        f"{ring['kvco_bands_hz_per_v'] / 1e6:.2f} MHz/V, so the gains of the nets into the stages are "
        f"scaled by {ring['fm_scale']:.3f}",
        "nets into the stages and their gains before scaling, rad/s per V: "
        + ", ".join(f"{net} {gain:.4g}" for net, gain in zip(ring["bias_nets"], ring["fm_gains"])),
        f"detector: flicker part {details['detector']['sampled_flicker_v'] * 1e6:.2f} uV of "
        f"{keys['detector_noise_v'] * 1e6:.2f} uV, kT/(C0 + C1) {details['ktc_sampled_v'] * 1e6:.2f} uV "
        f"with C0 + C1 = {details['detector']['c_sampled_f'] * 1e12:.3f} pF",
        f"frequency noise at 1 MHz, (rad/s)^2/Hz: stages {ring['local'][at]:.4g} (white part "
        f"{ring['white_local']:.4g}), shared {ring['shared'][at]:.4g}; exponent of the falling part "
        f"from 100 kHz to 1 MHz {ring['flicker_exponent']:.3f}",
        f"ring-only jitter, 10 kHz to 50 MHz through a first-order high-pass at "
        f"{LOOP_CORNER_HZ / 1e6:g} MHz = {details['ring_jitter_s'] * 1e12:.2f} ps",
        "largest shared sources, L(1 MHz) at 1 GHz in dBc/Hz:",
    ]
    for device, _, _, spectrum in [row for row in details["sources"] if row[1] == "shared"][:8]:
        lines.append(f"  {device} {level_at_1ghz(spectrum[at]):.2f}")
    lines.append("edge stages (edge, node, jitter fs, C fF, slope V/ns, noise A^2/Hz):")
    for index, node, jitter, capacitance, slope, density in edge["stages"]:
        lines.append(f"  {index} {node} {jitter * 1e15:.2f} {capacitance * 1e15:.2f} "
                     f"{slope * 1e-9:.2f} {density:.3g}")
    lines.append("ngspice CPU seconds: " + ", ".join(f"{name} {value:.1f}"
                                                    for name, value in details["cpu"].items()))
    (folder / "noise_summary.txt").write_text("\n".join(lines) + "\n")
    details["summary"] = lines


def level_at_1ghz(sy, offset_hz=OFFSET_HZ):
    """L (dBc/Hz) at an offset of a 1 GHz carrier whose fractional frequency has S_y there."""
    return noise.dbc(1e18 * sy / (2 * offset_hz**2))


def main():
    folder = ngspice.run_folder()
    ngspice.stage(folder)
    _, details = estimate_noise(folder)
    print_figure("ring_l1m_at_1ghz_dbc", details["l1m_at_1ghz_dbc"])
    for line in details["summary"][1:]:
        print(f"# {line}")


if __name__ == "__main__":
    ngspice.bench_main("model_noise", main)
