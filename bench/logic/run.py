#!/usr/bin/env python3
"""Logic bench: synth_ctrl closed around the loop model at the typical fit, each case judged."""

import dataclasses
import math
import pathlib
import re
import resource
import shutil
import subprocess
import sys

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from bench.model.binary import MODEL, build_model  # noqa: E402
from measure.waveform import MeasureError, print_figure  # noqa: E402

FREF = 100e6
SEED = 11

# STATUS register fields
LOCKED_BIT, LOL_BIT, LOR_BIT, CALFAIL_BIT, REF_OK_BIT = 0, 1, 2, 3, 4
STATE_SHIFT, STATE_MASK = 8, 0xF
STATES = {"idle": 0, "trim": 1, "range": 2, "cap": 3, "centre": 4, "tapen": 5, "locked": 6, "failed": 7,
          "holdover": 8}

# limits the cases hold the logic to
LOCK_LIMIT_US = 10.0
LOR_LIMIT_PERIODS = 16
HOLDOVER_MIN_US = 10.0
BAND_CODES = 1
COUNT_PERIODS = 16

COLD_RATIOS = (8.0, 8.5, 9.5, 9.53, 10.25, 10.5, 12.0)
DROPOUT_RATIO = 10.25
DROPOUT_STEPS = ("trim", "range", "cap", "centre", "tapen")
DROPOUT_US = (3, 6)
LEVELS = ("high", "low")
LOCKED_DROPOUT_US = 2
SWEEP = ((8.1, 0), (8.5, 0), (9.03, 0), (9.5, 0), (10.25, 0), (10.77, 1), (11.1, 1), (11.5, 0), (11.96, 0))
HOLD_US = 250

# a ratio written in lock, as NINT and then FRACTION, this long after the locked pin
RATIO_CHANGE = (10.25, 8.5)
RATIO_SETTLE_US = 2

# The plan's ramp runs from the tt to the ss fit. This bench has only the tt
# header and netlist, so its ramp runs from 27 C to HOT_C at the typical
# process and supply, with the second fit made from the same netlist with the
# decks' temperature at HOT_C. It is not a ramp to the ss corner.
RAMP_RATIOS = (8.5, 9.5)
RAMP_US = 1000
HOT_C = 125

# The ring must move by more than this between 27 C and HOT_C, or the later
# .temp line did not take. The bias is set against the ring's tempco, so the
# move is small (about 0.5 % at tt).
HOT_LEAST_MOVE = 1e-4

# A target outside every band: the band table is mapped linearly onto a span
# whose near end lies this far beyond the target and whose far end stays
# where the fit has it, so the search still meets a table of the ring's own
# shape.
OUTSIDE_MARGIN = 0.05

# The 125 C fit measures the bands this many codes either side of each
# locked code; tracking moves cap by a few codes over the ramp.
HOT_NEAR_CODES = 6

FIGURE = re.compile(r"^([A-Za-z_][A-Za-z0-9_]*) = (\S+)$")


# the binary's output

class ModelOutputError(Exception):
    pass


def parse_output(text):
    """{name: value} from the binary's `name = value` lines; anything else but comments fails."""
    figures = {}
    for line in text.splitlines():
        if not line.strip() or line.startswith("#"):
            continue
        match = FIGURE.match(line)
        if not match:
            raise ModelOutputError(f"unparsed line {line!r}")
        name, word = match.groups()
        try:
            value = float(word)
        except ValueError as error:
            raise ModelOutputError(f"{name} = {word!r} is not a number") from error
        if not math.isfinite(value):
            raise ModelOutputError(f"{name} is not finite")
        if name in figures:
            raise ModelOutputError(f"{name} is printed twice")
        figures[name] = value
    if not figures:
        raise ModelOutputError("the model printed no figure")
    return figures


def need(figures, name):
    if name not in figures:
        raise ModelOutputError(f"the model printed no {name}")
    return figures[name]


def need_integer(figures, name):
    value = need(figures, name)
    if value != int(value):
        raise ModelOutputError(f"{name} = {value} is not an integer")
    return int(value)


def status_fields(word):
    """The STATUS register's fields from its word."""
    if word < 0 or word != int(word):
        raise ModelOutputError(f"status word {word} is not a register value")
    word = int(word)
    return {"locked": word >> LOCKED_BIT & 1, "lol": word >> LOL_BIT & 1, "lor": word >> LOR_BIT & 1,
            "calfail": word >> CALFAIL_BIT & 1, "ref_ok": word >> REF_OK_BIT & 1,
            "state": word >> STATE_SHIFT & STATE_MASK}


def state_name(code):
    return next((name for name, value in STATES.items() if value == code), f"state {code}")


# fit files

def read_fit(path):
    """{key: [numbers]} of a fit file, with corner as a word."""
    keys = {}
    for line in pathlib.Path(path).read_text().splitlines():
        line = line.split("#", 1)[0].strip()
        if not line:
            continue
        key, equals, value = line.partition("=")
        key = key.strip()
        if not equals or key in keys:
            raise MeasureError(f"{path}: bad or repeated line for {key!r}")
        try:
            keys[key] = value.strip() if key == "corner" else [float(word) for word in value.split()]
        except ValueError as error:
            raise MeasureError(f"{path}: {key} holds a word that is not a number") from error
    return keys


def fit_variant(text, changes):
    """The fit text with each key in changes given a new value, every key found exactly once."""
    lines = text.splitlines()
    for key, value in changes.items():
        found = [index for index, line in enumerate(lines) if line.split("=", 1)[0].strip() == key]
        if len(found) != 1:
            raise MeasureError(f"the fit holds {len(found)} lines for {key}, not one")
        lines[found[0]] = f"{key} = {value}"
    return "\n".join(lines) + "\n"


def bands(fit):
    return [fit[f"band_hz.{r}"] for r in range(4)]


def mapped_bands(fit, low, high):
    """Every band moved linearly so that the table spans low to high."""
    table = np.array(bands(fit))
    moved = low + (table - table.min()) * (high - low) / (table.max() - table.min())
    return {f"band_hz.{r}": " ".join(f"{value:.10g}" for value in row) for r, row in enumerate(moved)}


def exact_ratio(ratio):
    whole = math.floor(ratio)
    return whole + round((ratio - whole) * 65536) / 65536


def expected_band(fit, ratio):
    """Ranges the 16-period range count may pick, and the best cap in each, for a target ratio.

    The range count keeps the range whose cap-128 band lies nearest the target,
    and two ranges within one count of each other are both fair picks.
    """
    target = exact_ratio(ratio) * FREF
    table = bands(fit)
    errors = [abs(table[r][128] - target) for r in range(4)]
    count_hz = FREF / COUNT_PERIODS
    ranges = [r for r in range(4) if errors[r] <= min(errors) + count_hz]
    best = {r: int(np.argmin([abs(value - target) for value in table[r]])) for r in range(4)}
    return ranges, best


# judging; each judge returns the problems it found, none for a pass

def judge_status_read(figures, prefix, state, flags):
    status = status_fields(need(figures, f"{prefix}_status"))
    problems = []
    if status["state"] != STATES[state]:
        problems.append(f"{prefix} read STATE {state_name(status['state'])}, not {state}")
    for flag, level in flags.items():
        if status[flag] != level:
            problems.append(f"{prefix} read {flag.upper()} {status[flag]}")
    return problems


def judge_codes_read(figures):
    problems = []
    if need_integer(figures, "read_after_trimcode") != need_integer(figures, "trim"):
        problems.append("TRIM register differs from the trim pins")
    if need_integer(figures, "read_after_bandcode") != need_integer(figures, "range") << 8 | need_integer(figures, "cap"):
        problems.append("BANDCODE register differs from the band pins")
    return problems


def judge_cold_start(figures, fit, ratio):
    problems = []
    if need(figures, "locked") != 1:
        problems.append("no lock")
    if need(figures, "calfail") != 0:
        problems.append("calfail")
    if need(figures, "locked") == 1 and need(figures, "outcome_us") > LOCK_LIMIT_US:
        problems.append(f"lock after {figures['outcome_us']:.3f} us")
    return problems + judge_band_and_reads(figures, fit, ratio)



def judge_band_and_reads(figures, fit, ratio):
    """The picked band against the fit's best code, and the status and code reads after lock."""
    problems = []
    ranges, best = expected_band(fit, ratio)
    picked, cap = need_integer(figures, "range"), need_integer(figures, "cap")
    if picked not in ranges:
        problems.append(f"range {picked}, not {' or '.join(map(str, ranges))}")
    elif abs(cap - best[picked]) > BAND_CODES:
        problems.append(f"cap {cap} against the best {best[picked]}")
    if need(figures, "locked") == 1:
        problems += judge_status_read(figures, "read_after", "locked", {"locked": 1, "calfail": 0, "lor": 0})
    return problems + judge_codes_read(figures)

def judge_calfail(figures):
    problems = []
    if need(figures, "calfail") != 1:
        problems.append("no calfail")
    if need(figures, "locked") != 0:
        problems.append("locked")
    problems += judge_status_read(figures, "read_after", "failed", {"calfail": 1, "locked": 0})
    return problems


def judge_dropout(figures, step):
    problems = judge_status_read(figures, "read_during", step, {"lor": 1, "locked": 0})
    locked, calfail = need(figures, "locked"), need(figures, "calfail")
    if locked == 1 and calfail == 0:
        problems += judge_status_read(figures, "read_after", "locked", {"locked": 1, "lor": 0})
    elif calfail == 1 and locked == 0:
        problems += judge_status_read(figures, "read_after", "failed", {"calfail": 1})
    else:
        problems.append("neither locked nor calfail after the dropout")
    problems += judge_codes_read(figures)
    return problems


def judge_locked_dropout(figures):
    problems = judge_dropout(figures, "locked")
    lor_periods = need(figures, "lor_periods")
    if not 0 < lor_periods <= LOR_LIMIT_PERIODS:
        problems.append(f"lor after {lor_periods:.2f} periods")
    if need(figures, "hold_during") != 1:
        problems.append("hold low while the reference was away")
    problems += judge_status_read(figures, "read_holdover", "holdover", {"lor": 1})
    rise, fall, search = need(figures, "lor_rise_us"), need(figures, "lor_fall_us"), need(figures, "search_us")
    if fall < 0:
        problems.append("lor never fell")
    else:
        if fall - rise < HOLDOVER_MIN_US:
            problems.append(f"holdover of {fall - rise:.3f} us")
        if 0 <= search < fall:
            problems.append(f"search at {search:.3f} us, before the holdover ended at {fall:.3f} us")
        if need(figures, "locked") != 1:
            problems.append("no relock")
        elif need(figures, "outcome_us") - fall > LOCK_LIMIT_US:
            problems.append(f"relock {need(figures, 'outcome_us') - fall:.3f} us after the holdover")
    if need(figures, "lor_rises") != 1:
        problems.append(f"{need(figures, 'lor_rises'):.0f} lor rises")
    return problems


def judge_ratio_change(figures, fit, ratio):
    if need(figures, "first_locked") != 1:
        return ["no lock before the new ratio"]
    problems = []
    if need(figures, "falls_before_write") != 0:
        problems.append("lock lost before the new ratio was written")
    if need(figures, "calfail") != 0 or need(figures, "calfail_rises") != 0:
        problems.append("calfail")
    if need(figures, "locked") != 1:
        problems.append("no lock after the new ratio")
    elif need(figures, "relock_us") > LOCK_LIMIT_US:
        problems.append(f"lock {figures['relock_us']:.3f} us after the new ratio")
    return problems + judge_band_and_reads(figures, fit, ratio)


def judge_hold(figures, hold_us):
    if need(figures, "locked") != 1:
        return ["no lock"]
    problems = []
    if need(figures, "held_us") < hold_us:
        problems.append(f"held only {figures['held_us']:.1f} us")
    for name in ("lol_rises", "lor_rises", "locked_falls", "calfail_rises"):
        if need(figures, name) != 0:
            problems.append(f"{name.replace('_', ' ')} {figures[name]:.0f}")
    problems += judge_status_read(figures, "read_after", "locked", {"locked": 1, "lol": 0, "lor": 0})
    return problems


def judge_ramp(figures, hold_us):
    problems = judge_hold(figures, hold_us)
    if need(figures, "locked") == 1 and need(figures, "xor_margin_ps") < 0:
        problems.append(f"XOR margin {figures['xor_margin_ps']:.1f} ps")
    return problems


# what each case reports

def got_start(figures, fit=None):
    text = f"locked {figures.get('locked', -1):.0f}, calfail {figures.get('calfail', -1):.0f}"
    if "outcome_us" in figures:
        text += f" at {figures['outcome_us']:.3f} us"
    if {"trim", "range", "cap"} <= set(figures):
        text += f", trim {figures['trim']:.0f}, range {figures['range']:.0f}, cap {figures['cap']:.0f}"
    if "read_after_status" in figures:
        status = status_fields(figures["read_after_status"])
        text += f", status read {state_name(status['state'])}"
    return text


def got_cold_start(figures, fit, ratio):
    ranges, best = expected_band(fit, ratio)
    text = got_start(figures)
    return text + f" (best cap {', '.join(f'{best[r]} in range {r}' for r in ranges)} at vmid)"


def got_dropout(figures, fit=None):
    text = got_start(figures)
    if "read_during_status" in figures:
        text += f", read in the gap {state_name(status_fields(figures['read_during_status'])['state'])}"
    for name, unit in (("lor_periods", "periods"), ("lor_rise_us", "us"), ("lor_fall_us", "us"), ("search_us", "us")):
        if name in figures:
            text += f", {name.replace('_us', '').replace('_periods', '').replace('_', ' ')} {figures[name]:.2f} {unit}"
    return text


def got_ratio_change(figures, fit, ratio):
    text = f"first lock at {figures.get('first_lock_us', -1):.3f} us"
    if "relock_us" in figures:
        text += (f", locked {figures['relock_us']:.3f} us after the write" if figures.get("locked_fell")
                 else ", locked pin held through the write")
    if figures.get("search_us", -1) >= 0:
        text += f", search from {figures['search_us']:.3f} us"
    if "trim_changes" in figures:
        text += f", trim changes {figures['trim_changes']:.0f}, lol rises {figures.get('lol_rises', -1):.0f}"
    text += ", " + got_start(figures)
    ranges, best = expected_band(fit, ratio)
    return text + f" (best cap {', '.join(f'{best[r]} in range {r}' for r in ranges)} for {ratio:g} at vmid)"


def got_hold(figures, fit=None):
    text = got_start(figures)
    for name, unit in (("lock_us", "us"), ("held_us", "us"), ("lol_rises", ""), ("lor_rises", ""),
                       ("locked_falls", ""), ("cap_steps", ""), ("xor_margin_ps", "ps"),
                       ("vctrl_min_v", "V"), ("vctrl_max_v", "V")):
        if name in figures:
            text += f", {name} {figures[name]:.4g}{' ' + unit if unit else ''}"
    if {"band_start_hz", "band_end_hz"} <= set(figures):
        text += f", final band {100 * (figures['band_end_hz'] / figures['band_start_hz'] - 1):+.3f} % at the hot end"
    return text


# cases

@dataclasses.dataclass
class Case:
    name: str
    arguments: list
    expected: str
    judge: object
    report: object
    fit: str = "typical"
    ramp_us: float = 0


def cold_cases(rng):
    cases = []
    for ratio in COLD_RATIOS:
        delay = rng.uniform(0.5, 10.5)
        cases.append(Case(
            f"cold_start_{ratio:g}", ["run=start", f"ratio={ratio}", f"ref_delay_ns={delay:.4f}"],
            f"locked within {LOCK_LIMIT_US:g} us of reset release, no calfail, cap within {BAND_CODES} code "
            f"of the best in the picked range, status and code reads agreeing (refin {delay:.3f} ns after reset)",
            lambda figures, fit, ratio=ratio: judge_cold_start(figures, fit, ratio),
            lambda figures, fit, ratio=ratio: got_cold_start(figures, fit, ratio)))
    return cases


def calfail_cases(rng):
    cases = []
    for name, fit, ratio, what in (
            ("band_above_every_band", "bands_slow", 12.0, "1.2 GHz above the fastest band"),
            ("band_below_every_band", "bands_fast", 8.0, "0.8 GHz below the slowest band"),
            ("trim_replica_always_fast", "replica_fast", 10.25, "the replica fast at both ends of the trim"),
            ("trim_replica_always_slow", "replica_slow", 10.25, "the replica slow at both ends of the trim")):
        delay = rng.uniform(0.5, 10.5)
        cases.append(Case(
            name, ["run=start", f"ratio={ratio}", f"ref_delay_ns={delay:.4f}"],
            f"calfail with {what}, a STATUS read showing CALFAIL and the failed state",
            lambda figures, fit: judge_calfail(figures), got_start, fit=fit))
    return cases


def dropout_cases(rng):
    cases = []
    for step in DROPOUT_STEPS:
        for drop in DROPOUT_US:
            for level in LEVELS:
                delay, phase = rng.uniform(0.5, 10.5), rng.uniform(0, 1)
                cases.append(Case(
                    f"dropout_{drop}us_{level}_in_{step}",
                    ["run=dropout", f"ratio={DROPOUT_RATIO}", f"ref_delay_ns={delay:.4f}", f"step={step}",
                     f"level={level}", f"drop_us={drop}", f"resume_phase={phase:.4f}"],
                    f"a read in the gap showing LOR in the {step} step, then locked or calfail with a status "
                    f"read agreeing",
                    lambda figures, fit, step=step: judge_dropout(figures, step), got_dropout))
    delay, phase = rng.uniform(0.5, 10.5), rng.uniform(0, 1)
    cases.append(Case(
        f"dropout_{LOCKED_DROPOUT_US}us_in_lock",
        ["run=dropout", f"ratio={DROPOUT_RATIO}", f"ref_delay_ns={delay:.4f}", "step=locked", "level=low",
         f"drop_us={LOCKED_DROPOUT_US}", f"resume_phase={phase:.4f}"],
        f"lor within {LOR_LIMIT_PERIODS} periods with hold set, holdover read after the reference is back, "
        f"lor held {HOLDOVER_MIN_US:g} us or more, no search before lor falls, relock within "
        f"{LOCK_LIMIT_US:g} us of it",
        lambda figures, fit: judge_locked_dropout(figures), got_dropout))
    return cases


def hold_cases(rng):
    cases = []
    for ratio, dither in SWEEP:
        delay = rng.uniform(0.5, 10.5)
        cases.append(Case(
            f"hold_{ratio:g}{'_dither' if dither else ''}",
            ["run=hold", f"ratio={ratio}", f"dither={dither}", f"ref_delay_ns={delay:.4f}", f"hold_us={HOLD_US}"],
            f"{HOLD_US} us in lock with no lol, lor, calfail or fall of locked",
            lambda figures, fit: judge_hold(figures, HOLD_US), got_hold))
    return cases


def ramp_cases(rng):
    cases = []
    for ratio in RAMP_RATIOS:
        delay = rng.uniform(0.5, 10.5)
        cases.append(Case(
            f"ramp_27_to_{HOT_C}c_{ratio:g}",
            ["run=hold", f"ratio={ratio}", f"ref_delay_ns={delay:.4f}", f"hold_us={RAMP_US}"],
            f"locked through the ramp with no lol or lor and an XOR margin of 0 or more",
            lambda figures, fit: judge_ramp(figures, RAMP_US), got_hold, fit="ramp",
            ramp_us=RAMP_US))
    return cases


def ratio_cases(rng):
    old, new = RATIO_CHANGE
    delay = rng.uniform(0.5, 10.5)
    return [Case(
        f"ratio_{old:g}_to_{new:g}_in_lock",
        ["run=ratio", f"ratio={old}", f"new_ratio={new}", f"ref_delay_ns={delay:.4f}",
         f"settle_us={RATIO_SETTLE_US}"],
        f"locked at {old:g}, then {new:g} written {RATIO_SETTLE_US:g} us into lock and locked again within "
        f"{LOCK_LIMIT_US:g} us of the write, no calfail, cap within {BAND_CODES} code of the best for {new:g}, "
        f"status and code reads agreeing",
        lambda figures, fit: judge_ratio_change(figures, fit, new),
        lambda figures, fit: got_ratio_change(figures, fit, new))]


def all_cases():
    # the ratio case comes last, so that the earlier cases keep their draws
    rng = np.random.default_rng(SEED)
    return (cold_cases(rng) + calfail_cases(rng) + dropout_cases(rng) + hold_cases(rng) + ramp_cases(rng)
            + ratio_cases(rng))


# running

def children_cpu():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def run_model(fits, case, timeout_s=600):
    command = [str(MODEL), "--fit", str(fits["typical" if case.fit == "ramp" else case.fit])]
    if case.fit == "ramp":
        command += ["--fit2", str(fits["hot"]), "--ramp-us", f"{case.ramp_us:g}"]
    command += ["--seed", str(SEED), "logic"] + case.arguments
    result = subprocess.run(command, capture_output=True, text=True, timeout=timeout_s, cwd=ROOT)
    if result.returncode != 0:
        message = result.stderr.strip().splitlines()
        raise ModelOutputError(f"the model exited {result.returncode}: {message[-1] if message else 'no message'}")
    return result.stdout


def judge_case(case, output, fit):
    """(passed, what was got) for one case's output."""
    try:
        figures = parse_output(output)
        problems = case.judge(figures, fit)
        got = case.report(figures, fit)
    except (ModelOutputError, KeyError, ValueError, TypeError) as error:
        return False, f"no verdict: {error}"
    if problems:
        return False, "; ".join(problems) + f" ({got})"
    return True, got


def run_cases(folder, fits, cases):
    """Run and judge every case; returns the number of failed cases."""
    typical = read_fit(fits["typical"])
    failures = 0
    for case in cases:
        log = folder / f"{case.name}.txt"
        if case.fit not in fits and not (case.fit == "ramp" and "hot" in fits):
            passed, got = False, f"no verdict: the {case.fit} fit is missing ({fits.get('why_' + case.fit, 'not made')})"
        else:
            try:
                output = run_model(fits, case)
                log.write_text(output)
                passed, got = judge_case(case, output, typical)
            except (ModelOutputError, subprocess.TimeoutExpired, OSError) as error:
                passed, got = False, f"no verdict: {error}"
        failures += not passed
        print(f"# case {case.name}: {'pass' if passed else 'FAIL'} (expected {case.expected}, got {got})")
    return failures


def variant_fits(folder, typical_path):
    """The fits of the calfail cases, each the typical fit with one part moved."""
    text = typical_path.read_text()
    fit = read_fit(typical_path)
    table = np.array(bands(fit))
    law = fit["trim_law"]
    top = 12.0 * FREF * (1 - OUTSIDE_MARGIN)
    bottom = 8.0 * FREF * (1 + OUTSIDE_MARGIN)
    variants = {
        "bands_slow": mapped_bands(fit, table.min(), top),
        "bands_fast": mapped_bands(fit, bottom, table.max()),
        "replica_fast": {"rccal_threshold": f"{max(law) * 1.1:.10g}"},
        "replica_slow": {"rccal_threshold": f"{min(law) * 0.9:.10g}"},
    }
    paths = {}
    for name, changes in variants.items():
        path = folder / f"fit_{name}.txt"
        path.write_text(f"# the typical fit with {', '.join(sorted(changes))} moved for a calfail case\n"
                        + fit_variant(text, changes))
        paths[name] = path
    print(f"# bands mapped onto {table.min() / 1e9:.4f} to {top / 1e9:.4f} GHz and {bottom / 1e9:.4f} to "
          f"{table.max() / 1e9:.4f} GHz; "
          f"rccal_threshold moved to {max(law) * 1.1:.4f} and {min(law) * 0.9:.4f}, outside the trim law's "
          f"{min(law):.4f} to {max(law):.4f}")
    return paths


def locked_codes(fits, cases):
    """(range, cap) at lock of each ramp case's cold start on the typical fit alone."""
    codes = []
    for case in cases:
        start = Case(case.name, ["run=start"] + [word for word in case.arguments if word.startswith(("ratio=", "ref_delay_ns="))],
                     "", None, None)
        figures = parse_output(run_model(fits, start))
        if need(figures, "locked") != 1:
            raise MeasureError(f"{case.name}: no lock on the typical fit, so no codes for the hot fit")
        codes.append((need_integer(figures, "range"), need_integer(figures, "cap")))
    return codes


def hot_fit(folder, typical, codes):
    """The ramp's second fit: the typical netlist and process with the decks at HOT_C.

    The staged header gets a later .temp line, which ngspice takes over the
    header's own. The fit is fit_for_preset's (probe-interpolated bands, the
    detector at the frozen trim code) with the bands around each locked code
    measured, and k1, k2 of every locked range from its window runs. The keys
    that no hot run makes (k1, k2 of other ranges, the droop) stay at their
    typical values, so they do not ramp.
    """
    sys.path.insert(0, str(ROOT / "bench" / "ring"))
    import ring_deck
    from bench.model import fit as model_fit

    hot = folder / "hot"
    hot.mkdir(exist_ok=True)
    header = (folder / "header.spice").read_text()
    if len(re.findall(r"(?im)^\.temp\s", header)) != 1:
        raise MeasureError("the header does not set exactly one temperature")
    (hot / "header.spice").write_text(header + f"\n.temp {HOT_C}\n")
    shutil.copyfile(folder / "cells.spice", hot / "cells.spice")
    vdd = typical["vdd"][0]

    levels = ring_deck.bias_levels(hot, vdd)
    voltages = (levels["vlo"], levels["vmid"], levels["vhi"])
    runs, places = [], {}
    for range_code in sorted({r for r, _ in codes}):
        cap = next(c for r, c in codes if r == range_code)
        for index, v in enumerate(voltages):
            places["window", range_code, index] = len(runs)
            runs.append((range_code, cap, v, f"hot_window_{range_code}_{index}"))
    near = sorted({(r, c + k) for r, c in codes for k in range(-HOT_NEAR_CODES, HOT_NEAR_CODES + 1)
                   if 0 <= c + k < 256})
    for r, c in near:
        places["near", r, c] = len(runs)
        runs.append((r, c, levels["vmid"], f"hot_band_{r}_{c}"))
    measured = ring_deck.run_bands(hot, "hot_bands", runs, vdd)

    # The divider and the delay line are timed at the typical fit's frequency,
    # so that the ramp blends delays folded at one frequency.
    first_range = codes[0][0]
    window = [(voltages[index], measured[places["window", first_range, index]]) for index in range(3)]
    preset = {"range": first_range, "cap": codes[0][1], "f_at_vctrl_hz": model_fit.BLOCK_FREQUENCY,
              "window": window}
    keys, comments, report = model_fit.fit_for_preset(hot, int(typical["trim_code"][0]), preset, levels)

    keys["temp_c"] = HOT_C
    comments["temp_c"] = f"the typical netlist and process with .temp {HOT_C} after the header"
    for r, c in near:
        keys[f"band_hz.{r}"][c] = measured[places["near", r, c]]
    for r in range(4):
        comments[f"band_hz.{r}"] += (f"; caps {', '.join(str(c) for rr, c in near if rr == r)} from band runs"
                                     if any(rr == r for rr, _ in near) else "")
        if r in {rr for rr, _ in codes}:
            points = [(voltages[index], measured[places["window", r, index]]) for index in range(3)]
            keys[f"kvco_rel.{r}"], keys[f"kvco_curv.{r}"] = model_fit.gain_terms(points, levels["vmid"])
            text = f"band runs at {HOT_C} C at vlo, vmid and vhi, range {r}, cap {next(c for rr, c in codes if rr == r)}"
        else:
            keys[f"kvco_rel.{r}"], keys[f"kvco_curv.{r}"] = typical[f"kvco_rel.{r}"][0], typical[f"kvco_curv.{r}"][0]
            text = f"typical value kept: no locked code of the ramp lies in range {r}"
        comments[f"kvco_rel.{r}"] = comments[f"kvco_curv.{r}"] = text
    keys["droop_v_per_s"] = typical["droop_v_per_s"][0]
    comments["droop_v_per_s"] = "typical value kept: the ramp never sets hold"
    comments["rccal_threshold"] += "; the trim is frozen through the ramp, so no search reads it"

    moves = {(r, c): keys[f"band_hz.{r}"][c] / typical[f"band_hz.{r}"][c] - 1 for r, c in codes}
    path = folder / "fit_hot.txt"
    model_fit.write_fit(path, keys, comments,
                        title=f"loop model fit at tt and {HOT_C} C for the logic bench's ramp, from block runs "
                              "on the schematic")
    return path, moves, levels, report


def main():
    from bench.model.fit import fit_model, write_fit
    from measure import ngspice

    folder = ngspice.run_folder()
    ngspice.stage(folder)
    build_model()

    keys, comments, report = fit_model(folder)
    typical_path = folder / "fit.txt"
    write_fit(typical_path, keys, comments,
              title=f"loop model fit at {keys['corner']}, from block runs on the schematic")
    print(f"# model fit at {keys['corner']}, {keys['temp_c']:g} C: {report['cpu_seconds']['total']:.1f} CPU s")
    fits = {"typical": typical_path, **variant_fits(folder, typical_path)}
    typical = read_fit(typical_path)
    cases = all_cases()

    ramps = [case for case in cases if case.fit == "ramp"]
    print(f"# the ramp runs from 27 C to {HOT_C} C at the typical process and supply, from a second fit of the "
          f"same tt netlist with .temp {HOT_C}; it is not a ramp to the ss corner")
    before = children_cpu()
    try:
        hot_path, moves, levels, hot_report = hot_fit(folder, typical, locked_codes(fits, ramps))
        fits["hot"] = hot_path
        for (r, c), move in moves.items():
            print(f"# ring at {HOT_C} C, range {r} cap {c}: {100 * move:+.3f} % against 27 C (schematic)")
        print(f"# bias at {HOT_C} C: vmid {levels['vmid']:.4f} V, vlo {levels['vlo']:.4f} V, vhi {levels['vhi']:.4f} V")
        if min(abs(move) for move in moves.values()) < HOT_LEAST_MOVE:
            del fits["hot"]
            fits["why_ramp"] = f"the ring moved by less than {100 * HOT_LEAST_MOVE:g} % at {HOT_C} C"
    except MeasureError as error:
        fits["why_ramp"] = f"the {HOT_C} C fit failed: {error}"
    hot_seconds = children_cpu() - before
    print(f"# {HOT_C} C fit: {hot_seconds:.1f} CPU s")

    before = children_cpu()
    failures = run_cases(folder, fits, cases)
    cases_seconds = children_cpu() - before
    print(f"# cases: {cases_seconds:.1f} CPU s of the model")
    print_figure("cases", len(cases))
    print_figure("fit_cpu_s", report["cpu_seconds"]["total"])
    print_figure("hot_fit_cpu_s", hot_seconds)
    print_figure("cases_cpu_s", cases_seconds)
    print_figure("failures", failures)


if __name__ == "__main__":
    from measure import ngspice

    ngspice.bench_main("logic bench", main, errors=(MeasureError, ModelOutputError))
