"""Device-noise estimates: impulse sensitivity, phase noise, sampled noise and edge jitter."""

import math
import pathlib
import re

import numpy as np

from measure.waveform import MeasureError, finite_array

BOLTZMANN = 1.380649e-23
ZERO_CELSIUS = 273.15

# widest phase gap that a periodic mean over samples may bridge
WIDEST_GAP = 0.1


def _positive(value, what):
    try:
        value = float(value)
    except (TypeError, ValueError) as error:
        raise MeasureError(f"{what}: {value!r} is not a number") from error
    if not (math.isfinite(value) and value > 0):
        raise MeasureError(f"{what}: {value!r} is not positive")
    return value


def _rising(values, what):
    if np.any(np.diff(values) <= 0):
        raise MeasureError(f"{what}: times do not rise strictly")
    return values


# kicks and phase shifts

def edge_offsets(quiet, kicked, period):
    """The kicked edges that pair with a quiet edge, and their offsets from it.

    Both are crossing times of one node and direction, in the quiet and in the kicked
    copy of the ring, so they are a period apart. A kicked edge more than half a period
    outside the quiet record has no partner and is left out. An offset beyond an eighth
    of a period means the edges did not pair up. Returns (times, offsets).
    """
    period = _positive(period, "period")
    quiet = _rising(finite_array(quiet, 2, "quiet edges"), "quiet edges")
    kicked = _rising(finite_array(kicked, 1, "kicked edges"), "kicked edges")
    kicked = kicked[(kicked > quiet[0] - period / 2) & (kicked < quiet[-1] + period / 2)]
    if not kicked.size:
        raise MeasureError("no kicked edge lies within the quiet record")
    index = np.clip(np.searchsorted(quiet, kicked), 1, quiet.size - 1)
    later_nearer = np.abs(quiet[index] - kicked) < np.abs(quiet[index - 1] - kicked)
    nearest = np.where(later_nearer, index, index - 1)
    offsets = kicked - quiet[nearest]
    worst = np.max(np.abs(offsets))
    if worst > period / 8:
        raise MeasureError(f"a kicked edge lies {worst * 1e12:.1f} ps from every quiet edge")
    return kicked, offsets


def phase_shifts(times, offsets, kicks, period, settle, span, least=4):
    """Phase step that each kick caused, in cycles, positive where it advanced the edges.

    times and offsets are the kicked copy's edges and their offsets, from edge_offsets.
    The offset before a kick is the mean over the span periods up to it, and after it
    the mean over span periods that start settle periods after it.
    """
    period = _positive(period, "period")
    settle = _positive(settle, "settle")
    span = _positive(span, "span")
    times = finite_array(times, 1, "edge times")
    offsets = finite_array(offsets, 1, "edge offsets")
    if times.size != offsets.size:
        raise MeasureError(f"{times.size} edge times for {offsets.size} offsets")
    kicks = _rising(finite_array(kicks, 1, "kick times"), "kick times")
    if kicks.size > 1 and np.min(np.diff(kicks)) < (settle + span) * period:
        raise MeasureError("kicks are closer than the settling and averaging windows")

    shifts = []
    for kick in kicks:
        before = offsets[(times > kick - span * period) & (times < kick)]
        start = kick + settle * period
        after = offsets[(times > start) & (times < start + span * period)]
        if before.size < least or after.size < least:
            raise MeasureError(f"the kick at {kick * 1e9:.3f} ns has {before.size} edges before "
                               f"and {after.size} after it, {least} needed")
        shifts.append(-(after.mean() - before.mean()) / period)
    return np.array(shifts)


def kick_phases(edges, kicks):
    """Phase of each kick in cycles, from the reference edge before it to the one after."""
    edges = _rising(finite_array(edges, 2, "reference edges"), "reference edges")
    kicks = finite_array(kicks, 1, "kick times")
    if kicks[0] < edges[0] or kicks[-1] >= edges[-1]:
        raise MeasureError("a kick lies outside the reference edges")
    index = np.searchsorted(edges, kicks, side="right")
    earlier, later = edges[index - 1], edges[index]
    return (kicks - earlier) / (later - earlier)


def impulse_sensitivity(shifts, charge, q_max):
    """Gamma = 2 pi (phase step in cycles) q_max / charge, with one charge or one per kick."""
    shifts = finite_array(shifts, 1, "phase steps")
    try:
        charge = np.broadcast_to(np.asarray(charge, dtype=float), shifts.shape)
    except (TypeError, ValueError) as error:
        raise MeasureError(f"kick charges do not fit {shifts.size} phase steps") from error
    if not np.all(np.isfinite(charge)) or np.any(charge == 0):
        raise MeasureError("a kick charge is zero or not a number")
    return 2 * math.pi * shifts * _positive(q_max, "q_max") / charge


# ngspice noise generators

VALUE_LINE = re.compile(r"^\s*(\S+)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\s*$")


def read_values(path):
    """The 'name = value' lines that ngspice's print wrote to a file, as a dict.

    Every line must hold exactly one name and one number, and no name may repeat.
    """
    try:
        lines = pathlib.Path(path).read_text().splitlines()
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error}") from error
    values = {}
    for line in lines:
        if not line.strip():
            continue
        match = VALUE_LINE.match(line)
        if not match:
            raise MeasureError(f"{path}: cannot read the line '{line.strip()}'")
        name, value = match.group(1).lower(), float(match.group(2))
        if name in values:
            raise MeasureError(f"{path}: {name} is printed twice")
        values[name] = value
    if not values:
        raise MeasureError(f"{path} holds no values")
    return values


SPECTRUM = ("onoise_spectrum", "onoise")
INTEGRATED = ("onoise_total", "onoise_total")
FLICKER = "1overf"


def generator_densities(columns, plot=SPECTRUM):
    """Output noise of every device, split into flicker and the rest.

    columns maps the vector names of an ngspice noise plot, run with a summary at every
    point, to arrays. plot names the plot's total and the prefix of its devices:
    SPECTRUM for the densities (onoise.<device>, V/rtHz) or INTEGRATED for the band's
    totals (onoise_total.<device>, V rms). Each generator of a device adds .<name> or
    _<name> to the device's name. Returns {device: (flicker, other)}, squared. The
    devices must add up to the plot's own total within 1 %.
    """
    total_name, prefix = plot
    if total_name not in columns:
        raise MeasureError(f"the noise plot has no {total_name}")
    total = finite_array(np.atleast_1d(columns[total_name]), 1, total_name)
    names = sorted(name for name in columns
                   if name.startswith((prefix + ".", prefix + "_")) and name != total_name)
    if not names:
        raise MeasureError("the noise plot lists no device")

    parents = {}
    for name in names:
        for cut in range(len(name) - 1, len(prefix), -1):
            if name[cut] in "._" and name[:cut] in columns and name[:cut] != total_name:
                parents[name] = name[:cut]
                break
    devices = [name for name in names if name not in parents]

    densities = {}
    summed = np.zeros_like(total)
    for device in devices:
        squared = finite_array(np.atleast_1d(columns[device]), total.size, device) ** 2
        if squared.size != total.size:
            raise MeasureError(f"{device} has {squared.size} points for {total.size}")
        generators = [name for name, parent in parents.items() if parent == device]
        flicker = np.zeros_like(total)
        other = np.zeros_like(total)
        for name in generators:
            part = finite_array(np.atleast_1d(columns[name]), total.size, name) ** 2
            if name.endswith(FLICKER):
                flicker += part
            else:
                other += part
        if generators and not np.allclose(flicker + other, squared, rtol=0.01, atol=1e-40):
            raise MeasureError(f"the generators of {device} do not add up to its total")
        if not generators:
            other = squared
        densities[device[len(prefix) + 1:]] = (flicker, other)
        summed += squared
    if not np.allclose(summed, total**2, rtol=0.01, atol=1e-40):
        raise MeasureError("the devices do not add up to the plot's total noise")
    return densities


# periodic functions of phase

def _wrapped(phases, values, what):
    phases = finite_array(phases, 3, f"{what} phases")
    values = finite_array(values, 3, f"{what} values")
    if phases.size != values.size:
        raise MeasureError(f"{what}: {phases.size} phases for {values.size} values")
    phases = np.mod(phases, 1.0)
    order = np.argsort(phases, kind="stable")
    return phases[order], values[order]


def periodic_mean(phases, values, widest_gap=WIDEST_GAP):
    """Mean over one cycle of a periodic function sampled at phases in cycles."""
    phases, values = _wrapped(phases, values, "periodic mean")
    closed_phases = np.append(phases, phases[0] + 1.0)
    closed_values = np.append(values, values[0])
    gap = np.max(np.diff(closed_phases))
    if gap > widest_gap:
        raise MeasureError(f"the samples leave a gap of {gap:.3f} cycles")
    return float(np.trapezoid(closed_values, closed_phases))


def periodic_interp(phases, values, at):
    """A periodic function sampled at phases, interpolated linearly at other phases."""
    phases, values = _wrapped(phases, values, "interpolation")
    at = finite_array(at, 1, "interpolation phases")
    return np.interp(np.mod(at, 1.0), phases, values, period=1.0)


def isf_rms_dc(phases, gamma):
    """rms and mean of an impulse sensitivity function over one cycle."""
    gamma = finite_array(gamma, 3, "isf")
    return math.sqrt(periodic_mean(phases, gamma**2)), periodic_mean(phases, gamma)


# phase noise

def phase_noise(frequency_psd, offset_hz):
    """L at an offset from a one-sided angular frequency noise density in (rad/s)^2/Hz."""
    if not (math.isfinite(frequency_psd) and frequency_psd >= 0):
        raise MeasureError(f"frequency noise density {frequency_psd!r} is not a number >= 0")
    omega = 2 * math.pi * _positive(offset_hz, "offset")
    return frequency_psd / (2 * omega**2)


def dbc(power_ratio):
    """A phase noise level in dBc/Hz."""
    return 10 * math.log10(_positive(power_ratio, "phase noise"))


def white_phase_noise(gamma_rms, current_psd, q_max, offset_hz, stages=1):
    """L of a stationary white current source on each of stages nodes (Hajimiri and Lee)."""
    frequency_psd = stages * (gamma_rms / _positive(q_max, "q_max")) ** 2 * current_psd
    return phase_noise(frequency_psd, offset_hz)


def white_frequency_psd(isf_phases, isf_per_charge, bias_phases, current_psd):
    """Angular frequency noise density of a cyclostationary white source on one node.

    isf_per_charge is Gamma / q_max at isf_phases (rad/C). current_psd is the one-sided
    density of the node's noise current at bias_phases (A^2/Hz), taken as constant over
    the harmonics, so the result is the mean of Gamma_eff^2 over the cycle.
    """
    current_psd = finite_array(current_psd, 3, "noise densities")
    if np.any(current_psd < 0):
        raise MeasureError("a noise density is negative")
    density = periodic_interp(bias_phases, current_psd, isf_phases)
    return periodic_mean(isf_phases, finite_array(isf_per_charge, 3, "isf") ** 2 * density)


def flicker_frequency_psd(isf_phases, isf_per_charge, bias_phases, current_psd):
    """Angular frequency noise density of one cyclostationary low-frequency source.

    The source is one device's noise, whose amplitude follows the square root of its
    density along the cycle with a fixed sign. Only the mean of Gamma_eff reaches low
    offsets, so the result is that mean squared, times the density at the offset.
    """
    current_psd = finite_array(current_psd, 3, "noise densities")
    if np.any(current_psd < 0):
        raise MeasureError("a noise density is negative")
    amplitude = periodic_interp(bias_phases, np.sqrt(current_psd), isf_phases)
    return periodic_mean(isf_phases, finite_array(isf_per_charge, 3, "isf") * amplitude) ** 2


def frequency_sensitivity(isf_phases, isf_per_charge, bias_phases, transfer):
    """Angular frequency change per volt on a node that sets a stage's current.

    transfer is the current into the kicked node per volt at bias_phases (A/V), with its
    sign, so the result is the mean of Gamma / q_max times that current (rad/s per V).
    """
    current = periodic_interp(bias_phases, finite_array(transfer, 3, "transfers"), isf_phases)
    return periodic_mean(isf_phases, finite_array(isf_per_charge, 3, "isf") * current)


def partial_transfers(*excitations):
    """Partial transfers (g_1 .. g_n) of i = sum g_k v_k from n excitations.

    Each excitation is a tuple (v_1, .., v_n, i) of responses to one injection.
    """
    count = len(excitations)
    try:
        rows = np.array(excitations, dtype=float)
    except (TypeError, ValueError) as error:
        raise MeasureError(f"the excitations are not {count} tuples of {count + 1} numbers") from error
    if count < 1 or rows.shape != (count, count + 1):
        raise MeasureError(f"the excitations are not {count} tuples of {count + 1} numbers")
    if not np.all(np.isfinite(rows)):
        raise MeasureError("an excitation is not finite")
    matrix, current = rows[:, :count], rows[:, count]
    if abs(np.linalg.det(matrix)) < 1e-9 * np.max(np.abs(matrix)) ** count:
        raise MeasureError("the excitations do not separate the nodes")
    return tuple(float(value) for value in np.linalg.solve(matrix, current))


def power_law_exponent(low_psd, low_hz, high_psd, high_hz):
    """Exponent a of a density falling as 1/f^a between two frequencies."""
    low_hz, high_hz = _positive(low_hz, "low frequency"), _positive(high_hz, "high frequency")
    if high_hz <= low_hz:
        raise MeasureError("the high frequency is not above the low one")
    return math.log(_positive(low_psd, "low density") / _positive(high_psd, "high density")) \
        / math.log(high_hz / low_hz)


# spectra

def sweep_frequencies(frequency, low_hz, high_hz, per_decade):
    """The frequencies of a logarithmic .noise sweep, checked to span low_hz to high_hz."""
    frequency = _rising(finite_array(frequency, 2, "sweep frequencies"), "sweep frequencies")
    if not (math.isclose(frequency[0], low_hz, rel_tol=1e-6) and frequency[-1] >= high_hz * (1 - 1e-6)):
        raise MeasureError(f"the sweep runs from {frequency[0]:.4g} to {frequency[-1]:.4g} Hz, "
                           f"not from {low_hz:.4g} to {high_hz:.4g}")
    steps = np.log10(frequency[1:] / frequency[:-1])
    if np.max(steps) > 1.0001 / per_decade:
        raise MeasureError(f"the sweep has fewer than {per_decade} points a decade")
    return frequency


def same_grid(grid, frequency, what):
    """frequency, once it matches the grid of an earlier run (or if there is none yet)."""
    frequency = np.asarray(frequency, dtype=float)
    if grid is not None and (grid.shape != frequency.shape or not np.allclose(grid, frequency, rtol=1e-6)):
        raise MeasureError(f"{what} has another frequency grid")
    return frequency


def grid_index(frequency, at_hz):
    """Index of the grid point at at_hz, which the grid must hold."""
    frequency = finite_array(frequency, 1, "grid")
    index = int(np.argmin(np.abs(np.log(frequency / _positive(at_hz, "frequency")))))
    if not math.isclose(frequency[index], at_hz, rel_tol=1e-4):
        raise MeasureError(f"the grid holds no point at {at_hz:.4g} Hz")
    return index


def error_transfer(step_response, fs, frequency):
    """|1 - H(f)|^2 of a loop from its sampled output response to an input step at sample 0.

    The step's size drops out, as in the model's bandwidth measurement, and the
    response must have settled by the record's end.
    """
    step = finite_array(step_response, 16, "step response")
    final = step[-1]
    if final == 0:
        raise MeasureError("the step response ends at zero")
    tail = step[-max(step.size // 5, 8):]
    if np.max(np.abs(tail - final)) > 0.01 * abs(final):
        raise MeasureError("the step response has not settled by its end")
    impulse = np.diff(np.concatenate(([0.0], step / final)))
    frequency = finite_array(frequency, 1, "frequencies")
    if np.any(frequency <= 0) or np.any(frequency > _positive(fs, "sample rate") / 2):
        raise MeasureError("the frequencies must lie between 0 and half the sample rate")
    turns = np.exp(-2j * math.pi * np.outer(frequency / fs, np.arange(impulse.size)))
    return np.abs(1 - turns @ impulse) ** 2


def loop_jitter_s(frequency, sy, low_hz, high_hz, error=None, points=2000):
    """rms time error (s) of a ring whose fractional frequency has the one-sided spectrum sy.

    sy is given on a rising grid and interpolated on log scales; above the grid it is
    held at its last value, which for falling flicker overstates it. error is a
    function giving |1 - H(f)|^2 of the loop around the ring (None for a free ring).
    Both sidebands are integrated from low_hz to high_hz.
    """
    frequency = _rising(finite_array(frequency, 2, "frequencies"), "frequencies")
    sy = finite_array(sy, frequency.size, "spectrum")
    if sy.size != frequency.size or np.any(sy < 0):
        raise MeasureError("the spectrum needs one value >= 0 at every frequency")
    low_hz, high_hz = _positive(low_hz, "low frequency"), _positive(high_hz, "high frequency")
    if low_hz < frequency[0] * (1 - 1e-6) or high_hz <= low_hz:
        raise MeasureError(f"the band {low_hz:.4g} to {high_hz:.4g} Hz starts below the spectrum")
    offset = np.geomspace(low_hz, high_hz, points)
    level = np.exp(np.interp(np.log(offset), np.log(frequency), np.log(np.maximum(sy, 1e-300))))
    phase = level / (2 * math.pi * offset) ** 2
    if error is not None:
        phase = phase * finite_array(error(offset), points, "error transfer")
    return math.sqrt(float(np.trapezoid(phase, offset)))


# sampled noise and edges

def ktc_v(capacitance, temp_c):
    """rms noise voltage kT/C sampled on a capacitance."""
    kelvin = _positive(temp_c + ZERO_CELSIUS, "absolute temperature")
    return math.sqrt(BOLTZMANN * kelvin / _positive(capacitance, "capacitance"))


def share_noise_v(c_from, c_to, temp_c):
    """rms noise left on c_to when a switch that shared it with c_from opens.

    The switch's noise sets kT/C_series across the pair and the total charge is kept,
    so c_to sees the fraction c_from / (c_from + c_to) of it.
    """
    c_from = _positive(c_from, "capacitance shared from")
    c_to = _positive(c_to, "capacitance shared to")
    series = c_from * c_to / (c_from + c_to)
    return c_from / (c_from + c_to) * ktc_v(series, temp_c)


def edge_jitter(current_psd, capacitance, slope, swing, temp_c):
    """rms time error of one switching node at its mid-swing crossing.

    The node starts its ramp with kT/C on it, and the noise current (one-sided density
    current_psd) then adds charge over the ramp from the rail to mid-swing, which takes
    swing / 2 / slope. Both are read at the crossing through the node's slope.
    """
    if not (math.isfinite(current_psd) and current_psd >= 0):
        raise MeasureError(f"noise density {current_psd!r} is not a number >= 0")
    capacitance = _positive(capacitance, "capacitance")
    slope = abs(float(slope))
    slope = _positive(slope, "slope")
    ramp = _positive(swing, "swing") / 2 / slope
    charge_variance = current_psd / 2 * ramp
    voltage_variance = ktc_v(capacitance, temp_c) ** 2 + charge_variance / capacitance**2
    return math.sqrt(voltage_variance) / slope


def slope_at(time, value, instant):
    """Slope (per second) of a sampled waveform at an instant, from the samples around it."""
    time = _rising(finite_array(time, 2, "time"), "time")
    value = finite_array(value, 2, "value")
    if time.size != value.size:
        raise MeasureError(f"{time.size} times for {value.size} values")
    if not time[0] <= instant < time[-1]:
        raise MeasureError(f"{instant:.4g} s lies outside the waveform")
    index = int(np.searchsorted(time, instant, side="right")) - 1
    return float((value[index + 1] - value[index]) / (time[index + 1] - time[index]))


def edge_path(crossings, chains, anchor, longest):
    """Crossing time of every node along one edge, keyed by node.

    crossings maps each node to its crossing times in both directions. anchor is a node
    and the time of one of its crossings. chains are lists of nodes that lead away from
    the anchor, towards the source or the load, and each node takes its crossing nearest
    to the one before it. A gate's output can cross mid-swing before its input does, so
    the nearest crossing is taken on either side. No step may be longer than longest.
    """
    node, time = anchor
    path = {node: float(time)}
    for chain in chains:
        previous = float(time)
        for name in chain:
            if name not in crossings:
                raise MeasureError(f"no crossings of {name}")
            if name in path:
                raise MeasureError(f"{name} appears twice on the path")
            times = finite_array(crossings[name], 1, f"crossings of {name}")
            found = float(times[np.argmin(np.abs(times - previous))])
            if abs(found - previous) > longest:
                raise MeasureError(f"{name} switches {abs(found - previous) * 1e12:.0f} ps from the "
                                   "node next to it on the path")
            path[name] = previous = found
    return path


def root_sum_square(values):
    """Square root of the sum of squares."""
    return math.sqrt(float(np.sum(finite_array(values, 1, "terms") ** 2)))


def worst(values):
    """The largest of several estimates, refusing an empty or garbled list."""
    return float(np.max(finite_array(values, 1, "estimates")))


# stage and shared devices, by nets

def _netlist_lines(text):
    """Logical lines of a SPICE netlist, lower case, with continuations joined and comments cut."""
    lines = []
    for raw in text.lower().splitlines():
        line = raw.split(" $")[0].split(";")[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.lstrip().startswith("+"):
            if not lines:
                raise MeasureError("the netlist starts with a continuation line")
            lines[-1] += " " + line.lstrip()[1:]
        else:
            lines.append(line.strip())
    return lines


def parse_subcircuits(text):
    """Subcircuits of a netlist as {name: (ports, elements)}, elements as (name, nodes, model)."""
    circuits, current = {}, None
    for line in _netlist_lines(text):
        words = line.split()
        if words[0] == ".subckt":
            if current is not None:
                raise MeasureError(f"subcircuit {words[1]} starts inside {current[0]}")
            ports = []
            for word in words[2:]:
                if "=" in word or word == "params:":
                    break
                ports.append(word)
            current = (words[1], ports, [])
        elif words[0] == ".ends":
            if current is None:
                raise MeasureError(".ends outside a subcircuit")
            name, ports, elements = current
            if name in circuits:
                raise MeasureError(f"subcircuit {name} is defined twice")
            circuits[name] = (ports, elements)
            current = None
        elif current is not None and not words[0].startswith("."):
            nodes = [word for word in words[1:] if "=" not in word]
            if len(nodes) < 2:
                raise MeasureError(f"cannot read the element line '{line}'")
            if words[0][0] in "xmq":
                nodes, model = nodes[:-1], nodes[-1]
            else:
                nodes, model = nodes[:2], None
            current[2].append((words[0], nodes, model))
    if current is not None:
        raise MeasureError(f"subcircuit {current[0]} has no .ends")
    return circuits


def flatten(circuits, top, prefix=""):
    """Leaf elements of a subcircuit as (path, nodes, model), with nets named as in the flat deck.

    An instance of a subcircuit that the netlist defines is opened up. Any other element,
    kit devices included, is a leaf. The top's ports keep their own names.
    """
    if top not in circuits:
        raise MeasureError(f"the netlist has no subcircuit {top}")
    ports, elements = circuits[top]
    return _flatten(circuits, elements, {port: port for port in ports}, prefix, [top])


def _flatten(circuits, elements, mapping, prefix, stack):
    leaves = []
    for name, nodes, model in elements:
        nets = [mapping.get(node, prefix + node) if node not in ("0", "gnd") else "0" for node in nodes]
        if name[0] == "x" and model in circuits:
            if model in stack:
                raise MeasureError(f"subcircuit {model} instantiates itself")
            ports, inner = circuits[model]
            if len(ports) != len(nets):
                raise MeasureError(f"{prefix}{name} gives {len(nets)} nodes to {model}'s {len(ports)} ports")
            leaves += _flatten(circuits, inner, dict(zip(ports, nets)), f"{prefix}{name}.", stack + [model])
        else:
            leaves.append((prefix + name, nets, model))
    return leaves


def _channel(nodes, model):
    """The nodes that carry an element's current: a transistor's drain and source, else all of them."""
    if model and "fet" in model and len(nodes) == 4:
        return [nodes[0], nodes[2]]
    return nodes


def stage_nets(elements, outputs, boundary):
    """Each stage's own nets, from its output outwards through the channels of the devices.

    The walks from all the outputs advance one device at a time together. A net that
    two stages reach in the same step belongs to neither and ends both walks, as does
    a boundary net (the cell's ports and rails), so a rail shared by the stages stays
    shared while each stage keeps the nodes between it and its switches.
    """
    neighbours = {}
    for _, nodes, model in elements:
        channel = _channel(nodes, model)
        for net in channel:
            neighbours.setdefault(net, set()).update(channel)
    owner = {output: index for index, output in enumerate(outputs)}
    closed = set(boundary) | set(outputs)
    frontier = [{output} for output in outputs]
    while any(frontier):
        reached = {}
        for index, nets in enumerate(frontier):
            for net in nets:
                for other in neighbours.get(net, ()):
                    if other not in closed:
                        reached.setdefault(other, set()).add(index)
        frontier = [set() for _ in outputs]
        for net, stages in reached.items():
            closed.add(net)
            if len(stages) == 1:
                owner[net] = stages.pop()
                frontier[owner[net]].add(net)
    return [{net for net, index in owner.items() if index == stage} for stage in range(len(outputs))]


class DeviceSplit:
    """Tells each noisy device of the ring and bias cells apart as a stage's own or shared.

    A device is a stage's own when any of its terminals lies on that stage's own nets.
    Every other device of the ring and of the bias cell is shared, since its noise
    reaches all the stages together.
    """

    def __init__(self, netlist_text, ring="ring", bias="bias", ring_instance="xr", bias_instance="xbias",
                 outputs=("phase1", "phase2", "phase3")):
        circuits = parse_subcircuits(netlist_text)
        ports = circuits.get(ring, ([], []))[0]
        ring_prefix, bias_prefix = ring_instance + ".", bias_instance + "."
        # Plain capacitors are wire loads. They carry no noise and no current, and in an
        # extracted netlist they couple every net to its neighbours, so they take no part.
        ring_elements = [element for element in flatten(circuits, ring, ring_prefix)
                         if not (element[2] is None and element[0].rsplit(".", 1)[-1].startswith("c"))]
        nets = {net for _, nodes, _ in ring_elements for net in nodes}
        missing = [output for output in outputs if output not in nets and ring_prefix + output not in nets]
        if missing:
            raise MeasureError(f"the ring has no stage output {', '.join(missing)}")
        outputs = [output if output in nets else ring_prefix + output for output in outputs]
        own = stage_nets(ring_elements, outputs, set(ports) | {"0"})
        self.stage_of = {}
        for path, nodes, model in ring_elements:
            # a switch's gate is the stage before it, so its channel names the stage
            stages = [index + 1 for index, nets_of in enumerate(own) if set(_channel(nodes, model)) & nets_of]
            stages = stages or [index + 1 for index, nets_of in enumerate(own) if set(nodes) & nets_of]
            self.stage_of[path] = stages[0] if stages else 0
        for path, _, _ in flatten(circuits, bias, bias_prefix):
            self.stage_of[path] = 0
        self.stage_nets = own

        # the nets outside the stages that the stage devices hang on, by which the shared
        # devices reach the stages: a gate, and the channel of a device that no stage drives
        inside = set().union(*own)
        reached = set()
        for path, nodes, model in ring_elements:
            if not self.stage_of[path]:
                continue
            if model and "fet" in model and len(nodes) == 4:
                reached |= set() if nodes[1] in inside else {nodes[0], nodes[1], nodes[2]}
            else:
                reached |= set(nodes)
        self.bias_nets = sorted(reached - inside - set(ports) - {"0"})
        if not self.bias_nets:
            raise MeasureError("no net outside the stages reaches a stage device")

    def _element(self, device):
        """The netlist element behind an ngspice noise device such as m.xr.xmps1.msky130_fd_pr__pfet_01v8."""
        _, dot, path = device.lower().partition(".")
        if not dot:
            raise MeasureError(f"cannot read the noise device name {device}")
        parts = path.split(".")
        for cut in range(len(parts), 0, -1):
            candidate = ".".join(parts[:cut])
            if candidate in self.stage_of:
                return candidate
        raise MeasureError(f"the noise device {device} belongs to neither the ring nor the bias cell")

    def stage(self, device):
        """The stage (1, 2, 3) whose own device this is, or 0 for a shared device."""
        return self.stage_of[self._element(device)]

    def is_local(self, device):
        return self.stage(device) != 0
