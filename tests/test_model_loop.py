"""Known answers of the loop model's blocks (model/tests/test_loop.cpp) and of its binary's cases."""

import csv
import re
import subprocess

import numpy as np
import pytest

from bench.model import noise as noise_bench
from cpp_cases import ROOT, check_all_passed, check_case_passed, check_cases_listed, require_fresh, run_binary

TESTS = ROOT / "build" / "model" / "test_loop"
MODEL = ROOT / "build" / "model" / "synth_model"
FIT = ROOT / "tests" / "cases" / "model" / "fit_tt_design.txt"
HEADERS = sorted((ROOT / "model").glob("*.h"))
TEST_SOURCES = [ROOT / "model" / name
                for name in ("fit.cpp", "blocks.cpp", "loop.cpp", "ring_spectrum.cpp", "mash.cpp",
                             "tests/test_loop.cpp", "tests/check.h")]
MODEL_SOURCES = sorted((ROOT / "model").glob("*.cpp")) + sorted((ROOT / "rtl").glob("*.sv"))

CASES = [
    "oscillator_band_and_gain",
    "divider_period_and_high_time",
    "taps_lag_m_and_2m",
    "long_line_units",
    "tuning_gain_scales_offset",
    "mash_noise_shaping",
    "detector_characteristic",
    "ring_noise_spectrum",
    "tuning_port_step",
    "fit_reader",
    "counter_and_duty",
]

FIGURE = re.compile(r"^(\w+) = (\S+)$")


@pytest.fixture(scope="module")
def output():
    return run_binary(TESTS, TEST_SOURCES + HEADERS, "model", "the loop model's block tests", FIT)


def test_binary_passes(output):
    check_all_passed(output)


@pytest.mark.parametrize("case", CASES)
def test_case_passes(output, case):
    check_case_passed(output, case)


def test_no_unlisted_case(output):
    check_cases_listed(output, CASES)


# the binary

@pytest.fixture(scope="module")
def model():
    require_fresh(MODEL, MODEL_SOURCES + HEADERS, "model")
    return MODEL


def run_model(model, *arguments, fit=FIT, fails=False):
    result = subprocess.run([str(model), "--fit", str(fit), *map(str, arguments)], capture_output=True, text=True,
                            timeout=120, cwd=ROOT)
    if fails:
        assert result.returncode != 0, result.stdout
        return result.stderr
    assert result.returncode == 0, result.stdout + result.stderr
    figures = {}
    for line in result.stdout.splitlines():
        if line.startswith("#"):
            continue
        found = FIGURE.match(line)
        assert found, f"unparsed line {line!r}"
        assert found.group(1) not in figures, f"{found.group(1)} printed twice"
        figures[found.group(1)] = float(found.group(2))
    return figures


def fit_lines():
    return FIT.read_text().splitlines()


def write_fit(path, changes):
    lines = []
    for line in fit_lines():
        key = line.split("=")[0].strip() if "=" in line and not line.startswith("#") else None
        if key in changes:
            if changes[key] is not None:
                lines.append(f"{key} = {changes[key]}")
        else:
            lines.append(line)
    path.write_text("\n".join(lines) + "\n")
    return path


def fit_value(key):
    for line in fit_lines():
        if line.startswith(key + " ="):
            return [float(word) for word in line.split("=")[1].split()]
    raise KeyError(key)


def test_cold_start_finds_the_trim_and_band(model):
    figures = run_model(model, "coldstart", "ratio=10.25")
    assert figures["calfail"] == 0
    assert figures["lock_us"] < 10
    # the replica's threshold sits between the fit's trim code and the next
    assert figures["trim"] == fit_value("trim_code")[0]
    bands = fit_value(f"band_hz.{int(figures['range'])}")
    target = 10.25e8
    best = min(range(256), key=lambda code: abs(bands[code] - target))
    assert abs(figures["cap"] - best) <= 1
    assert abs(bands[int(figures["cap"])] / target - 1) < 0.005


def test_replica_stuck_slow_sets_calfail(model, tmp_path):
    fit = write_fit(tmp_path / "fit.txt", {"rccal_threshold": "0.1"})
    figures = run_model(model, "coldstart", "ratio=10.25", fit=fit)
    assert figures["calfail"] == 1
    assert "lock_us" not in figures


def test_integer_ratio_leaves_no_residue(model):
    figures = run_model(model, "jitter", "ratio=10", "noise=none", "record_periods=60000")
    assert figures["jitter_ps"] < 0.05
    # every tap at one lag near a quarter period
    assert 2000 < figures["xor_margin_ps"] <= 2500


def test_fraction_leaves_its_line(model):
    figures = run_model(model, "jitter", "ratio=10.25", "noise=none", "record_periods=60000")
    assert figures["jitter_ps"] > 1
    assert figures["frac_spur_dbc"] > -60


@pytest.mark.parametrize("level", ["high", "low"])
def test_loss_of_reference_flagged(model, level):
    figures = run_model(model, "lor", "ratio=10.25", f"level={level}")
    assert 8 <= figures["lor_periods"] <= 16


def test_holdover_keeps_the_frequency(model):
    figures = run_model(model, "holdover", "ratio=10.25", "level=high")
    assert 0 < figures["holdover_pct"] < 2


def test_step_response_settles(model, tmp_path):
    trace = tmp_path / "step.csv"
    figures = run_model(model, "--trace", trace, "bandwidth", "ratio=10")
    assert 1 < figures["bw_mhz"] < 50
    with open(trace) as handle:
        response = [float(row["step_response"]) for row in csv.DictReader(handle)]
    assert abs(response[0]) < 0.01 and abs(response[-1] - 1) < 1e-3


def test_preset_places_the_first_lag(model, tmp_path):
    trace = tmp_path / "preset.csv"
    figures = run_model(model, "--trace", trace, "preset", "ratio=10", "range=3", "cap=87", "trim=50",
                        "vctrl=0.4546", "lag_s=3.5e-9", "periods=60")
    with open(trace) as handle:
        rows = list(csv.DictReader(handle))
    assert len(rows) == 60
    assert float(rows[0]["tap1_lag_s"]) == pytest.approx(3.5e-9, abs=1e-15)
    assert float(rows[0]["vctrl_v"]) == pytest.approx(0.4546, abs=1e-9)
    assert figures["freq_error_ppm"] < 1
    assert 2e-9 < figures["settled_lag_s"] < 3e-9


def test_preset_holds_the_modulator_for_its_first_fall(model, tmp_path):
    records = {}
    for release in (0, 1):
        trace = tmp_path / f"preset{release}.csv"
        run_model(model, "--trace", trace, "preset", "ratio=10.25", "range=3", "cap=87", "trim=50",
                  "vctrl=0.4546", "lag_s=3.5e-9", "periods=40", f"release_falls={release}")
        with open(trace) as handle:
            records[release] = [float(row["tap1_lag_s"]) for row in csv.DictReader(handle)]
    # the same first share, and the modulator's words one period later
    assert records[1][:4] == pytest.approx(records[0][:4], abs=1e-15)
    assert max(abs(a - b) for a, b in zip(records[0], records[1])) > 50e-12
    assert "release_falls" in run_model(model, "preset", "ratio=10.25", "range=3", "cap=87", "trim=50",
                                        "vctrl=0.4546", "lag_s=3.5e-9", "periods=40", "release_falls=-1",
                                        fails=True)


@pytest.mark.parametrize("arguments, message", [
    (["coldstart"], "ratio"),
    (["coldstart", "ratio=10.25", "speed=2"], "speed"),
    (["warmstart", "ratio=10"], "warmstart"),
    (["jitter", "ratio=10.25", "record_periods=1000"], "too short"),
    (["lor", "ratio=10.25", "level=middle"], "level"),
    (["coldstart", "ratio=13"], "ratio"),
])
def test_bad_arguments_fail(model, arguments, message):
    assert message in run_model(model, *arguments, fails=True)


@pytest.mark.parametrize("changes, message", [
    ({"share_z": None}, "share_z"),
    ({"vmid": "0.45 0.46"}, "vmid"),
    ({"pole_z": "0.2"}, "mssf_pole"),
])
def test_bad_fit_fails(model, tmp_path, changes, message):
    fit = write_fit(tmp_path / "fit.txt", changes)
    assert message in run_model(model, "coldstart", "ratio=10.25", fit=fit, fails=True)


def test_noise_needs_its_keys(model, tmp_path):
    fit = write_fit(tmp_path / "fit.txt", {"ring_fm_hz": None, "ring_fm_local_sy": None, "ring_fm_shared_sy": None})
    assert "ring_fm_hz" in run_model(model, "jitter", "ratio=10.25", fit=fit, fails=True)


def test_ring_spectrum_that_no_process_sum_follows_fails(model, tmp_path):
    levels = fit_value("ring_fm_shared_sy")
    zigzag = " ".join(f"{level * (10 if index % 2 else 1):.6g}" for index, level in enumerate(levels))
    fit = write_fit(tmp_path / "fit.txt", {"ring_fm_shared_sy": zigzag})
    assert "1 dB" in run_model(model, "jitter", "ratio=10.25", fit=fit, fails=True)


def test_the_noise_bench_lines_read_in_the_model(model, tmp_path):
    grid = np.geomspace(1e4, 1e7, 16)
    keys = {"ring_fm_hz": grid, "ring_fm_local_sy": np.full(16, 3.17e-16), "ring_fm_shared_sy": 3.17e-10 / grid,
            "detector_noise_v": 4.2e-5, "hold_noise_v": 3.4e-5, "edge_jitter_s": 0.3e-12}
    details = {"corner": {"name": "tt"}, "ktc_sampled_v": 3.8e-5,
               "ring": {"fm_scale": 0.9, "gamma_rms": 2.3, "gamma_dc": 0.03, "f_hz": 1.025e9,
                        "bias_nets": ["xr.ngate", "xr.pgate"]},
               "detector": {"c_first_f": 2.4e-12, "c_second_f": 1.3e-12}}
    noise_keys = {name for name in keys}
    lines = [line for line in fit_lines() if line.split("=")[0].strip() not in noise_keys]
    path = tmp_path / "fit.txt"
    path.write_text("\n".join(lines + noise_bench.fit_lines(keys, details)) + "\n")
    noisy = run_model(model, "jitter", "ratio=10.25", "noise=ring", fit=path)
    design = run_model(model, "jitter", "ratio=10.25", "noise=ring")
    assert noisy["jitter_ps"] == pytest.approx(design["jitter_ps"], rel=1e-3)


# the porting comparison's keys

def run_text(model, *arguments):
    result = subprocess.run([str(model), "--fit", str(FIT), *map(str, arguments)], capture_output=True, text=True,
                            timeout=120, cwd=ROOT)
    assert result.returncode == 0, result.stdout + result.stderr
    return [line for line in result.stdout.splitlines() if not line.startswith("# cpu")]


@pytest.mark.parametrize("case", [["jitter", "ratio=10.25", "record_periods=60000"], ["bandwidth", "ratio=10.25"]])
def test_porting_defaults_change_nothing(model, case):
    plain = run_text(model, *case)
    spelled = run_text(model, *case, "taps=3", "spacing=cycles", "modulator=mash11", "loop_gain=1")
    assert spelled == plain


def test_longer_line_and_third_order(model):
    quiet = ["ratio=10.25", "noise=none", "record_periods=60000"]
    product = run_model(model, "jitter", *quiet)
    line = run_model(model, "jitter", *quiet, "taps=11", "spacing=thirds")
    third = run_model(model, "jitter", *quiet, "modulator=mash111")
    # the longer filter takes the fREF/4 line down, the third order adds noise near fREF/2
    assert line["frac_spur_dbc"] < product["frac_spur_dbc"] - 10
    assert third["jitter_ps"] > 2 * product["jitter_ps"]
    # an integer ratio leaves no residue with either modulator
    assert run_model(model, "jitter", "ratio=10", "noise=none", "record_periods=60000",
                     "modulator=mash111")["jitter_ps"] < 0.05


def test_loop_gain_widens_the_loop(model):
    chosen = run_model(model, "bandwidth", "ratio=10.25")
    doubled = run_model(model, "bandwidth", "ratio=10.25", "loop_gain=2")
    assert 1.3 < doubled["bw_mhz"] / chosen["bw_mhz"] < 2.2


@pytest.mark.parametrize("arguments, message", [
    (["jitter", "ratio=10.25", "taps=4"], "taps"),
    (["jitter", "ratio=10.25", "taps=37"], "taps"),
    (["jitter", "ratio=10.25", "taps=eleven"], "taps"),
    (["jitter", "ratio=10.25", "spacing=halves"], "spacing"),
    (["jitter", "ratio=10.25", "modulator=mash3"], "modulator"),
    (["jitter", "ratio=10.25", "modulator=mash111", "dither=1"], "dither"),
    (["bandwidth", "ratio=10.25", "loop_gain=0"], "loop_gain"),
    (["bandwidth", "ratio=10.25", "loop_gain=-1"], "loop_gain"),
    (["coldstart", "ratio=10.25", "taps=11"], "taps"),
    (["jitter", "ratio=8.37", "modulator=mash111", "record_periods=60000"], "out of range"),
])
def test_bad_porting_keys_fail(model, arguments, message):
    assert message in run_model(model, *arguments, fails=True)
