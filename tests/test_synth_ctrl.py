"""Directed tests of synth_ctrl in Icarus, around the stand-ins of tests/synth_ctrl_tb.sv."""

import pathlib
import shutil
import subprocess

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
BENCH = ROOT / "tests" / "synth_ctrl_tb.sv"
DESIGN = ["reset_sync", "sync_bits", "gray_counter", "cdc_mirror", "ref_monitor",
          "lock_detect", "synth_seq", "synth_apb", "mash11", "synth_ctrl"]

# fraction words of the ratios under test
FRAC_8_505 = 33096
FRAC_8_51 = 33423
FRAC_0_25 = 0x4000
FRAC_0_5 = 0x8000


@pytest.fixture(scope="module")
def image(tmp_path_factory):
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            pytest.fail(f"{tool} is not installed")
    folder = tmp_path_factory.mktemp("synth_ctrl")
    built = folder / "synth_ctrl_tb.vvp"
    sources = [str(BENCH)] + [str(ROOT / "rtl" / f"{name}.sv") for name in DESIGN]
    compiled = subprocess.run(["iverilog", "-g2012", "-Wall", "-o", str(built)] + sources,
                              capture_output=True, text=True)
    assert compiled.returncode == 0, compiled.stderr
    return built


def run(image, case, **settings):
    arguments = [f"+case={case}"] + [f"+{key}={value}" for key, value in settings.items()]
    try:
        result = subprocess.run(["vvp", "-n", str(image)] + arguments,
                                capture_output=True, text=True, timeout=300)
    except subprocess.TimeoutExpired:
        pytest.fail(f"case {case} did not finish")
    assert result.returncode == 0, result.stdout + result.stderr
    lines = result.stdout.splitlines()
    assert "done" in lines, result.stdout
    figures = {}
    for line in lines:
        words = line.split()
        if words[:1] == ["result"]:
            assert len(words) == 3 and words[1] not in figures, line
            figures[words[1]] = float(words[2])
        elif words[:1] == ["result_sequence"]:
            figures["sequence"] = [int(word) for word in words[1:]]
    return figures


def test_cold_start_locks_within_budget(image):
    figures = run(image, "cold_start", nint=10, frac=FRAC_0_25)
    assert figures["locked"] == 1 and figures["calfail"] == 0
    assert figures["lock_time_ns"] < 10000
    assert abs(figures["trim"] - figures["ideal_trim"]) <= 1
    assert abs(figures["cap"] - figures["best_cap"]) <= 1
    assert abs(figures["band_error_pct"]) <= 0.4
    assert figures["range"] == 2
    assert figures["unit"] == 2 and figures["half"] == 5
    assert figures["tapen"] == 1 and figures["selsyn"] == 0


@pytest.mark.parametrize("nint, frac, dither", [(8, FRAC_8_51, 0), (11, 6554, 1)],
                         ids=["8.51", "11.1_dither"])
def test_lock_holds_with_fbdiv_straddling_the_sample(image, nint, frac, dither):
    # fbdiv's rising edges wander across ref's falling edge, where the count is sampled
    figures = run(image, "lock_hold", nint=nint, frac=frac, dither=dither, offset=6.0)
    assert figures["locked"] == 1
    assert figures["odd_windows"] > 50
    assert figures["lol_rises"] == 0 and figures["lor_rises"] == 0
    assert figures["locked_after"] == 1
    assert figures["underflows"] == 0


@pytest.mark.parametrize("dither", [0, 1])
@pytest.mark.parametrize("nint, frac", [(8, FRAC_8_505), (10, FRAC_0_25), (10, FRAC_0_5)])
def test_no_false_loss_of_reference_over_offset_sweep(image, nint, frac, dither):
    figures = run(image, "lor_sweep", nint=nint, frac=frac, dither=dither)
    ratio = nint + frac / 65536
    assert figures["locked"] == 1
    assert figures["offsets"] == int(3 * 10 / ratio / 0.020) + 1
    assert figures["repeats"] > 0
    assert figures["lor_rises"] == 0 and figures["lol_rises"] == 0
    assert figures["locked_after"] == 1
    assert figures["underflows"] == 0


@pytest.mark.parametrize("case, level", [("ref_stop_high", 1), ("ref_stop_low", 0)])
def test_stopped_reference_flagged_and_frozen(image, case, level):
    figures = run(image, case)
    assert figures["locked"] == 1
    assert figures["ref_level"] == level
    assert 0 < figures["lor_after_periods"] <= 16
    assert figures["hold"] == 1
    assert figures["frozen_changes"] == 0
    assert figures["status_lor"] == 1 and figures["status_locked"] == 0


def test_fraction_written_after_reset_gives_period_four(image):
    sequence = run(image, "fraction")["sequence"]
    assert len(sequence) == 32
    assert all(sequence[i] == sequence[i + 4] for i in range(28))
    first = sequence[:4]
    rotations = [[1, -1, 2, -1][k:] + [1, -1, 2, -1][:k] for k in range(4)]
    assert first in rotations


def test_dropout_waits_for_the_holdover_when_restart_is_allowed(image):
    figures = run(image, "dropout_allowed")
    assert figures["locked"] == 1 and figures["selsyn_locked"] == 1
    assert figures["holdover_seen"] == 1
    assert 10.0 <= figures["restart_after_us"] <= 10.6
    assert figures["relocked"] == 1


def test_dropout_waits_for_clkout_on_ref(image):
    figures = run(image, "dropout_outsel")
    assert figures["locked"] == 1 and figures["selsyn_locked"] == 1
    assert figures["preset_at_15us"] == 0 and figures["state_at_15us"] == 8
    assert figures["restart_after_us"] > 15.0
    assert figures["relocked"] == 1


STEPS = {"trim": 1, "range": 2, "cap": 3, "centre": 4, "taps": 5}


@pytest.mark.parametrize("level", [0, 1], ids=["low", "high"])
@pytest.mark.parametrize("microseconds", [3, 6])
@pytest.mark.parametrize("step", list(STEPS))
def test_reference_lost_during_the_sequence(image, step, microseconds, level):
    figures = run(image, "search_dropout", drop_state=STEPS[step], drop_us=microseconds,
                  drop_level=level)
    assert figures["status_lor"] == 1
    assert figures["lor_rises"] == 1
    assert figures["locked"] == 1 and figures["calfail"] == 0
    assert abs(figures["band_error_pct"]) <= 0.4


def test_band_override_on_the_centre_tap(image):
    # range 2, cap 108 is the band the search picks at 10.25
    figures = run(image, "override", override_range=2, override_cap=108)
    assert figures["locked"] == 1
    assert figures["search_seen"] == 0
    assert figures["range"] == 2 and figures["cap"] == 108
    assert figures["tapen"] == 0


@pytest.mark.parametrize("settings, retries", [
    ({"tau": 0.5}, 0),
    ({"tau": 2.0}, 0),
    ({"stuck": 0}, 0),
    ({"stuck": 1}, 0),
    ({"nint": 12, "frac": 0, "band_scale": 0.55}, 0),
    ({"nint": 8, "frac": 0, "band_scale": 2.0}, 0),
    ({"never_lock": 1}, 2),
], ids=["tau_fast", "tau_slow", "stuck_low", "stuck_high", "above_bands", "below_bands",
        "lock_timeout"])
def test_calibration_failure(image, settings, retries):
    figures = run(image, "calfail", **settings)
    assert figures["calfail"] == 1 and figures["locked"] == 0
    assert figures["state"] == 7
    assert figures["taps_entries"] == retries


def test_tracking_steps_cap_against_drift(image):
    figures = run(image, "tracking")
    assert figures["locked"] == 1
    assert 3 <= figures["cap_steps"] <= 8
    assert figures["lol_rises"] == 0 and figures["locked_after"] == 1
    assert figures["trim_change"] == 0


# A window steps cap when vclo outnumbers vchi by 64 of its 256 periods, or
# the other way round. One period in three is 85, one in five is 51.
def test_tracking_steps_on_a_ripple_below_the_window(image):
    figures = run(image, "tracking_pattern", low_every=2)
    assert figures["locked"] == 1 and figures["locked_after"] == 1 and figures["lol_rises"] == 0
    assert figures["steps_down"] == 0
    assert figures["steps_up"] >= 3
    # the window runs from lock, so the pattern's first step lands 128 to 512 periods in
    assert 128 <= figures["first_step"] <= 515
    # 255 periods of blanking and then a whole window
    assert figures["least_gap"] == 511


def test_tracking_steps_down_on_a_ripple_above_the_window(image):
    figures = run(image, "tracking_pattern", high_every=3)
    assert figures["steps_up"] == 0 and figures["steps_down"] >= 3
    assert figures["least_gap"] == 511


def test_tracking_threshold_lies_between_one_in_five_and_one_in_three(image):
    figures = run(image, "tracking_pattern", low_every=5)
    assert figures["steps_up"] == 0 and figures["steps_down"] == 0
    figures = run(image, "tracking_pattern", low_every=3)
    assert figures["steps_up"] >= 3 and figures["steps_down"] == 0


def test_tracking_holds_on_a_ripple_across_both_levels(image):
    # vclo and vchi alternate, as with a ripple wider than the window
    figures = run(image, "tracking_pattern", low_every=2, high_every=2)
    assert figures["steps_up"] == 0 and figures["steps_down"] == 0
    figures = run(image, "tracking_pattern", low_every=3, high_every=4)
    assert figures["steps_up"] == 0 and figures["steps_down"] == 0


# NINT and FRACTION as read after each write of the apb_ranges case
REFUSED_WRITES = {
    "nint_7": (10, 0), "nint_13": (10, 0), "nint_26": (10, 0),
    "fraction_at_12": (12, 0), "nint_12_over_fraction": (11, FRAC_0_25),
    "fraction_17_bits": (11, FRAC_0_25), "ratio_12_25": (11, FRAC_0_25), "ratio_7_5": (11, FRAC_0_25),
}
ACCEPTED_WRITES = {
    "nint_12": (12, 0), "nint_11": (11, 0), "fraction_at_11": (11, FRAC_0_25),
    "ratio_8_5": (8, FRAC_0_5), "fraction_zero": (8, 0), "nint_12_after_zero": (12, 0),
}


@pytest.fixture(scope="module")
def apb_ranges(image):
    return run(image, "apb_ranges")


@pytest.mark.parametrize("name", list(REFUSED_WRITES))
def test_out_of_range_write_is_refused(apb_ranges, name):
    figures = apb_ranges
    assert figures[f"{name}_pslverr"] == 1 and figures[f"{name}_pready"] == 1
    assert figures[f"{name}_changed"] == 0 and figures[f"{name}_ref_changed"] == 0
    assert (figures[f"{name}_nint"], figures[f"{name}_fraction"]) == REFUSED_WRITES[name]


@pytest.mark.parametrize("name", list(ACCEPTED_WRITES))
def test_in_range_write_is_taken(apb_ranges, name):
    figures = apb_ranges
    assert figures[f"{name}_pslverr"] == 0 and figures[f"{name}_pready"] == 1
    assert figures[f"{name}_changed"] >= 1 and figures[f"{name}_ref_changed"] == 1
    assert (figures[f"{name}_nint"], figures[f"{name}_fraction"]) == ACCEPTED_WRITES[name]


def test_pslverr_only_in_the_access_phase(apb_ranges):
    # sampled every nanosecond, and every read's response
    assert apb_ranges["stray_errors"] == 0
    assert apb_ranges["read_errors"] == 0


@pytest.mark.parametrize("nint, frac, unit, half", [(8, FRAC_0_5, 1, 4), (8, 0, 0, 4)], ids=["8.5", "8.0"])
def test_ratio_in_one_word_reaches_unit_half_and_seed_together(image, nint, frac, unit, half):
    # 10.25 never gives the word 8, so the first 8 is the new sequence's seed word
    figures = run(image, "ratio_in_lock", nint=10, frac=FRAC_0_25, write_mode=0, new_nint=nint,
                  new_frac=frac)
    assert figures["locked_before"] == 1
    assert figures["first_word"] > 0
    assert figures["unit_offset"] == 0 and figures["half_offset"] == 0
    assert figures["mixed_periods"] == 0
    assert abs(figures["new_mean"] - (nint + frac / 65536)) <= 1 / 64
    assert figures["unit"] == unit and figures["half"] == half
    assert 0 < figures["relock_ns"] < 10000
    assert figures["preset_rises"] == 1 and figures["trim_entries"] == 0 and figures["trim_change"] == 0
    assert figures["locked"] == 1 and figures["calfail"] == 0 and figures["lol_rises"] == 0
    assert abs(figures["band_error_pct"]) <= 0.4


def test_ratio_as_nint_then_fraction_relocks(image):
    figures = run(image, "ratio_in_lock", nint=10, frac=FRAC_0_25, write_mode=1, new_nint=8,
                  new_frac=FRAC_0_5)
    assert 0 < figures["relock_ns"] < 10000
    assert figures["trim_entries"] == 0 and figures["trim_change"] == 0
    assert figures["locked"] == 1 and figures["calfail"] == 0
    assert figures["unit"] == 1 and figures["half"] == 4
    assert abs(figures["band_error_pct"]) <= 0.4


def test_small_ratio_change_is_held_by_the_tracker(image):
    # 10.25 to 10.27 is 0.2 %, inside the tracker's 1/256
    figures = run(image, "ratio_in_lock", nint=10, frac=FRAC_0_25, write_mode=2, new_nint=10, new_frac=17695)
    assert figures["relock_ns"] == 0
    assert figures["preset_rises"] == 0 and figures["search_seen"] == 0
    assert figures["locked_falls"] == 0 and figures["lol_rises"] == 0
    assert figures["locked"] == 1 and figures["calfail"] == 0


def test_larger_ratio_change_searches_again(image):
    # 10.25 to 10.35 is 1 %, beyond the tracker
    figures = run(image, "ratio_in_lock", nint=10, frac=FRAC_0_25, write_mode=2, new_nint=10, new_frac=22938)
    assert figures["preset_rises"] == 1 and figures["search_seen"] == 1
    assert 0 < figures["relock_ns"] < 10000
    assert figures["trim_entries"] == 0 and figures["trim_change"] == 0
    assert figures["locked"] == 1 and figures["calfail"] == 0
    assert abs(figures["band_error_pct"]) <= 0.4
