import pathlib

import pytest

from measure.flow import corner_slacks, drc_report_violations, logic_size, route_violations
from measure.waveform import MeasureError

CASES = pathlib.Path(__file__).resolve().parent / "cases" / "flow"
SLOW = "sky130_fd_sc_hd__ss_100C_1v60"
FAST = "sky130_fd_sc_hd__ff_n40C_1v95"


def case(name):
    return (CASES / name).read_text()


def test_route_violations_are_the_last_iteration():
    assert route_violations(case("route_clean.log")) == 0
    # a clean first iteration does not hide what the last one left
    assert route_violations(case("route_left.log")) == 2


def test_route_log_that_stops_early_fails():
    with pytest.raises(MeasureError):
        route_violations(case("route_cut.log"))


@pytest.mark.parametrize("text", ["", "[INFO DRT-0198] Complete detail routing.\n"])
def test_route_log_without_a_count_fails(text):
    with pytest.raises(MeasureError):
        route_violations(text)


def test_garbled_violation_count_fails():
    with pytest.raises(MeasureError):
        route_violations(case("route_garbled.log"))


def test_drc_report_counts_its_entries():
    assert drc_report_violations(case("route_drc.rpt")) == 2
    assert drc_report_violations("") == 0


def test_corner_slacks_keep_setup_and_hold_apart():
    assert corner_slacks(case("sta_slow.log"), SLOW) == (-0.8466, 0.2139)
    assert corner_slacks(case("sta_fast.log"), FAST) == (3.9021, 0.0612)


def test_corner_slacks_refuse_the_other_corner():
    with pytest.raises(MeasureError):
        corner_slacks(case("sta_slow.log"), FAST)
    with pytest.raises(MeasureError):
        corner_slacks(case("sta_fast.log"), SLOW)


@pytest.mark.parametrize("name", ["sta_no_hold.log", "sta_infinite.log", "sta_twice.log"])
def test_incomplete_or_garbled_sta_fails(name):
    with pytest.raises(MeasureError):
        corner_slacks(case(name), SLOW)


def test_missing_report_fails():
    with pytest.raises(MeasureError):
        corner_slacks("", SLOW)
    with pytest.raises(MeasureError):
        logic_size("")


def test_logic_size():
    assert logic_size(case("sta_slow.log")) == (4942, 47942.23)


@pytest.mark.parametrize("text", ["logic cells 0\nlogic area 10.0 um2\n",
                                  "logic cells 4942\nlogic area nan um2\n",
                                  "logic cells 49.5\nlogic area 10.0 um2\n"])
def test_garbled_logic_size_fails(text):
    with pytest.raises(MeasureError):
        logic_size(text)
