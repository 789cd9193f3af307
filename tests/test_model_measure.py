"""Known answers of the loop model's measurements (model/measure.cpp), run as a C++ binary."""

import pytest

from cpp_cases import ROOT, check_all_passed, check_case_passed, check_cases_listed, run_binary

BINARY = ROOT / "build" / "model" / "test_measure"
SOURCES = [ROOT / "model" / "measure.h", ROOT / "model" / "measure.cpp", ROOT / "model" / "fit.h",
           ROOT / "model" / "tests" / "test_measure.cpp", ROOT / "model" / "tests" / "check.h"]

CASES = [
    "fir_three_equal_taps",
    "fir_kaiser_weights",
    "fir_kaiser_bessel_35",
    "psd_white_level",
    "psd_tone_position",
    "jitter_white_band",
    "jitter_sine_in_band",
    "jitter_sine_out_of_band",
    "response_second_order_light",
    "response_second_order_damped",
    "response_first_order",
    "spur_two_lines",
    "spur_outside_band",
    "xor_margin_known_lags",
    "xor_margin_design_unit",
    "xor_margin_unit_always_n",
    "xor_margin_unit_always_n_plus_1",
    "bad_input",
]


@pytest.fixture(scope="module")
def output():
    return run_binary(BINARY, SOURCES, "model-tests", "the measurement tests")


def test_binary_passes(output):
    check_all_passed(output)


@pytest.mark.parametrize("case", CASES)
def test_case_passes(output, case):
    check_case_passed(output, case)


def test_no_unlisted_case(output):
    check_cases_listed(output, CASES)
