"""Figures of the logic's OpenROAD flow, read from its logs and the STA runs."""

import math
import re

from measure.waveform import MeasureError


def _number(word, what):
    try:
        value = float(word)
    except ValueError as error:
        raise MeasureError(f"{what}: {word!r} is not a number") from error
    if not math.isfinite(value):
        raise MeasureError(f"{what} is not finite ({word})")
    return value


def _one_line(text, pattern, what):
    """The groups of the one line that matches pattern; none or two fail."""
    found = [match for match in re.finditer(pattern, text, re.MULTILINE)]
    if not found:
        raise MeasureError(f"no {what} in the report")
    if len(found) > 1:
        raise MeasureError(f"{what} appears {len(found)} times")
    return found[0].groups()


def route_violations(log_text):
    """Violations left by the detailed router, from its last iteration's count.

    The router prints 'Number of violations = N' after every iteration, so
    the last one stands. A log that never reached the end of routing fails.
    """
    counts = re.findall(r"Number of violations = (\S+?)\.?$", log_text, re.MULTILINE)
    if not counts:
        raise MeasureError("the route log has no violation count")
    if "Complete detail routing" not in log_text:
        raise MeasureError("the route log does not reach the end of detailed routing")
    word = counts[-1]
    if not re.fullmatch(r"\d+", word):
        raise MeasureError(f"violation count {word!r} is not a whole number")
    return int(word)


def drc_report_violations(report_text):
    """Violations listed in the router's DRC report (empty when clean)."""
    return len(re.findall(r"^\s*violation type:", report_text, re.MULTILINE))


def corner_slacks(sta_text, library):
    """(setup, hold) worst slack in ns from one corner's STA log.

    The log must name the corner's own Liberty library, so a swapped corner
    fails rather than printing the other corner's slack.
    """
    (loaded,) = _one_line(sta_text, r"^corner library (\S+)\s*$", "corner library line")
    if loaded != library:
        raise MeasureError(f"the STA run loaded {loaded}, not {library}")
    (setup,) = _one_line(sta_text, r"^worst slack max (\S+)\s*$", "setup slack")
    (hold,) = _one_line(sta_text, r"^worst slack min (\S+)\s*$", "hold slack")
    return _number(setup, "setup slack"), _number(hold, "hold slack")


def logic_size(sta_text):
    """(cell count, standard-cell area in um2) of the routed logic."""
    (count,) = _one_line(sta_text, r"^logic cells (\S+)\s*$", "logic cell count")
    (area,) = _one_line(sta_text, r"^logic area (\S+) um2\s*$", "logic area")
    if not re.fullmatch(r"\d+", count) or int(count) == 0:
        raise MeasureError(f"logic cell count {count!r} is not a positive whole number")
    area = _number(area, "logic area")
    if area <= 0:
        raise MeasureError(f"logic area {area} is not positive")
    return int(count), area
