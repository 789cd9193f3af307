"""Modulus retiming of the divider over a sweep of the ref-to-fbdiv offset."""

import concurrent.futures
import pathlib
import sys
import time

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[2]))

from measure import ngspice  # noqa: E402
from measure.mmd import (  # noqa: E402
    edge_indices,
    high_cycles,
    intended_words,
    offsets,
    periods_in_cycles,
    retime_margins,
    wrong_loads,
)
from measure.waveform import MeasureError, crossings, load_wrdata, print_figure  # noqa: E402

HERE = pathlib.Path(__file__).parent
FREQUENCY = 1.025e9
REF_PERIOD = 10e-9
SEQUENCE = [9, 11, 9, 12]
HALF = 5
START_WORD = 10
FIRST_PATTERN_WORD = 1
SETTLE_REFS = 1
# The pattern is 41 oscillator cycles, exactly 4 reference periods at 1.025 GHz, so a noiseless
# run repeats the same ref-to-fbdiv phases every pattern. One pattern after settling checks every
# offset and every word change that more repetitions would.
PERIODS = len(SEQUENCE)
TARGETS = np.linspace(0, 4e-9, 5)
# word changes start 50 ps after the ref falling edge crosses mid-rail
MOD_STEP = 50e-12
MOD_DELAY = 5.1e-9

# The retiming flop sees the vco pin edge through the clock buffer. The alignment search keeps
# every predicted sample 0.5 ns clear of a word change, so this estimate need not be exact.
CLOCK_DELAY = 0.15e-9
CLEARANCE = 0.5e-9

# where fbdiv leaves the divider in lock, after the ref rising edge
LOCK_WINDOW = (0.1e-9, 3.5e-9)

FAST_FREQUENCY = 1.25e9
FAST_WORDS = list(range(7, 16))

POWER_FREQUENCY = 1.2e9
POWER_WORD = 12
POWER_HALF = 6


def bits(word, count):
    return [(word >> position) & 1 for position in reversed(range(count))]


def schedule(ref_delay, stop):
    """Start times of the word changes and the word after each."""
    changes, words = [], []
    index = 0
    while ref_delay + index * REF_PERIOD + MOD_DELAY < stop:
        if index >= FIRST_PATTERN_WORD:
            word = SEQUENCE[(index - FIRST_PATTERN_WORD) % len(SEQUENCE)]
        else:
            word = START_WORD
        changes.append(ref_delay + index * REF_PERIOD + MOD_DELAY)
        words.append(word)
        index += 1
    return changes, words


def word_at(instant, changes, words):
    position = np.searchsorted(changes, instant, side="right") - 1
    return START_WORD if position < 0 else words[position]


def mod_pwl(bit, changes, words, vdd):
    level = bits(START_WORD, 4)[bit] * vdd
    points = [(0.0, level)]
    for start, word in zip(changes, words):
        new = bits(word, 4)[bit] * vdd
        if new != level:
            points += [(start, level), (start + MOD_STEP, new)]
            level = new
    return " ".join(f"{instant:.5e} {value:.4g}" for instant, value in points)


def copy_text(number, ref_delay, changes, words, vdd, half, word_bits=None):
    fields = {"n": number, "vdd": vdd, "ref_delay": f"{ref_delay:.5e}"}
    for position, bit in enumerate(bits(half, 3)):
        fields[f"half{2 - position}"] = bit * vdd
    for position in range(4):
        if word_bits is None:
            fields[f"mod{3 - position}"] = mod_pwl(position, changes, words, vdd)
        else:
            level = word_bits[position] * vdd
            fields[f"mod{3 - position}"] = f"0 {level} 1 {level}"
    return (HERE / "copy.sp").read_text().format(**fields)


def deck_text(copies, vdd, frequency, stop, vectors, wave):
    return (HERE / "retime.sp").read_text().format(
        freq_ghz=f"{frequency / 1e9:.4g}",
        vdd=vdd,
        osc_high=f"{1 / frequency / 2 - 50e-12:.5e}",
        osc_period=f"{1 / frequency:.5e}",
        copies="\n".join(copies),
        step=f"{1 / frequency / 50:.5e}",
        stop=f"{stop:.5e}",
        vectors=" ".join(vectors),
        wave=wave,
    )


def fixed_word_deck(vdd, frequency, word, half, stop, wave):
    copy = copy_text(0, 0.0, [], [], vdd, half, word_bits=bits(word, 4))
    vectors = ["v(vco_0)", "v(fbdiv_0)", "vdut#branch"]
    return deck_text([copy], vdd, frequency, stop, vectors, wave)


def fast_half(word):
    return min(7, (word + 1) // 2)


def fast_decks(vdd, stop):
    """Every modulus at the top frequency, one divider each, in two decks."""
    decks = []
    for deck_number, group in enumerate([FAST_WORDS[0::2], FAST_WORDS[1::2]]):
        copies, vectors = [], []
        for word in group:
            copies.append(copy_text(word, 0.0, [], [], vdd, fast_half(word), word_bits=bits(word, 4)))
            vectors += [f"v(vco_{word})", f"v(fbdiv_{word})"]
        name = f"fast{deck_number}"
        decks.append((group, name, deck_text(copies, vdd, FAST_FREQUENCY, stop, vectors, f"{name}.txt")))
    return decks


def check_fast(folder, decks, vdd):
    """Periods and high times that differ from the fixed word, over all moduli."""
    wrong = 0
    for group, name, _ in decks:
        names = [f"v({kind}_{word})" for word in group for kind in ("vco", "fbdiv")]
        columns = load_wrdata(folder / f"{name}.txt", names)
        for word in group:
            vco = crossings(columns["time"], columns[f"v(vco_{word})"], vdd / 2, "rise")
            rises = crossings(columns["time"], columns[f"v(fbdiv_{word})"], vdd / 2, "rise")
            falls = crossings(columns["time"], columns[f"v(fbdiv_{word})"], vdd / 2, "fall")
            vco, rises = vco[vco > 0.2e-9], rises[rises > 1e-9]
            if rises.size < 3:
                raise MeasureError(f"modulus {word} at {FAST_FREQUENCY / 1e9:g} GHz: {rises.size} output edges")
            falls = falls[(falls > rises[0]) & (falls < rises[-1])]
            periods = periods_in_cycles(vco, rises)
            highs = high_cycles(vco, rises[:-1], falls)
            wrong += int(np.count_nonzero(periods != word) + np.count_nonzero(highs != fast_half(word)))
    return wrong


def settle_start(ref_delay):
    return ref_delay + (FIRST_PATTERN_WORD + SETTLE_REFS) * REF_PERIOD + MOD_DELAY


def predict(ref_delay, vco_start, vco_period, first_load, lag, stop):
    """Loads of an ideal retiming divider, from the pilot's first steady load."""
    changes, words = schedule(ref_delay, stop)
    changes = np.array(changes)
    load = first_load
    starts, clearance = [], np.inf
    while vco_start + load * vco_period < stop:
        sample = vco_start + (load - 1) * vco_period + CLOCK_DELAY
        clearance = min(clearance, np.min(np.abs(changes - sample)))
        starts.append(vco_start + load * vco_period + lag)
        load += word_at(sample, changes, words)
    starts = np.array(starts)
    ref_rises = ref_delay + 50e-12 + REF_PERIOD * np.arange(int(stop / REF_PERIOD) + 2)
    measured = starts[starts > settle_start(ref_delay)][:PERIODS + 1]
    if measured.size < PERIODS + 1:
        return None
    return offsets(measured, ref_rises).max(), clearance


def align(vco_start, vco_period, first_load, lag, stop):
    """Ref delays whose latest fbdiv offset hits each target."""
    delays = np.arange(0, REF_PERIOD, 5e-12)
    found = []
    for delay in delays:
        result = predict(delay, vco_start, vco_period, first_load, lag, stop)
        if result is not None and result[1] >= CLEARANCE:
            found.append((delay, result[0]))
    if not found:
        raise MeasureError("no ref delay gives a clean alignment")
    found = np.array(found)
    chosen = []
    for target in TARGETS:
        best = np.argmin(np.abs(found[:, 1] - target))
        if abs(found[best, 1] - target) > 0.1e-9:
            raise MeasureError(f"cannot align the offset to {target * 1e9:.2f} ns")
        chosen.append(found[best, 0])
    return chosen


def word_changes(columns, number, vdd, scheduled):
    """Measured word change instants, one for each scheduled change."""
    instants = []
    for bit in range(4):
        trace = columns[f"v(mod{bit}_{number})"]
        for edge in ("rise", "fall"):
            instants.extend(crossings(columns["time"], trace, vdd / 2, edge))
    instants = np.sort(np.array(instants))
    changes = []
    for start in scheduled:
        near = instants[np.abs(instants - start - MOD_STEP / 2) < 0.5e-9]
        if near.size == 0:
            raise MeasureError(f"divider {number}: no word change near {start * 1e9:.2f} ns")
        changes.append(near.mean())
    return np.array(changes)


def measure_copy(columns, number, ref_delay, vdd, stop):
    time_axis = columns["time"]
    vco = crossings(time_axis, columns[f"v(vco_{number})"], vdd / 2, "rise")
    rises = crossings(time_axis, columns[f"v(fbdiv_{number})"], vdd / 2, "rise")
    falls = crossings(time_axis, columns[f"v(fbdiv_{number})"], vdd / 2, "fall")
    ref_rises = crossings(time_axis, columns[f"v(ref_{number})"], vdd / 2, "rise")

    scheduled, words = schedule(ref_delay, stop)
    changed = [start for start, word, before in zip(scheduled, words, [START_WORD] + words[:-1]) if word != before]
    changed_words = [word for word, before in zip(words, [START_WORD] + words[:-1]) if word != before]
    changes = word_changes(columns, number, vdd, changed)

    rises = rises[rises > settle_start(ref_delay)][:PERIODS + 1]
    if rises.size < PERIODS + 1:
        raise MeasureError(f"divider {number}: only {rises.size - 1} periods after settling")
    falls = falls[(falls > rises[0]) & (falls < rises[-1])]
    periods = periods_in_cycles(vco, rises)
    intended = intended_words(rises[:-1], ref_rises, changes, changed_words)
    highs = high_cycles(vco, rises[:-1], falls)
    setup, hold = retime_margins(vco, edge_indices(vco, rises[:-1]), changes)
    starts = offsets(rises[:-1], ref_rises)
    inside = rises[:-1][(starts >= LOCK_WINDOW[0]) & (starts <= LOCK_WINDOW[1])]
    window_setup, window_hold = (retime_margins(vco, edge_indices(vco, inside), changes)
                                 if inside.size else (np.inf, np.inf))
    return {
        "wrong": wrong_loads(periods, intended),
        "high_error": int(np.max(np.abs(highs - HALF))),
        "highs": highs.size,
        "setup": setup,
        "hold": hold,
        "window_setup": window_setup,
        "window_hold": window_hold,
        "offsets": starts,
        "periods": periods,
        "intended": intended,
    }


def main():
    folder = ngspice.run_folder()
    ngspice.stage(folder)
    vdd = ngspice.corner()["vdd"]
    started = time.time()

    # pilot at a fixed word, and supply power at 1.2 GHz
    pilot = fixed_word_deck(vdd, FREQUENCY, START_WORD, HALF, 35e-9, "pilot.txt")
    power = fixed_word_deck(vdd, POWER_FREQUENCY, POWER_WORD, POWER_HALF, 30e-9, "power.txt")
    with concurrent.futures.ThreadPoolExecutor(max_workers=2) as pool:
        jobs = [pool.submit(ngspice.run, pilot, folder, "pilot"), pool.submit(ngspice.run, power, folder, "power")]
        for job in jobs:
            job.result()

    columns = load_wrdata(folder / "pilot.txt", ["v(vco_0)", "v(fbdiv_0)"])
    vco = crossings(columns["time"], columns["v(vco_0)"], vdd / 2, "rise")
    rises = crossings(columns["time"], columns["v(fbdiv_0)"], vdd / 2, "rise")
    vco, rises = vco[vco > 2e-9], rises[rises > 3e-9]
    loads = edge_indices(vco, rises)
    if loads.size < 3 or np.any(np.diff(loads) != START_WORD):
        raise MeasureError(f"the pilot divider did not settle to {START_WORD}: loads at {loads.tolist()}")
    steady = loads[0]
    if rises[0] > REF_PERIOD * FIRST_PATTERN_WORD + MOD_DELAY - 1e-9:
        raise MeasureError("the pilot's first steady load comes after the first word change")
    vco_period = float(np.median(np.diff(vco)))
    vco_start = float(np.median(vco - vco_period * np.arange(vco.size)))
    if np.max(np.abs(vco - vco_start - vco_period * np.arange(vco.size))) > 5e-12:
        raise MeasureError("the pilot's vco edges are not evenly spaced")
    lag = float(np.median(rises - vco[loads]))

    columns = load_wrdata(folder / "power.txt", ["vdut#branch"])
    late = columns["time"] > 15e-9
    current = columns["vdut#branch"][late]
    power_mw = -np.trapezoid(current, columns["time"][late]) / np.ptp(columns["time"][late]) * vdd * 1e3

    # every modulus at the top frequency
    fast = fast_decks(vdd, 28e-9)
    with concurrent.futures.ThreadPoolExecutor(max_workers=2) as pool:
        jobs = [pool.submit(ngspice.run, text, folder, name) for _, name, text in fast]
        for job in jobs:
            job.result()
    fast_wrong = check_fast(folder, fast, vdd)

    # the sweep, in two decks run side by side
    stop = settle_start(REF_PERIOD) + (PERIODS + 1.5) * REF_PERIOD
    delays = align(vco_start, vco_period, steady, lag, stop)
    groups = [[0, 2, 4], [1, 3]]
    decks = []
    for group_number, group in enumerate(groups):
        copies, vectors = [], []
        for number in group:
            changes, words = schedule(delays[number], stop)
            copies.append(copy_text(number, delays[number], changes, words, vdd, HALF))
            vectors += [f"v(vco_{number})", f"v(fbdiv_{number})", f"v(ref_{number})"]
            vectors += [f"v(mod{bit}_{number})" for bit in range(4)]
        decks.append((group, f"sweep{group_number}", deck_text(copies, vdd, FREQUENCY, stop, vectors,
                                                               f"sweep{group_number}.txt")))
    with concurrent.futures.ThreadPoolExecutor(max_workers=2) as pool:
        jobs = [pool.submit(ngspice.run, text, folder, name) for _, name, text in decks]
        for job in jobs:
            job.result()

    results = []
    for group, name, _ in decks:
        names = []
        for number in group:
            names += [f"v(vco_{number})", f"v(fbdiv_{number})", f"v(ref_{number})"]
            names += [f"v(mod{bit}_{number})" for bit in range(4)]
        columns = load_wrdata(folder / f"{name}.txt", names)
        for number in group:
            result = measure_copy(columns, number, delays[number], vdd, stop)
            result["number"] = number
            results.append(result)
    results.sort(key=lambda item: item["number"])

    for result, target in zip(results, TARGETS):
        latest = result["offsets"].max()
        if abs(latest - target) > 0.25e-9:
            raise MeasureError(f"divider {result['number']}: offset {latest * 1e9:.2f} ns, aimed at {target * 1e9:.2f} ns")
        print(f"offset {latest * 1e9:5.2f} ns (edges from {result['offsets'].min() * 1e9:5.2f}): "
              f"periods {result['periods'].tolist()}, setup {result['setup'] * 1e9:.2f} ns, "
              f"hold {result['hold'] * 1e9:.2f} ns", file=sys.stderr)

    print_figure("wrong_loads", sum(result["wrong"] for result in results))
    print_figure("periods_checked", sum(result["periods"].size for result in results))
    print_figure("high_cycles_error", max(result["high_error"] for result in results))
    print_figure("setup_margin_ns", min(result["setup"] for result in results) * 1e9)
    print_figure("hold_margin_ns", min(result["hold"] for result in results) * 1e9)
    print_figure("setup_margin_lock_ns", min(result["window_setup"] for result in results) * 1e9)
    print_figure("hold_margin_lock_ns", min(result["window_hold"] for result in results) * 1e9)
    print_figure("offset_low_ns", min(result["offsets"].max() for result in results) * 1e9)
    print_figure("offset_high_ns", max(result["offsets"].max() for result in results) * 1e9)
    print_figure("clock_to_fbdiv_ps", lag * 1e12)
    print_figure("fast_wrong_periods", fast_wrong)
    print_figure("power_1g2_mw", power_mw)
    print_figure("sim_seconds", time.time() - started)


if __name__ == "__main__":
    ngspice.bench_main("mmd_retime", main)
