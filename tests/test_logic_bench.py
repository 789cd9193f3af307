"""The logic bench's judging code, and the model's logic case on the design-value fit."""

import pathlib
import subprocess

import pytest

from bench.logic import run as bench

ROOT = pathlib.Path(__file__).resolve().parent.parent
DESIGN_FIT = ROOT / "tests" / "cases" / "model" / "fit_tt_design.txt"
MODEL_SOURCES = sorted((ROOT / "model").glob("*.cpp")) + sorted((ROOT / "model").glob("*.h")) + sorted(
    (ROOT / "rtl").glob("*.sv"))


def status(state, locked=0, lol=0, lor=0, calfail=0, ref_ok=1):
    return state << 8 | ref_ok << 4 | calfail << 3 | lor << 2 | lol << 1 | locked


def small_fit():
    """Four ranges of 256 codes, range r running 0.6 + 0.2 r GHz at cap 0 and 0.4 GHz slower at 255."""
    fit = {f"band_hz.{r}": [(0.6e9 + 0.2e9 * r) - 0.4e9 * c / 255 for c in range(256)] for r in range(4)}
    return fit


def cold_record(**changes):
    figures = {"locked": 1, "calfail": 0, "outcome_us": 8.4, "trim": 50, "range": 3, "cap": 0,
               "read_after_status": status(6, locked=1), "read_after_trimcode": 50,
               "read_after_bandcode": 3 << 8 | 0}
    figures.update(changes)
    return figures


# output parsing

def test_output_parses_figures_and_comments():
    figures = bench.parse_output("# loop model\nlocked = 1\nlor_periods = 9.51\n\n# cpu 0.01 s\n")
    assert figures == {"locked": 1.0, "lor_periods": 9.51}


@pytest.mark.parametrize("text", [
    "locked = 1\nsegmentation fault\n",
    "locked = yes\n",
    "locked = nan\n",
    "locked = 1\nlocked = 0\n",
    "# only comments\n",
    "",
])
def test_garbled_output_fails(text):
    with pytest.raises(bench.ModelOutputError):
        bench.parse_output(text)


def test_status_word_fields():
    fields = bench.status_fields(0x611)
    assert fields == {"locked": 1, "lol": 0, "lor": 0, "calfail": 0, "ref_ok": 1, "state": 6}
    fields = bench.status_fields(0x104)
    assert fields["lor"] == 1 and fields["state"] == 1 and fields["locked"] == 0
    assert bench.status_fields(0x708)["calfail"] == 1
    with pytest.raises(bench.ModelOutputError):
        bench.status_fields(-1)


# band placement

def test_expected_band_picks_nearest_range_and_cap():
    fit = small_fit()
    # 1.01 GHz: range 3 runs 1.2 - 0.4 * 128/255 = 0.9992 GHz at cap 128, the nearest,
    # and reaches 1.01 GHz at cap 121.1
    ranges, best = bench.expected_band(fit, 10.1)
    assert ranges == [3]
    assert best[3] == 121
    # two ranges within one 16-period count (6.25 MHz) of each other are both fair
    fit["band_hz.2"][128] = fit["band_hz.3"][128] - 2e6
    assert bench.expected_band(fit, 10.0)[0] == [2, 3]
    fit["band_hz.2"][128] = fit["band_hz.3"][128] + 2e6
    assert bench.expected_band(fit, 10.0)[0] == [2, 3]


@pytest.mark.parametrize("nearer", [40, 41])
def test_expected_band_takes_the_nearer_of_two_codes(nearer):
    fit = small_fit()
    target = 10.1 * bench.FREF
    other = 81 - nearer
    fit["band_hz.3"][nearer] = target + 0.05e6
    fit["band_hz.3"][other] = target - 0.1e6
    assert bench.expected_band(fit, 10.1)[1][3] == nearer


def test_exact_ratio_rounds_to_the_fraction():
    assert bench.exact_ratio(9.53) == 9 + round(0.53 * 65536) / 65536
    assert bench.exact_ratio(8.0) == 8.0


# judges

def test_cold_start_passes():
    fit = small_fit()
    _, best = bench.expected_band(fit, 10.0)
    assert bench.judge_cold_start(cold_record(cap=best[3], read_after_bandcode=3 << 8 | best[3]), fit, 10.0) == []


@pytest.mark.parametrize("changes, problem", [
    ({"locked": 0, "read_after_status": status(4)}, "no lock"),
    ({"calfail": 1}, "calfail"),
    ({"outcome_us": 10.5}, "lock after"),
    ({"range": 2, "read_after_bandcode": 2 << 8}, "range 2"),
    ({"read_after_status": status(5, locked=0)}, "STATE"),
    ({"read_after_status": status(6, locked=1, lor=1)}, "LOR"),
    ({"read_after_trimcode": 49}, "TRIM register"),
])
def test_cold_start_fails_each_expectation(changes, problem):
    fit = small_fit()
    _, best = bench.expected_band(fit, 10.0)
    record = cold_record(cap=best[3], read_after_bandcode=3 << 8 | best[3])
    record.update(changes)
    problems = bench.judge_cold_start(record, fit, 10.0)
    assert any(problem in text for text in problems), problems


@pytest.mark.parametrize("offset, passes", [(1, True), (-1, True), (2, False), (-2, False)])
def test_cold_start_cap_within_one_code(offset, passes):
    fit = small_fit()
    _, best = bench.expected_band(fit, 10.0)
    cap = best[3] + offset
    record = cold_record(cap=cap, read_after_bandcode=3 << 8 | cap)
    assert (bench.judge_cold_start(record, fit, 10.0) == []) == passes


def test_bandcode_with_range_and_cap_swapped_fails():
    fit = small_fit()
    _, best = bench.expected_band(fit, 10.0)
    record = cold_record(cap=best[3], read_after_bandcode=best[3] << 8 | 3)
    assert any("BANDCODE" in text for text in bench.judge_cold_start(record, fit, 10.0))


def test_missing_figure_fails():
    record = cold_record()
    del record["read_after_status"]
    with pytest.raises(bench.ModelOutputError):
        bench.judge_cold_start(record, small_fit(), 10.0)


def calfail_record(**changes):
    figures = {"locked": 0, "calfail": 1, "trim": 63, "range": 1, "cap": 128,
               "read_after_status": status(7, calfail=1)}
    figures.update(changes)
    return figures


def test_calfail_judge():
    assert bench.judge_calfail(calfail_record()) == []
    assert bench.judge_calfail(calfail_record(calfail=0))
    assert bench.judge_calfail(calfail_record(locked=1))
    assert bench.judge_calfail(calfail_record(read_after_status=status(7)))
    assert bench.judge_calfail(calfail_record(read_after_status=status(1, calfail=1)))


def dropout_record(**changes):
    figures = {"read_during_status": status(3, lor=1), "read_holdover_status": status(8, lor=1),
               "locked": 1, "calfail": 0, "outcome_us": 22.7, "trim": 50, "range": 3, "cap": 82,
               "read_after_status": status(6, locked=1), "read_after_trimcode": 50,
               "read_after_bandcode": 3 << 8 | 82, "lor_periods": 9.6, "hold_during": 1,
               "lor_rise_us": 10.5, "lor_fall_us": 20.76, "search_us": 20.79, "lor_rises": 1}
    figures.update(changes)
    return figures


def test_dropout_judge():
    assert bench.judge_dropout(dropout_record(), "cap") == []
    calfail = dropout_record(locked=0, calfail=1, read_after_status=status(7, calfail=1))
    assert bench.judge_dropout(calfail, "cap") == []
    assert bench.judge_dropout(dropout_record(), "range")
    assert bench.judge_dropout(dropout_record(read_during_status=status(3)), "cap")
    assert bench.judge_dropout(dropout_record(locked=0), "cap")
    assert bench.judge_dropout(dropout_record(locked=1, calfail=1), "cap")
    assert bench.judge_dropout(dropout_record(read_after_status=status(8, lor=1)), "cap")


def test_locked_dropout_judge():
    record = dropout_record(read_during_status=status(6, lor=1))
    assert bench.judge_locked_dropout(record) == []


@pytest.mark.parametrize("changes, problem", [
    ({"lor_periods": 16.5}, "lor after"),
    ({"lor_periods": -1}, "lor after"),
    ({"hold_during": 0}, "hold low"),
    ({"read_holdover_status": status(6, lor=1)}, "read_holdover"),
    ({"lor_fall_us": 19.0, "search_us": 19.1}, "holdover of"),
    ({"search_us": 15.0}, "before the holdover ended"),
    ({"lor_fall_us": -1}, "never fell"),
    ({"locked": 0, "calfail": 1, "read_after_status": status(7, calfail=1)}, "no relock"),
    ({"outcome_us": 31.0}, "relock"),
    ({"lor_rises": 2}, "lor rises"),
])
def test_locked_dropout_fails_each_expectation(changes, problem):
    record = dropout_record(read_during_status=status(6, lor=1))
    record.update(changes)
    problems = bench.judge_locked_dropout(record)
    assert any(problem in text for text in problems), problems


def hold_record(**changes):
    figures = {"locked": 1, "calfail": 0, "held_us": 250, "lol_rises": 0, "lor_rises": 0, "locked_falls": 0,
               "calfail_rises": 0, "xor_margin_ps": 366.0, "read_after_status": status(6, locked=1)}
    figures.update(changes)
    return figures


@pytest.mark.parametrize("changes", [
    {"locked": 0}, {"held_us": 199}, {"lol_rises": 1}, {"lor_rises": 1}, {"locked_falls": 1},
    {"calfail_rises": 1}, {"read_after_status": status(6, locked=1, lol=1)},
])
def test_hold_fails_each_expectation(changes):
    assert bench.judge_hold(hold_record(), 200) == []
    assert bench.judge_hold(hold_record(**changes), 200)


def test_ramp_needs_a_margin():
    assert bench.judge_ramp(hold_record(xor_margin_ps=0.0), 200) == []
    assert bench.judge_ramp(hold_record(xor_margin_ps=-0.5), 200)


def ratio_record(fit, ratio, **changes):
    _, best = bench.expected_band(fit, ratio)
    figures = {"first_locked": 1, "first_lock_us": 8.4, "falls_before_write": 0, "locked_fell": 1, "locked": 1,
               "calfail": 0, "calfail_rises": 0, "relock_us": 8.12, "trim": 50, "range": 3, "cap": best[3],
               "read_after_status": status(6, locked=1), "read_after_trimcode": 50,
               "read_after_bandcode": 3 << 8 | best[3]}
    figures.update(changes)
    return figures


def test_ratio_change_passes():
    fit = small_fit()
    assert bench.judge_ratio_change(ratio_record(fit, 10.1), fit, 10.1) == []
    # a change that the tracker holds needs no relock
    assert bench.judge_ratio_change(ratio_record(fit, 10.1, locked_fell=0, relock_us=0), fit, 10.1) == []


@pytest.mark.parametrize("changes, problem", [
    ({"first_locked": 0}, "no lock before"),
    ({"falls_before_write": 1}, "lock lost before"),
    ({"calfail": 1}, "calfail"),
    ({"calfail_rises": 1}, "calfail"),
    ({"locked": 0, "read_after_status": status(3)}, "no lock after"),
    ({"relock_us": 10.2}, "after the new ratio"),
    ({"range": 2, "read_after_bandcode": 2 << 8}, "range 2"),
    ({"read_after_status": status(6, locked=1, calfail=1)}, "CALFAIL"),
    ({"read_after_trimcode": 51}, "TRIM register"),
])
def test_ratio_change_fails_each_expectation(changes, problem):
    fit = small_fit()
    record = ratio_record(fit, 10.1)
    record.update(changes)
    problems = bench.judge_ratio_change(record, fit, 10.1)
    assert any(problem in text for text in problems), problems


@pytest.mark.parametrize("offset, passes", [(1, True), (-2, False), (2, False)])
def test_ratio_change_judges_the_band_of_the_new_ratio(offset, passes):
    fit = small_fit()
    _, best = bench.expected_band(fit, 10.1)
    cap = best[3] + offset
    record = ratio_record(fit, 10.1, cap=cap, read_after_bandcode=3 << 8 | cap)
    assert (bench.judge_ratio_change(record, fit, 10.1) == []) == passes
    # the old ratio's best code is not the new one's
    assert bench.judge_ratio_change(ratio_record(fit, 10.1), fit, 9.0)


def test_ratio_case_is_last_and_keeps_the_other_draws():
    cases = bench.all_cases()
    assert cases[-1].name == "ratio_10.25_to_8.5_in_lock"
    assert "new_ratio=8.5" in cases[-1].arguments
    assert len({case.name for case in cases}) == len(cases) == 44


def test_judge_case_turns_garbled_or_short_output_into_a_failure():
    case = bench.Case("cold", [], "", lambda figures, fit: bench.judge_calfail(figures), bench.got_start)
    passed, got = bench.judge_case(case, "calfail = 1\nlocked = 0\nread_after_status = 1800\n", {})
    assert passed, got
    passed, got = bench.judge_case(case, "calfail = 1\nlocked = 0\n", {})
    assert not passed and "no verdict" in got
    passed, got = bench.judge_case(case, "calfail = 1\nlocked = 0\nread_after_status\n", {})
    assert not passed and "no verdict" in got


# fit variants

def test_garbled_fit_fails(tmp_path):
    path = tmp_path / "fit.txt"
    path.write_text("corner = tt\nvdd 1.8\n")
    with pytest.raises(bench.MeasureError):
        bench.read_fit(path)
    path.write_text("corner = tt\nvdd = 1.8 volts\n")
    with pytest.raises(bench.MeasureError):
        bench.read_fit(path)


def test_fit_variant_replaces_each_key_once():
    text = "corner = tt\nvdd = 1.8\n# vdd = 3\ntemp_c = 27\n"
    assert bench.fit_variant(text, {"vdd": "1.7"}) == "corner = tt\nvdd = 1.7\n# vdd = 3\ntemp_c = 27\n"
    with pytest.raises(bench.MeasureError):
        bench.fit_variant(text, {"vlo": "0.3"})
    with pytest.raises(bench.MeasureError):
        bench.fit_variant(text + "vdd = 1.9\n", {"vdd": "1.7"})


def test_variant_fits_put_targets_outside_and_the_replica_stuck(tmp_path):
    paths = bench.variant_fits(tmp_path, DESIGN_FIT)
    slow = bench.bands(bench.read_fit(paths["bands_slow"]))
    fast = bench.bands(bench.read_fit(paths["bands_fast"]))
    assert max(max(table) for table in slow) < 12.0 * bench.FREF
    assert min(min(table) for table in fast) > 8.0 * bench.FREF
    law = bench.read_fit(DESIGN_FIT)["trim_law"]
    assert bench.read_fit(paths["replica_fast"])["rccal_threshold"][0] > max(law)
    assert bench.read_fit(paths["replica_slow"])["rccal_threshold"][0] < min(law)


# the model's logic case on the design fit

@pytest.fixture(scope="module")
def model():
    if not bench.MODEL.is_file():
        pytest.fail("build/model/synth_model is missing; build it with `make model`")
    built = bench.MODEL.stat().st_mtime
    stale = [path.name for path in MODEL_SOURCES if path.stat().st_mtime > built]
    if stale:
        pytest.fail(f"build/model/synth_model is older than {', '.join(stale)}; rebuild it with `make model`")
    return bench.MODEL


def logic(model, *arguments, fit=DESIGN_FIT, extra=()):
    result = subprocess.run([str(model), "--fit", str(fit), *extra, "logic", *arguments], capture_output=True,
                            text=True, timeout=120, cwd=ROOT)
    assert result.returncode == 0, result.stdout + result.stderr
    return bench.parse_output(result.stdout)


def test_start_reads_agree_with_the_pins(model):
    figures = logic(model, "run=start", "ratio=10.25", "ref_delay_ns=3.7")
    assert figures["locked"] == 1 and figures["outcome_us"] < 10
    assert bench.status_fields(figures["read_after_status"])["state"] == bench.STATES["locked"]
    assert bench.judge_codes_read(figures) == []


@pytest.mark.parametrize("step", ["trim", "range", "cap", "centre", "tapen", "locked"])
def test_dropout_lands_in_its_step(model, step):
    figures = logic(model, "run=dropout", "ratio=10.25", "ref_delay_ns=3.7", f"step={step}", "level=low",
                    "drop_us=2", "resume_phase=0.25")
    assert figures["window_begin_us"] <= figures["drop_start_us"] < figures["window_end_us"]
    assert bench.status_fields(figures["read_during_status"])["state"] == bench.STATES[step]
    # the gap between ref edges is the dropout plus the resumption phase
    assert figures["resume_us"] - figures["drop_start_us"] == pytest.approx(2.0025, abs=1e-9)


def test_dropout_level_sets_the_counted_edge(model):
    # refin's duty is 0.5, so the last fall comes half a period after the last rise
    arguments = ["run=dropout", "ratio=10.25", "ref_delay_ns=3.7", "step=locked", "drop_us=2", "resume_phase=0"]
    high = logic(model, *arguments, "level=high")
    low = logic(model, *arguments, "level=low")
    assert high["lor_periods"] - low["lor_periods"] == pytest.approx(0.5, abs=1e-9)
    assert high["lor_rise_us"] == low["lor_rise_us"]


def test_replica_stuck_ends_in_calfail(model, tmp_path):
    fit = tmp_path / "fit.txt"
    fit.write_text(bench.fit_variant(DESIGN_FIT.read_text(), {"rccal_threshold": "10"}))
    figures = logic(model, "run=start", "ratio=10.25", "ref_delay_ns=3.7", fit=fit)
    assert bench.judge_calfail(figures) == []
    assert figures["outcome_us"] < 1


def test_ramp_reports_both_ends(model, tmp_path):
    fit = bench.read_fit(DESIGN_FIT)
    hot = tmp_path / "hot.txt"
    table = bench.bands(fit)
    low, high = min(min(row) for row in table), max(max(row) for row in table)
    hot.write_text(bench.fit_variant(DESIGN_FIT.read_text(),
                                     {**bench.mapped_bands(fit, 0.99 * low, 0.99 * high), "temp_c": "125"}))
    figures = logic(model, "run=hold", "ratio=9.5", "ref_delay_ns=3.7", "hold_us=60",
                    extra=("--fit2", str(hot), "--ramp-us", "50"))
    assert figures["band_end_hz"] / figures["band_start_hz"] == pytest.approx(0.99, rel=1e-9)
    assert bench.judge_ramp(figures, 60) == []


def test_ratio_in_lock_searches_again_with_the_trim_kept(model):
    figures = logic(model, "run=ratio", "ratio=10.25", "new_ratio=8.5", "ref_delay_ns=3.7")
    assert figures["locked_fell"] == 1 and 0 < figures["relock_us"] < 10
    assert figures["write_us"] < figures["search_us"] < figures["write_us"] + 0.5
    assert figures["trim_changes"] == 0
    assert figures["unit"] == 1 and figures["half"] == 4
    assert bench.judge_ratio_change(figures, bench.read_fit(DESIGN_FIT), 8.5) == []


def test_small_ratio_in_lock_is_held(model):
    figures = logic(model, "run=ratio", "ratio=10.25", "new_ratio=10.27", "ref_delay_ns=3.7")
    assert figures["locked_fell"] == 0 and figures["relock_us"] == 0
    assert figures["search_us"] == -1 and figures["lol_rises"] == 0


def test_ratio_to_12_is_written_fraction_first(model):
    figures = logic(model, "run=ratio", "ratio=11.5", "new_ratio=12.0", "ref_delay_ns=3.7")
    assert figures["locked"] == 1 and figures["calfail"] == 0
    assert figures["unit"] == 4 and figures["half"] == 6


def test_hold_ending_before_the_ramp_fails(model):
    result = subprocess.run([str(model), "--fit", str(DESIGN_FIT), "--fit2", str(DESIGN_FIT), "--ramp-us", "100",
                             "logic", "run=hold", "ratio=9.5", "ref_delay_ns=3.7", "hold_us=20"],
                            capture_output=True, text=True, timeout=120, cwd=ROOT)
    assert result.returncode != 0 and "ramp" in result.stderr


@pytest.mark.parametrize("arguments", [
    ["run=start", "ratio=10.25"],
    ["run=start", "ratio=10.25", "ref_delay_ns=3.7", "colour=red"],
    ["run=walk", "ratio=10.25", "ref_delay_ns=3.7"],
    ["run=dropout", "ratio=10.25", "ref_delay_ns=3.7", "step=sleep", "level=low", "drop_us=2", "resume_phase=0"],
    ["run=dropout", "ratio=10.25", "ref_delay_ns=3.7", "step=cap", "level=middle", "drop_us=2", "resume_phase=0"],
    ["run=dropout", "ratio=10.25", "ref_delay_ns=3.7", "step=cap", "level=low", "drop_us=2", "resume_phase=1"],
    ["run=ratio", "ratio=10.25", "new_ratio=10.25", "ref_delay_ns=3.7"],
    ["run=ratio", "ratio=10.25", "new_ratio=12.5", "ref_delay_ns=3.7"],
    ["run=ratio", "ratio=10.25", "ref_delay_ns=3.7"],
])
def test_bad_arguments_fail(model, arguments):
    result = subprocess.run([str(model), "--fit", str(DESIGN_FIT), "logic", *arguments], capture_output=True,
                            text=True, timeout=120, cwd=ROOT)
    assert result.returncode != 0 and result.stderr.startswith("synth_model:")
