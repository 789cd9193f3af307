import math
import pathlib

import numpy as np
import pytest

from bench.model import fit
from measure import tuning_port as port_measure
from measure.detector import Detector
from measure.waveform import MeasureError

CASES = pathlib.Path(__file__).resolve().parent / "cases"
VMID = 0.45


def tuning(k1, k2, f_mid=1.0e9, voltages=(0.36, VMID, 0.54)):
    return [(v, f_mid * (1 + k1 * (v - VMID) + k2 * (v - VMID) ** 2)) for v in voltages]


# k1 and k2 from three points
def test_gain_terms_known_answer():
    k1, k2 = fit.gain_terms(tuning(0.074, 0.031), VMID)
    assert k1 == pytest.approx(0.074, abs=1e-9)
    assert k2 == pytest.approx(0.031, abs=1e-9)


def test_gain_terms_negative_curvature_and_point_order():
    points = tuning(0.09, -0.2)
    forward = fit.gain_terms(points, VMID)
    backward = fit.gain_terms(points[::-1], VMID)
    assert forward == pytest.approx((0.09, -0.2), abs=1e-9)
    assert backward == pytest.approx(forward, abs=1e-12)


def test_gain_terms_uneven_window():
    k1, k2 = fit.gain_terms(tuning(0.07, 0.05, voltages=(0.30, VMID, 0.52)), VMID)
    assert (k1, k2) == pytest.approx((0.07, 0.05), abs=1e-9)


@pytest.mark.parametrize("points", [
    tuning(0.07, 0.0)[:2],
    [(0.36, 1.0e9), (VMID, 0.99e9), (0.54, 1.01e9)],
    [(0.36, 0.99e9), (0.40, 1.0e9), (0.54, 1.01e9)],
    [(0.36, float("nan")), (VMID, 1.0e9), (0.54, 1.01e9)],
    [(0.36, "fast"), (VMID, 1.0e9), (0.54, 1.01e9)],
    [(0.36, -1.0), (VMID, 1.0e9), (0.54, 1.01e9)],
])
def test_gain_terms_garbled_points_fail(points):
    with pytest.raises(MeasureError):
        fit.gain_terms(points, VMID)


# trim law and threshold
def designed_resistance():
    codes = np.arange(64)
    return 150 + 1 / (1 / 1000 + (63 - codes) / 5110)


def test_trim_law_known_answer():
    resistance = designed_resistance()
    law = fit.trim_law(resistance, 50, 100.0)
    assert law[50] == pytest.approx(1.0, abs=1e-12)
    assert law[0] == pytest.approx((150 + 1 / (1 / 1000 + 63 / 5110) + 100) / (resistance[50] + 100), rel=1e-12)
    assert law[63] == pytest.approx(1250 / (resistance[50] + 100), rel=1e-12)
    step = (250 + 1 / (1 / 1000 + 12 / 5110)) / (250 + 1 / (1 / 1000 + 13 / 5110))
    assert law[51] / law[50] == pytest.approx(step, rel=1e-12)


def test_trim_law_untrimmed_part_narrows_the_span():
    resistance = designed_resistance()
    bare = fit.trim_law(resistance, 50, 0.0)
    with_switch = fit.trim_law(resistance, 50, 400.0)
    assert bare[63] - 1 == pytest.approx((1150 - resistance[50]) / resistance[50], rel=1e-12)
    assert with_switch[63] - 1 == pytest.approx((1150 - resistance[50]) / (resistance[50] + 400), rel=1e-12)


def test_threshold_lies_between_the_code_and_the_next():
    law = fit.trim_law(designed_resistance(), 50, 100.0)
    threshold = fit.rccal_threshold(law, 50)
    assert law[50] < threshold < law[51]
    assert threshold == pytest.approx((law[50] + law[51]) / 2, abs=1e-12)
    # the search's rule: rcslow is set above the threshold, so 50 is the slowest code that reads fast
    slow = law > threshold
    assert not slow[:51].any() and slow[51:].all()


@pytest.mark.parametrize("arguments", [
    (designed_resistance()[::-1], 50, 100.0),
    (designed_resistance()[:63], 50, 100.0),
    (designed_resistance(), 64, 100.0),
    (designed_resistance(), True, 100.0),
    (designed_resistance(), 50, -100.0),
    (designed_resistance(), 50, float("nan")),
    (np.full(64, float("nan")), 50, 100.0),
    (designed_resistance() - 400.0, 50, 100.0),
    (["a"] * 64, 50, 100.0),
])
def test_trim_law_garbled_input_fails(arguments):
    with pytest.raises(MeasureError):
        fit.trim_law(*arguments)


def test_threshold_needs_a_slower_neighbour():
    law = fit.trim_law(designed_resistance(), 63, 100.0)
    with pytest.raises(MeasureError):
        fit.rccal_threshold(law, 63)
    with pytest.raises(MeasureError):
        fit.rccal_threshold(law[:40], 30)
    with pytest.raises(MeasureError):
        fit.rccal_threshold(law, 50)


# the fit file
def keys_and_comments():
    keys = {"corner": "tt", "vdd": 1.8, "trim_code": 50, "weights": [0.274, 0.452, 0.274],
            "tau_s": 1.466e-9, "mmd_load_edge": -1}
    comments = {name: f"run of {name}" for name in keys}
    return keys, comments


def test_write_fit_format(tmp_path):
    keys, comments = keys_and_comments()
    comments["droop_v_per_s"] = "droop_v_per_s is left out: the lock run never sets hold"
    path = tmp_path / "fit.txt"
    fit.write_fit(path, keys, comments, title="fit at tt")
    lines = path.read_text().splitlines()
    assert lines[0] == "# fit at tt"
    assert lines[1:] == [
        "# run of corner", "corner = tt",
        "# run of vdd", "vdd = 1.8",
        "# run of mmd_load_edge", "mmd_load_edge = -1",
        "# run of weights", "weights = 0.274 0.452 0.274",
        "# run of tau_s", "tau_s = 1.466e-09",
        "# run of trim_code", "trim_code = 50",
        "# droop_v_per_s is left out: the lock run never sets hold",
    ]


def test_write_fit_keeps_ten_digits(tmp_path):
    keys = {"fref_hz": 1e8, "centre_v": 0.45012366481234}
    path = tmp_path / "fit.txt"
    fit.write_fit(path, keys, {name: "a run" for name in keys})
    assert "centre_v = 0.4501236648" in path.read_text().splitlines()
    assert "fref_hz = 100000000" in path.read_text().splitlines()


@pytest.mark.parametrize("change", [
    {"bandwidth": 5.0},
    {"weights": [0.5, 0.5]},
    {"tau_s": float("nan")},
    {"tau_s": "1.4n"},
    {"trim_code": 50.0},
    {"trim_code": True},
    {"corner": "t t"},
    {"band_hz.0": [1e9] * 255},
    {"ring_white_l1m_dbc": -100.0},
])
def test_write_fit_refuses_garbled_keys(tmp_path, change):
    keys, comments = keys_and_comments()
    keys.update(change)
    comments.update({name: "a run" for name in change})
    with pytest.raises(MeasureError):
        fit.write_fit(tmp_path / "fit.txt", keys, comments)


def test_write_fit_needs_a_comment_for_every_key(tmp_path):
    keys, comments = keys_and_comments()
    del comments["tau_s"]
    with pytest.raises(MeasureError):
        fit.write_fit(tmp_path / "fit.txt", keys, comments)
    comments["tau_s"] = "two\nlines"
    with pytest.raises(MeasureError):
        fit.write_fit(tmp_path / "fit.txt", keys, comments)
    comments["tau_s"] = "ok"
    comments["noise"] = "a comment for no key"
    with pytest.raises(MeasureError):
        fit.write_fit(tmp_path / "fit.txt", keys, comments)


# band tables from the probe codes
def probes(scale=1.0):
    return {r: {code: scale * (1.0 + 0.3 * r) * 1e9 / (1 + code / 128) for code in (0, 64, 128, 192, 255)}
            for r in range(4)}


def test_band_table_interpolates_by_period_and_takes_the_preset_band():
    probed = probes()
    tables = fit.band_table(probed, 2, 100, 0.9e9)
    assert len(tables) == 4 and all(len(table) == 256 for table in tables.values())
    assert tables[1][64] == pytest.approx(probed[1][64], rel=1e-12)
    # the period is linear in the code here, so interpolation by period is exact
    assert tables[3][100] == pytest.approx(1.9e9 / (1 + 100 / 128), rel=1e-12)
    assert tables[2][100] == 0.9e9
    assert tables[2][99] == pytest.approx(1.6e9 / (1 + 99 / 128), rel=1e-12)


@pytest.mark.parametrize("arguments", [
    (probes(), 2, 100, 1.2e9),
    (probes(), 4, 100, 0.9e9),
    (probes(), 2, 256, 0.9e9),
    (probes(), 2, 100, float("nan")),
    ({r: probes()[r] for r in range(3)}, 2, 100, 0.9e9),
    ({**probes(), 1: {0: 1e9, 128: 0.5e9}}, 2, 100, 0.9e9),
    ({**probes(), 1: {0: 0.5e9, 64: 0.6e9, 128: 0.7e9, 192: 0.8e9, 255: 0.9e9}}, 2, 100, 0.9e9),
])
def test_band_table_garbled_input_fails(arguments):
    with pytest.raises(MeasureError):
        fit.band_table(*arguments)


# capacitors read from the netlist
def test_node_capacitors_read_mims_and_wires():
    text = (CASES / "fit_cells.spice").read_text()
    assert fit.node_capacitors(text, "xorcomb", "sum") == ([(14.0, 14.0)], [pytest.approx(10e-15)])
    mims, plain = fit.node_capacitors(text, "mssf", "v1")
    assert mims == [(34.5, 34.5)] and plain == [pytest.approx(5e-15)]
    assert fit.node_capacitors(text, "mssf", "vctrl") == ([(24.3, 24.3)], [pytest.approx(10e-15)])


def test_switch_devices_are_copied_on_between_the_two_nodes():
    text = (CASES / "fit_cells.spice").read_text()
    lines = fit.switch_devices(text, "mssf", ("v1", "sum"))
    assert lines == [
        "xs1ncopy one vddd two 0 sky130_fd_pr__nfet_01v8 w=10 l=0.15",
        "xs1pcopy two 0 one vddd sky130_fd_pr__pfet_01v8 w=20 l=0.15",
    ]
    with pytest.raises(MeasureError):
        fit.switch_devices(text, "mssf", ("v1", "vctrl"))


def test_node_capacitors_missing_cell_or_garbled_size_fails():
    text = (CASES / "fit_cells.spice").read_text()
    with pytest.raises(MeasureError):
        fit.node_capacitors(text, "nonov", "ph1")
    with pytest.raises(MeasureError):
        fit.node_capacitors(text.replace("w=14 l=14", "w=14 l=14 m=2"), "xorcomb", "sum")
    with pytest.raises(MeasureError):
        fit.node_capacitors(text.replace("10f", "ten"), "xorcomb", "sum")


# delay-line setup from the swept margins
def test_setup_boundary_known_answer_in_any_order():
    margins = np.array([-60, -40, -20, 0, 20]) * 1e-12
    taken = margins > -30e-12
    assert fit.setup_boundary(margins, taken) == pytest.approx((-30e-12, 20e-12))
    order = np.array([3, 0, 4, 1, 2])
    assert fit.setup_boundary(margins[order], taken[order]) == pytest.approx((-30e-12, 20e-12))


@pytest.mark.parametrize("taken", [[True] * 5, [False] * 5, [False, True, False, True, True]])
def test_setup_boundary_refuses_a_sweep_without_one_boundary(taken):
    with pytest.raises(MeasureError):
        fit.setup_boundary(np.array([-60, -40, -20, 0, 20]) * 1e-12, taken)


def test_setup_boundary_refuses_unpaired_input():
    with pytest.raises(MeasureError):
        fit.setup_boundary([1e-12, 2e-12], [True])


# the divider's sampling edge
def divider(words_at_edges, edge, first=10, cycles=8):
    """Launch edges of an ideal divider that takes its word on edge, counted as the model counts it."""
    launches = [12]
    length = first
    while len(launches) <= cycles:
        start = launches[-1]
        if edge <= 0:
            length = words_at_edges[start + edge]
        launches.append(start + length)
        if edge >= 1:
            length = words_at_edges[start + edge]
    return np.array(launches)


def word_record(count=200, period=1e-9):
    words = [int(word) for word in np.random.default_rng(7).choice((9, 10, 11, 12), size=count)]
    vco = period * np.arange(count)
    changes = list(vco[1:] - period / 2)
    return vco, changes, words[1:], words


@pytest.mark.parametrize("edge", [-1, -2, -5, 0, 1, 3])
def test_load_edge_known_answer(edge):
    vco, changes, words, at_edges = word_record()
    launches = divider(at_edges, edge)
    assert fit.load_edge(launches, vco, changes, words, first_word=at_edges[0]) == edge


def test_load_edge_refuses_a_record_two_edges_explain():
    vco, changes, _, _ = word_record()
    constant = [10] * len(changes)
    launches = 12 + 10 * np.arange(8)
    with pytest.raises(MeasureError):
        fit.load_edge(launches, vco, changes, constant, first_word=10)


def test_load_edge_refuses_lengths_no_edge_explains():
    vco, changes, words, _ = word_record()
    with pytest.raises(MeasureError):
        fit.load_edge(12 + 13 * np.arange(8), vco, changes, words, first_word=10)


# nonov timing from its waveforms
def phases(delay, gap, ph2_delay=None, period=10e-9, step=1e-12, periods=6):
    ph2_delay = delay if ph2_delay is None else ph2_delay
    time = np.arange(0, periods * period, step)
    phase = np.mod(time, period)
    high = period / 2
    ref = (phase < high).astype(float)
    ph1 = ((phase >= delay + gap) & (phase < high + delay)).astype(float)
    ph2 = ((phase >= high + delay + gap) | (phase < ph2_delay)).astype(float)
    return time, 1.8 * ref, 1.8 * ph1, 1.8 * ph2


def test_nonov_timing_known_answer():
    time, ref, ph1, ph2 = phases(0.15e-9, 0.2e-9, ph2_delay=0.1e-9)
    timing = fit.nonov_timing(time, ref, ph1, ph2, 1.8, 10e-9, 55e-9)
    assert timing["delay"] == pytest.approx(0.15e-9, abs=2e-12)
    assert timing["gap"] == pytest.approx(0.2e-9, abs=2e-12)
    assert timing["ph1_to_ph2"] == pytest.approx(0.2e-9, abs=2e-12)
    assert timing["ph2_to_ph1"] == pytest.approx(0.25e-9, abs=2e-12)


def test_nonov_timing_swapped_phases_fail():
    time, ref, ph1, ph2 = phases(0.15e-9, 0.2e-9)
    with pytest.raises(MeasureError):
        fit.nonov_timing(time, ref, ph2, ph1, 1.8, 10e-9, 55e-9)


# the detector fit recovers a twin's own parameters
def test_fit_detector_recovers_known_parameters():
    nonov = {"delay": 0.15e-9, "gap": 0.2e-9}
    truth = Detector(vdd=1.8, tau=1.45e-9, c0_share=0.15, share_z=0.31, xor_delay=0.62e-9,
                     nonov_delay=0.15e-9, nonov_gap=0.2e-9)
    stimulus = fit.SHORT_STIMULUS
    measured = fit.twin_figures(truth, VMID, stimulus)
    twin, figures = fit.fit_detector(measured, 1.8, VMID, 0.15, nonov, stimulus)
    assert twin.tau == pytest.approx(1.45e-9, rel=1e-3)
    assert twin.xor_delay == pytest.approx(0.62e-9, rel=1e-3)
    assert twin.share_z == pytest.approx(0.31, rel=1e-3)
    for name in fit.TARGETS:
        assert figures[name] == pytest.approx(measured[name], rel=1e-4)


def test_fit_detector_finds_the_drive_swing_from_the_large_step():
    nonov = {"delay": 0.19e-9, "gap": 0.33e-9}
    truth = Detector(vdd=1.06, tau=1.05e-9, c0_share=0.15, share_z=0.43, xor_delay=1.95e-9,
                     nonov_delay=0.19e-9, nonov_gap=0.33e-9)
    stimulus = fit.SHORT_STIMULUS
    measured = fit.twin_figures(truth, VMID, stimulus)
    twin, figures = fit.fit_detector(measured, 1.8, VMID, 0.15, nonov, stimulus)
    assert twin.vdd == pytest.approx(1.06, rel=0.01)
    assert figures["large"] == pytest.approx(measured["large"], abs=2e-3)
    for name in fit.TARGETS:
        assert figures[name] == pytest.approx(measured[name], rel=1e-4)

    # rail to rail, the same small step answers the large one 20 % stronger or more
    full, _ = fit.fit_detector({name: measured[name] for name in fit.TARGETS}, 1.8, VMID, 0.15, nonov,
                               stimulus._replace(large_period=None))
    assert full.vdd == 1.8
    assert fit.twin_figures(full, VMID, stimulus)["large"][0] > 1.2 * measured["large"][0]


def test_fit_detector_needs_the_large_step():
    nonov = {"delay": 0.15e-9, "gap": 0.2e-9}
    truth = Detector(vdd=1.8, tau=1.45e-9, c0_share=0.15, share_z=0.31, xor_delay=0.62e-9,
                     nonov_delay=0.15e-9, nonov_gap=0.2e-9)
    measured = fit.twin_figures(truth, VMID, fit.SHORT_STIMULUS)
    for garbled in (None, measured["large"][:2], np.full(fit.LARGE_PERIODS, np.nan)):
        broken = dict(measured)
        if garbled is None:
            del broken["large"]
        else:
            broken["large"] = garbled
        with pytest.raises(MeasureError):
            fit.fit_detector(broken, 1.8, VMID, 0.15, nonov, fit.SHORT_STIMULUS)


def test_large_response_reads_after_the_share():
    stimulus = fit.SHORT_STIMULUS
    samples = np.full(stimulus.periods, 0.45)
    samples[stimulus.large_period + 1:] = 0.45 + 0.1 * np.arange(1, stimulus.periods - stimulus.large_period)
    assert fit.large_response(samples, stimulus) == pytest.approx([0.1, 0.2, 0.3, 0.4])
    with pytest.raises(MeasureError):
        fit.large_response(samples[:stimulus.large_period + 2], stimulus)


# the tuning port's two poles
def port_response(delay, fast, slow, share, gain=1e6, period=1e-9, lead=5, cycles=50):
    starts = period * np.arange(-lead, cycles)
    stops = starts + period
    def integral(t, tau):
        run = np.clip(t - delay, 0, None)
        return run - tau * -np.expm1(-run / tau)
    shape = ((1 - share) * (integral(stops, fast) - integral(starts, fast))
             + share * (integral(stops, slow) - integral(starts, slow))) / period
    return starts + 60e-9, stops + 60e-9, gain * shape


def test_two_poles_known_answer():
    starts, stops, values = port_response(0.4e-9, 0.62e-9, 12e-9, 0.12)
    poles = port_measure.fit_two_poles(starts, stops, values, 60e-9)
    assert poles["delay_s"] == pytest.approx(0.4e-9, abs=30e-12)
    assert poles["tau_s"] == pytest.approx(0.62e-9, rel=0.1)
    assert poles["slow_tau_s"] == pytest.approx(12e-9, rel=0.1)
    assert poles["slow_share"] == pytest.approx(0.12, abs=0.01)
    assert poles["gain"] == pytest.approx(1e6, rel=0.01)
    assert poles["misfit"] < 0.01


def test_two_poles_tell_the_slow_part():
    one = port_measure.fit_two_poles(*port_response(0.4e-9, 0.62e-9, 12e-9, 0.0), 60e-9)
    assert one["slow_share"] < 0.05
    twice = port_measure.fit_two_poles(*port_response(0.4e-9, 0.62e-9, 6e-9, 0.24), 60e-9)
    assert twice["slow_tau_s"] == pytest.approx(6e-9, rel=0.1)
    assert twice["slow_share"] == pytest.approx(0.24, abs=0.01)


def test_two_poles_keep_a_single_slow_pole_whole():
    starts, stops, values = port_response(2.2e-9, 4.5e-9, 12e-9, 0.0)
    poles = port_measure.fit_two_poles(starts, stops, values, 60e-9, 6.7e-9, 9e-9)
    assert poles["slow_share"] <= 0.5
    assert poles["tau_s"] == pytest.approx(4.5e-9, rel=0.15)
    assert poles["misfit"] < fit.PORT_GRID_MISFIT


def test_two_poles_refuse_a_falling_frequency():
    starts, stops, values = port_response(0.4e-9, 0.62e-9, 12e-9, 0.12)
    with pytest.raises(MeasureError):
        port_measure.fit_two_poles(starts, stops, -values, 60e-9)
    values[20] = np.nan
    with pytest.raises(MeasureError):
        port_measure.fit_two_poles(starts, stops, values, 60e-9)


def test_fit_detector_refuses_a_falling_gain():
    nonov = {"delay": 0.15e-9, "gap": 0.2e-9}
    measured = {"centre_v": 0.45, "kpd_v_per_s": -0.46e9, "pole_z": 0.41}
    with pytest.raises(MeasureError):
        fit.fit_detector(measured, 1.8, VMID, 0.15, nonov, fit.SHORT_STIMULUS)


def test_fit_detector_refuses_figures_it_cannot_reach():
    nonov = {"delay": 0.15e-9, "gap": 0.2e-9}
    measured = {"centre_v": 1.75, "kpd_v_per_s": 5e9, "pole_z": 0.41}
    with pytest.raises(MeasureError):
        fit.fit_detector(measured, 1.8, VMID, 0.15, nonov, fit.SHORT_STIMULUS)


# the pole bench's tap source
def test_tap_source_follows_the_pole_bench():
    from bench.mssf import pole
    bench_part = fit.BENCH_STIMULUS._replace(periods=pole.PERIODS, large_period=None)
    assert fit.tap_pwl(1.8, bench_part) == pole.tap_pwl(1.8)
    assert fit.tap_pwl(1.8, fit.BENCH_STIMULUS) != pole.tap_pwl(1.8)
    assert fit.tap_pwl(1.8, fit.SHORT_STIMULUS) != pole.tap_pwl(1.8)
    assert math.isclose(fit.SHORT_STIMULUS.preset_end, 20e-9)


def test_large_step_follows_the_small_one():
    from bench.mssf import pole
    for stimulus in (fit.BENCH_STIMULUS, fit.SHORT_STIMULUS):
        assert fit.tap_shift(stimulus, stimulus.step_period - 1) == 0
        assert fit.tap_shift(stimulus, stimulus.step_period) == pytest.approx(pole.STEP)
        assert fit.tap_shift(stimulus, stimulus.large_period - 1) == pytest.approx(pole.STEP)
        assert fit.tap_shift(stimulus, stimulus.large_period) == pytest.approx(1e-9)
        assert stimulus.large_period >= stimulus.step_period + pole.FIT
        assert stimulus.periods >= stimulus.large_period + 1 + fit.LARGE_PERIODS


# waveforms of the block runs, built from their edges
def trace(rises, falls, stop, vdd=1.8, ramp=20e-12, step=2e-12):
    """A clock through the given mid-rail edges, with linear ramps, on a fine time grid."""
    points = [(0.0, 0.0)]
    for instant, level in sorted([(t, vdd) for t in rises] + [(t, 0.0) for t in falls]):
        points += [(instant - ramp / 2, vdd - level), (instant + ramp / 2, level)]
    points.append((stop, points[-1][1]))
    times, levels = zip(*points)
    time = np.arange(0.0, stop, step)
    return time, np.interp(time, times, levels)


def dline_wave(period=1e-9, setup=-0.25e-9, rise_delay=0.352e-9, fall_delay=0.381e-9, drop_tap0=None):
    """An ideal delay line clocked on the vco pin's fall, with fbdiv swept as the run sweeps it."""
    cycles = 3 + 14 * 3 + 20
    stop = cycles * period
    vco_rises = 0.13e-9 + period * np.arange(cycles)
    vco_falls = vco_rises + period / 2
    margins = np.arange(-0.45e-9, 0.05e-9, 0.04e-9)
    fb_rises, fb_falls, tap_rises, tap_falls = [], [], [], []
    for pulse, margin in enumerate(margins):
        cycle = 3 + 3 * pulse
        rise = vco_falls[cycle] - margin
        fall = vco_rises[cycle + 2] + period / 4
        fb_rises.append(rise)
        fb_falls.append(fall)
        capture = vco_falls[cycle] if margin > setup else vco_falls[cycle + 1]
        tap_rises.append(capture + rise_delay)
        tap_falls.append(vco_falls[np.searchsorted(vco_falls, fall)] + fall_delay)
    wave = {}
    time, wave["v(vco)"] = trace(vco_rises, vco_falls, stop)
    _, wave["v(fbdiv)"] = trace(fb_rises, fb_falls, stop)
    for tap in range(3):
        shift = 8 * tap * period
        kept = [index for index in range(len(tap_rises))
                if tap_falls[index] + shift < stop and not (tap == 0 and index == drop_tap0)]
        _, wave[f"v(tap{tap})"] = trace([tap_rises[index] + shift for index in kept],
                                        [tap_falls[index] + shift for index in kept], stop)
    wave["time"] = time
    return wave, margins.size


def test_dline_figures_known_answer():
    wave, pulses = dline_wave(setup=-0.24e-9)
    figures = fit.dline_figures(wave, 1.8, 1e-9, pulses, 5e-9)
    assert figures["half"] == pytest.approx(0.5e-9, abs=1e-12)
    # the boundary lies between the sweep's margins of -0.25 and -0.21 ns
    assert figures["setup"] == pytest.approx(-0.23e-9 - 0.5e-9, abs=1e-12)
    assert figures["resolution"] == pytest.approx(0.04e-9, abs=1e-12)
    assert figures["rise"] == pytest.approx(0.352e-9 + 0.5e-9, abs=1e-12)
    assert figures["fall"] == pytest.approx(0.381e-9 + 0.5e-9, abs=1e-12)


def test_dline_figures_follow_the_clock_to_tap_delay():
    wave, pulses = dline_wave(rise_delay=0.2e-9, fall_delay=0.4e-9, setup=-0.1e-9)
    figures = fit.dline_figures(wave, 1.8, 1e-9, pulses, 5e-9)
    assert figures["rise"] == pytest.approx(0.7e-9, abs=1e-12)
    assert figures["fall"] == pytest.approx(0.9e-9, abs=1e-12)
    assert figures["setup"] == pytest.approx(-0.11e-9 - 0.5e-9, abs=1e-12)


def test_dline_figures_refuse_a_missing_pulse():
    wave, pulses = dline_wave()
    with pytest.raises(MeasureError):
        fit.dline_figures(wave, 1.8, 1e-9, pulses + 1, 5e-9)


def test_dline_figures_refuse_a_tap_that_skips_a_pulse():
    wave, pulses = dline_wave(drop_tap0=6)
    with pytest.raises(MeasureError):
        fit.dline_figures(wave, 1.8, 1e-9, pulses, 5e-9)


def mmd_wave(edge=-1, period=1e-9, lag=0.312e-9, count=100, late=None):
    vco_rises = 0.13e-9 + period * np.arange(count)
    words = fit.mmd_words(count)
    changes = list(vco_rises[1:] - period / 2)
    launches = divider(words, edge, first=words[0], cycles=5)
    stop = vco_rises[-1] + period
    rises = vco_rises[launches] + lag
    if late is not None:
        rises[late] += 50e-12
    time, vco = trace(vco_rises, vco_rises + period / 2, stop)
    _, fbdiv = trace(rises, rises + 3 * period, stop)
    return time, vco, fbdiv, changes, words[1:], words[0]


@pytest.mark.parametrize("edge", [-1, -2])
def test_mmd_figures_known_answer(edge):
    time, vco, fbdiv, changes, words, first = mmd_wave(edge)
    figures = fit.mmd_figures(time, vco, fbdiv, 1.8, 1e-9, changes, words, first)
    assert figures["load_edge"] == edge
    assert figures["delay"] == pytest.approx(0.312e-9, abs=1e-12)


def test_mmd_figures_refuse_a_spread_delay():
    time, vco, fbdiv, changes, words, first = mmd_wave(late=3)
    with pytest.raises(MeasureError):
        fit.mmd_figures(time, vco, fbdiv, 1.8, 1e-9, changes, words, first)


def refdcc_wave(delay=0.375e-9, period=10e-9, segments=((50, 20), (40, 8), (45, 8), (55, 8), (60, 8)),
                out=None, ripple=0.0, skip=None):
    out = out or {40: 0.499, 45: 0.4995, 50: 0.5, 55: 0.5005, 60: 0.501}
    boundaries, start = [], 2e-9
    in_rises, in_falls, out_rises, out_falls = [], [], [], []
    count = 0
    for duty, periods in segments:
        boundaries.append(start)
        for _ in range(periods):
            rise = start + 50e-12
            in_rises.append(rise)
            in_falls.append(rise + duty / 100 * period)
            if count != skip:
                out_rises.append(rise + delay)
                out_falls.append(rise + delay + (out[duty] + ripple * (-1) ** count) * period)
            count += 1
            start += period
    boundaries.append(start)
    time, refin = trace(in_rises, in_falls, start, step=5e-12)
    _, ref = trace(out_rises, out_falls, start, step=5e-12)
    return time, refin, ref, list(segments), boundaries


def test_refdcc_figures_known_answer():
    time, refin, ref, segments, boundaries = refdcc_wave()
    figures = fit.refdcc_figures(time, refin, ref, 1.8, segments, boundaries, 10e-9)
    assert figures["delay"] == pytest.approx(0.375e-9, abs=1e-12)
    assert figures["duty_in"] == [0.40, 0.45, 0.50, 0.55, 0.60]
    assert figures["duty_out"] == pytest.approx([0.499, 0.4995, 0.5, 0.5005, 0.501], abs=1e-6)


def test_refdcc_figures_average_the_ripple():
    time, refin, ref, segments, boundaries = refdcc_wave(ripple=1e-3)
    figures = fit.refdcc_figures(time, refin, ref, 1.8, segments, boundaries, 10e-9)
    assert figures["duty_out"] == pytest.approx([0.499, 0.4995, 0.5, 0.5005, 0.501], abs=3e-4)


@pytest.mark.parametrize("change", [
    {"ripple": 4e-3}, {"skip": 50}, {"segments": ((50, 20), (40, 8), (45, 8), (55, 8))},
])
def test_refdcc_figures_refuse_a_garbled_run(change):
    time, refin, ref, segments, boundaries = refdcc_wave(**change)
    with pytest.raises(MeasureError):
        fit.refdcc_figures(time, refin, ref, 1.8, segments, boundaries, 10e-9)
