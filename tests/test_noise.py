import math
import pathlib

import numpy as np
import pytest

from measure import noise
from measure.waveform import MeasureError

PERIOD = 1e-9
KT_300 = noise.BOLTZMANN * 300.0


def sine_isf(phases, amplitude=1.0, offset=0.0):
    return amplitude * np.cos(2 * math.pi * np.asarray(phases)) + offset


# impulse sensitivity from kicks

def kicked_edges(kicks, steps, cycles=60):
    """Quiet edges every period, and kicked ones that move by steps[k] (s) at kick k."""
    quiet = np.arange(cycles) * PERIOD
    shift = np.zeros_like(quiet)
    for kick, step in zip(kicks, steps):
        shift[quiet > kick] += step
    return quiet, quiet + shift


def test_phase_shift_of_an_advance_is_positive():
    kicks = [10.3e-9, 20.6e-9]
    quiet, kicked = kicked_edges(kicks, [-2e-12, -5e-12])
    kicked, offsets = noise.edge_offsets(quiet, kicked, PERIOD)
    shifts = noise.phase_shifts(kicked, offsets, kicks, PERIOD, settle=2, span=4, least=3)
    assert shifts == pytest.approx([2e-3, 5e-3], rel=1e-9)


def test_phase_shift_of_a_delay_is_negative():
    kicks = [10.3e-9]
    quiet, kicked = kicked_edges(kicks, [3e-12])
    kicked, offsets = noise.edge_offsets(quiet, kicked, PERIOD)
    shifts = noise.phase_shifts(kicked, offsets, kicks, PERIOD, settle=2, span=4, least=3)
    assert shifts == pytest.approx([-3e-3], rel=1e-9)


def test_phase_shift_ignores_drift_before_the_kick():
    kicks = [10.3e-9, 20.6e-9]
    quiet, kicked = kicked_edges(kicks, [-1e-12, -1e-12])
    kicked = kicked + 4e-12
    kicked, offsets = noise.edge_offsets(quiet, kicked, PERIOD)
    shifts = noise.phase_shifts(kicked, offsets, kicks, PERIOD, settle=2, span=4, least=3)
    assert shifts == pytest.approx([1e-3, 1e-3], rel=1e-9)


def test_phase_shift_refuses_overlapping_windows():
    quiet, kicked = kicked_edges([10.3e-9, 13.3e-9], [-1e-12, -1e-12])
    kicked, offsets = noise.edge_offsets(quiet, kicked, PERIOD)
    with pytest.raises(MeasureError):
        noise.phase_shifts(kicked, offsets, [10.3e-9, 13.3e-9], PERIOD, settle=2, span=2)


def test_phase_shift_refuses_too_few_edges():
    quiet, kicked = kicked_edges([10.3e-9], [-1e-12], cycles=13)
    kicked, offsets = noise.edge_offsets(quiet, kicked, PERIOD)
    with pytest.raises(MeasureError):
        noise.phase_shifts(kicked, offsets, [10.3e-9], PERIOD, settle=2, span=4, least=3)


def test_an_edge_past_the_quiet_record_is_left_out():
    quiet = np.arange(10) * PERIOD
    kicked = np.append(quiet - 3e-12, 10 * PERIOD - 3e-12)
    times, offsets = noise.edge_offsets(quiet, kicked, PERIOD)
    assert times.size == 10
    assert offsets == pytest.approx(np.full(10, -3e-12))


def test_edges_that_do_not_pair_fail():
    quiet = np.arange(10) * PERIOD
    kicked = quiet + 0.3 * PERIOD
    with pytest.raises(MeasureError):
        noise.edge_offsets(quiet, kicked, PERIOD)


def test_garbled_edges_fail():
    with pytest.raises(MeasureError):
        noise.edge_offsets([0.0, float("nan"), 2e-9], [1e-9], PERIOD)
    with pytest.raises(MeasureError):
        noise.edge_offsets([], [1e-9], PERIOD)
    with pytest.raises(MeasureError):
        noise.edge_offsets([2e-9, 1e-9], [1e-9], PERIOD)


def test_kick_phases_from_the_edges_around_them():
    edges = np.array([0.0, 1.0, 2.1, 3.0]) * PERIOD
    phases = noise.kick_phases(edges, [0.25e-9, 1.55e-9, 2.91e-9])
    assert phases == pytest.approx([0.25, 0.5, 0.9])


def test_kick_outside_the_edges_fails():
    with pytest.raises(MeasureError):
        noise.kick_phases([1e-9, 2e-9], [0.5e-9])
    with pytest.raises(MeasureError):
        noise.kick_phases([1e-9, 2e-9], [2.5e-9])


def test_isf_from_phase_steps():
    # 1 fC against q_max 500 fC moving the phase by 1e-4 cycles gives 0.1 pi
    gamma = noise.impulse_sensitivity([1e-4, -2e-4], 1e-15, 500e-15)
    assert gamma == pytest.approx([0.1 * math.pi, -0.2 * math.pi])


def test_isf_of_a_negative_kick_changes_sign():
    gamma = noise.impulse_sensitivity([1e-4], -1e-15, 500e-15)
    assert gamma == pytest.approx([-0.1 * math.pi])


def test_isf_with_a_charge_per_kick():
    gamma = noise.impulse_sensitivity([1e-4, 2e-4], [1e-15, 2e-15], 500e-15)
    assert gamma == pytest.approx([0.1 * math.pi, 0.1 * math.pi])


def test_isf_refuses_zero_or_mismatched_charges():
    with pytest.raises(MeasureError):
        noise.impulse_sensitivity([1e-4], 0.0, 500e-15)
    with pytest.raises(MeasureError):
        noise.impulse_sensitivity([1e-4, 1e-4, 1e-4], [1e-15, 2e-15], 500e-15)


# periodic functions

def test_sine_isf_rms_and_dc():
    phases = np.arange(40) / 40
    rms, dc = noise.isf_rms_dc(phases, sine_isf(phases, 0.8, 0.1))
    assert rms == pytest.approx(math.sqrt(0.8**2 / 2 + 0.1**2), rel=2e-3)
    assert dc == pytest.approx(0.1, abs=1e-9)


def test_sine_isf_unevenly_sampled_and_unsorted():
    phases = np.mod(0.37 + np.cumsum(np.full(60, 1 / 53.0)), 1.0)
    rms, dc = noise.isf_rms_dc(phases, sine_isf(phases, 1.0, -0.2))
    assert rms == pytest.approx(math.sqrt(0.5 + 0.04), rel=3e-3)
    assert dc == pytest.approx(-0.2, abs=2e-3)


def test_doubled_isf_doubles_rms():
    phases = np.arange(40) / 40
    single, _ = noise.isf_rms_dc(phases, sine_isf(phases))
    double, _ = noise.isf_rms_dc(phases, sine_isf(phases, 2.0))
    assert double / single == pytest.approx(2.0, rel=1e-9)


def test_periodic_mean_refuses_a_gap():
    with pytest.raises(MeasureError):
        noise.periodic_mean([0.0, 0.1, 0.2, 0.5], [1, 1, 1, 1])


def test_periodic_mean_refuses_garbled_values():
    with pytest.raises(MeasureError):
        noise.periodic_mean(np.arange(20) / 20, ["a"] * 20)
    with pytest.raises(MeasureError):
        noise.periodic_mean(np.arange(20) / 20, np.arange(19))


def test_periodic_interpolation_wraps():
    value = noise.periodic_interp([0.0, 0.25, 0.5, 0.75], [0.0, 1.0, 0.0, -1.0], [0.875, 1.125])
    assert value == pytest.approx([-0.5, 0.5])


# phase noise

def test_textbook_white_phase_noise():
    # Gamma_rms^2 = 1/2, 1e-24 A^2/Hz, q_max = 1 pC: 0.25 / (2 pi 1 MHz)^2
    level = noise.white_phase_noise(math.sqrt(0.5), 1e-24, 1e-12, 1e6)
    assert level == pytest.approx(0.25 / (2 * math.pi * 1e6) ** 2, rel=1e-12)
    assert noise.dbc(level) == pytest.approx(-141.98, abs=0.01)


def test_three_stages_add_three_times_the_noise():
    one = noise.white_phase_noise(0.7, 1e-24, 1e-12, 1e6)
    three = noise.white_phase_noise(0.7, 1e-24, 1e-12, 1e6, stages=3)
    assert noise.dbc(three) - noise.dbc(one) == pytest.approx(10 * math.log10(3), abs=1e-9)


def test_phase_noise_falls_20_db_per_decade():
    assert noise.dbc(noise.phase_noise(1e4, 1e5)) - noise.dbc(noise.phase_noise(1e4, 1e6)) \
        == pytest.approx(20.0, abs=1e-9)


def test_stationary_white_source_matches_the_textbook():
    phases = np.arange(48) / 48
    q_max = 1e-12
    gamma = sine_isf(phases)
    density = noise.white_frequency_psd(phases, gamma / q_max, phases[::2], np.full(24, 1e-24))
    textbook = noise.white_phase_noise(math.sqrt(0.5), 1e-24, q_max, 1e6)
    assert noise.phase_noise(density, 1e6) == pytest.approx(textbook, rel=5e-3)


def test_source_gated_to_the_positive_half():
    # Gamma = +1 on the first half and -1 on the second, noise only in the first half
    phases = (np.arange(200) + 0.5) / 200
    gamma = np.where(phases < 0.5, 1.0, -1.0)
    density = np.where(phases < 0.5, 4e-24, 0.0)
    white = noise.white_frequency_psd(phases, gamma, phases, density)
    flicker = noise.flicker_frequency_psd(phases, gamma, phases, density)
    assert white == pytest.approx(2e-24, rel=0.02)
    assert flicker == pytest.approx(4e-24 * 0.25, rel=0.02)


def test_flicker_of_a_source_on_both_halves_cancels():
    phases = (np.arange(200) + 0.5) / 200
    gamma = np.where(phases < 0.5, 1.0, -1.0)
    flicker = noise.flicker_frequency_psd(phases, gamma, phases, np.full(200, 4e-24))
    assert flicker == pytest.approx(0.0, abs=1e-28)


def test_flicker_of_a_sine_isf_keeps_only_its_dc():
    phases = np.arange(48) / 48
    flicker = noise.flicker_frequency_psd(phases, sine_isf(phases, 1.0, 0.1), phases, np.full(48, 1e-22))
    assert flicker == pytest.approx(0.01 * 1e-22, rel=1e-6)


def test_negative_density_fails():
    phases = np.arange(20) / 20
    with pytest.raises(MeasureError):
        noise.white_frequency_psd(phases, sine_isf(phases), phases, np.full(20, -1.0))


def test_frequency_sensitivity_keeps_the_sign():
    phases = (np.arange(100) + 0.5) / 100
    gamma = np.where(phases < 0.5, 2.0, -1.0)
    into_node = np.where(phases < 0.5, 3.0, 0.0)
    out_of_node = -into_node
    assert noise.frequency_sensitivity(phases, gamma, phases, into_node) == pytest.approx(3.0)
    assert noise.frequency_sensitivity(phases, gamma, phases, out_of_node) == pytest.approx(-3.0)


def test_partial_transfers_solve_both_orders():
    # i = 2 va - 5 vb
    first = (1.0, 0.5, 2.0 - 2.5)
    second = (0.2, -1.0, 0.4 + 5.0)
    assert noise.partial_transfers(first, second) == pytest.approx((2.0, -5.0))
    assert noise.partial_transfers(second, first) == pytest.approx((2.0, -5.0))


def test_partial_transfers_of_three_nodes():
    # i = 1 va + 2 vb - 3 vc
    excitations = [(1.0, 0.0, 0.5, -0.5), (0.0, 1.0, 0.2, 1.4), (0.3, 0.3, 1.0, -2.1)]
    assert noise.partial_transfers(*excitations) == pytest.approx((1.0, 2.0, -3.0))
    assert noise.partial_transfers(*excitations[::-1]) == pytest.approx((1.0, 2.0, -3.0))


def test_partial_transfers_refuse_one_direction_twice():
    with pytest.raises(MeasureError):
        noise.partial_transfers((1.0, 2.0, 3.0), (2.0, 4.0, 6.0))
    with pytest.raises(MeasureError):
        noise.partial_transfers((1.0, 2.0), (2.0, 4.0, 6.0))


def test_power_law_exponent_of_flicker():
    assert noise.power_law_exponent(1e-20, 1e5, 1e-21, 1e6) == pytest.approx(1.0)
    assert noise.power_law_exponent(1e-20, 1e5, 1e-22, 1e6) == pytest.approx(2.0)
    with pytest.raises(MeasureError):
        noise.power_law_exponent(1e-20, 1e6, 1e-21, 1e5)


def test_dbc_refuses_zero():
    assert noise.dbc(1e-10) == pytest.approx(-100.0)
    with pytest.raises(MeasureError):
        noise.dbc(0.0)


# ngspice noise generators

def generator_plot(scale=1.0):
    mos = "onoise.m.xr.xmn1.msky130_fd_pr__nfet_01v8"
    res = "onoise_r.xbias.xrset.x0.rbody"
    flicker = np.array([3e-11, 3e-12])
    channel = np.array([4e-12, 4e-12])
    resistor = np.array([2e-12, 2e-12])
    device = np.sqrt(flicker**2 + channel**2)
    return {
        "frequency": np.array([1e6, 1e8]),
        "onoise_spectrum": np.sqrt(device**2 + resistor**2),
        mos: device * scale,
        mos + ".1overf": flicker,
        mos + ".id": channel,
        mos + ".rd": np.zeros(2),
        res: resistor,
        res + "_1overf": np.zeros(2),
        res + "_thermal": resistor,
    }


def test_generators_split_into_flicker_and_the_rest():
    parts = noise.generator_densities(generator_plot())
    flicker, other = parts["m.xr.xmn1.msky130_fd_pr__nfet_01v8"]
    assert flicker == pytest.approx([9e-22, 9e-24])
    assert other == pytest.approx([1.6e-23, 1.6e-23])
    flicker, other = parts["r.xbias.xrset.x0.rbody"]
    assert flicker == pytest.approx([0.0, 0.0])
    assert other == pytest.approx([4e-24, 4e-24])


def test_integrated_plot_uses_its_own_names():
    columns = {"onoise_total": 5e-5, "onoise_total_r1": 3e-5, "onoise_total_r1_thermal": 3e-5,
               "onoise_total_r1_1overf": 0.0, "onoise_total.m.xd.msky130_fd_pr__nfet_01v8": 4e-5,
               "onoise_total.m.xd.msky130_fd_pr__nfet_01v8.1overf": 4e-5,
               "inoise_total": 1.0}
    parts = noise.generator_densities(columns, noise.INTEGRATED)
    assert parts["r1"][1] == pytest.approx([9e-10])
    assert parts["m.xd.msky130_fd_pr__nfet_01v8"][0] == pytest.approx([1.6e-9])


def test_generators_that_do_not_add_up_fail():
    with pytest.raises(MeasureError):
        noise.generator_densities(generator_plot(scale=2.0))


def test_plot_without_its_total_fails():
    columns = generator_plot()
    del columns["onoise_spectrum"]
    with pytest.raises(MeasureError):
        noise.generator_densities(columns)


def test_plot_with_a_missing_device_fails():
    columns = generator_plot()
    for name in [name for name in columns if name.startswith("onoise_r.")]:
        del columns[name]
    with pytest.raises(MeasureError):
        noise.generator_densities(columns)


# sampled noise and edges

def test_ktc_of_one_picofarad():
    assert noise.ktc_v(1e-12, 26.85) == pytest.approx(math.sqrt(KT_300 / 1e-12), rel=1e-9)
    assert noise.ktc_v(1e-12, 26.85) == pytest.approx(64.36e-6, rel=1e-3)
    assert noise.ktc_v(4e-12, 26.85) == pytest.approx(noise.ktc_v(1e-12, 26.85) / 2, rel=1e-12)


def test_ktc_refuses_no_capacitance():
    with pytest.raises(MeasureError):
        noise.ktc_v(0.0, 27.0)
    with pytest.raises(MeasureError):
        noise.ktc_v(1e-12, -300.0)


def test_share_noise_in_both_orders():
    # C1 = 2.4 pF into C2 = 1.2 pF leaves kT C1 / (C2 (C1 + C2)) on C2
    forward = noise.share_noise_v(2.4e-12, 1.2e-12, 26.85)
    backward = noise.share_noise_v(1.2e-12, 2.4e-12, 26.85)
    assert forward == pytest.approx(math.sqrt(KT_300 / 1.8e-12), rel=1e-9)
    assert backward == pytest.approx(math.sqrt(KT_300 / 7.2e-12), rel=1e-9)


def test_share_of_equal_capacitors():
    assert noise.share_noise_v(1e-12, 1e-12, 26.85) == pytest.approx(math.sqrt(KT_300 / 2e-12), rel=1e-9)


def test_edge_jitter_of_a_quiet_ramp_is_ktc_over_slope():
    jitter = noise.edge_jitter(0.0, 10e-15, 1e10, 1.8, 26.85)
    assert jitter == pytest.approx(math.sqrt(KT_300 / 10e-15) / 1e10, rel=1e-9)
    assert noise.edge_jitter(0.0, 10e-15, -1e10, 1.8, 26.85) == pytest.approx(jitter, rel=1e-12)


def test_edge_jitter_with_a_noise_current():
    # 1.8 V swing at 1e10 V/s: 90 ps to mid-swing; charge variance S/2 * 90 ps
    density, capacitance, slope = 2e-23, 10e-15, 1e10
    voltage = KT_300 / capacitance + density / 2 * 90e-12 / capacitance**2
    expected = math.sqrt(voltage) / slope
    assert noise.edge_jitter(density, capacitance, slope, 1.8, 26.85) == pytest.approx(expected, rel=1e-9)


def test_faster_edge_has_less_jitter():
    slow = noise.edge_jitter(0.0, 10e-15, 1e10, 1.8, 26.85)
    fast = noise.edge_jitter(0.0, 10e-15, 2e10, 1.8, 26.85)
    assert slow / fast == pytest.approx(2.0, rel=1e-9)


def test_edge_jitter_refuses_a_flat_node():
    with pytest.raises(MeasureError):
        noise.edge_jitter(1e-23, 10e-15, 0.0, 1.8, 27.0)
    with pytest.raises(MeasureError):
        noise.edge_jitter(-1e-23, 10e-15, 1e10, 1.8, 27.0)


def test_slope_at_an_instant():
    time = np.linspace(0, 100e-12, 11)
    value = np.where(time < 50e-12, 2e10 * time, 1.0 - 1e10 * (time - 50e-12))
    assert noise.slope_at(time, value, 25e-12) == pytest.approx(2e10)
    assert noise.slope_at(time, value, 75e-12) == pytest.approx(-1e10)
    with pytest.raises(MeasureError):
        noise.slope_at(time, value, 200e-12)


def test_edge_path_walks_both_ways():
    crossings = {
        "clock": np.array([0.0, 0.5, 1.0, 1.5]) * 1e-9,
        "flop": np.array([0.56e-9]),
        "tap": np.array([0.6e-9]),
        "gate": np.array([0.58e-9, 1.7e-9]),
        "driver": np.array([0.9e-9]),
    }
    path = noise.edge_path(crossings, (["flop", "clock"], ["gate", "driver"]), ("tap", 0.6e-9), 1e-9)
    assert path == {"tap": 0.6e-9, "flop": 0.56e-9, "clock": 0.5e-9, "gate": 0.58e-9,
                    "driver": 0.9e-9}


def test_edge_path_refuses_a_stage_that_never_switches():
    crossings = {"tap": np.array([0.6e-9]), "driver": np.array([5e-9])}
    with pytest.raises(MeasureError):
        noise.edge_path(crossings, ([], ["driver"]), ("tap", 0.6e-9), 1e-9)
    with pytest.raises(MeasureError):
        noise.edge_path(crossings, ([], ["missing"]), ("tap", 0.6e-9), 1e-9)


def test_root_sum_square_and_worst():
    assert noise.root_sum_square([3.0, 4.0]) == pytest.approx(5.0)
    assert noise.worst([1.0, 2.0]) == 2.0
    assert noise.worst([2.0, 1.0]) == 2.0
    with pytest.raises(MeasureError):
        noise.worst([])
    with pytest.raises(MeasureError):
        noise.root_sum_square([1.0, float("inf")])


# printed values

def test_values_from_a_print_file(tmp_path):
    path = tmp_path / "values.txt"
    path.write_text("cnode1_00 = 5.0644e-13\nvn_ingate_00 = -3.51e+03\n\nsmall = .5\n")
    assert noise.read_values(path) == {"cnode1_00": 5.0644e-13, "vn_ingate_00": -3.51e3, "small": 0.5}


def test_a_cut_value_line_fails(tmp_path):
    path = tmp_path / "values.txt"
    path.write_text("vp_vctrl_02 = -1.7Note: Starting dynamic gmin stepping\n")
    with pytest.raises(MeasureError):
        noise.read_values(path)


def test_a_repeated_or_missing_value_fails(tmp_path):
    path = tmp_path / "values.txt"
    path.write_text("a = 1\na = 2\n")
    with pytest.raises(MeasureError):
        noise.read_values(path)
    path.write_text("")
    with pytest.raises(MeasureError):
        noise.read_values(path)
    with pytest.raises(MeasureError):
        noise.read_values(tmp_path / "absent.txt")


# stage and shared devices

SPLIT_NETLIST = pathlib.Path(__file__).resolve().parent / "cases" / "noise_split.spice"


@pytest.fixture(scope="module")
def split():
    return noise.DeviceSplit(SPLIT_NETLIST.read_text())


@pytest.mark.parametrize("device, stage", [
    ("m.xr.xmsrc1.msky130_fd_pr__pfet_01v8", 1),
    ("m.xr.xmfix1.msky130_fd_pr__nfet_01v8", 1),
    ("m.xr.xmvar1.msky130_fd_pr__nfet_01v8", 1),
    ("m.xr.xmbank1.msky130_fd_pr__nfet_01v8", 1),
    ("m.xr.xmp2.msky130_fd_pr__pfet_01v8", 2),
    ("m.xr.xmq7.msky130_fd_pr__nfet_01v8", 2),
    ("m.xr.xhalf3.xmsink.msky130_fd_pr__nfet_01v8", 3),
    ("m.xr.xmbufn.msky130_fd_pr__nfet_01v8", 3),
])
def test_stage_devices_by_their_nets(split, device, stage):
    assert split.stage(device) == stage
    assert split.is_local(device)


@pytest.mark.parametrize("device", [
    "m.xr.xmns9.msky130_fd_pr__nfet_01v8",
    "m.xr.xmfixdiode.msky130_fd_pr__nfet_01v8",
    "m.xr.xmctrl.msky130_fd_pr__nfet_01v8",
    "m.xr.xmpgate.msky130_fd_pr__pfet_01v8",
    "m.xr.xmdrv.msky130_fd_pr__nfet_01v8",
    "m.xbias.xmout.msky130_fd_pr__nfet_01v8",
    "r.xbias.rset",
])
def test_shared_devices_by_their_nets(split, device):
    assert split.stage(device) == 0
    assert not split.is_local(device)


def test_stage_nets_stop_at_the_rails_and_the_next_stage(split):
    assert split.stage_nets[0] == {"xr.phase1", "xr.ptop1", "xr.foot1", "xr.bank1"}
    assert split.stage_nets[2] == {"xr.phase3", "xr.ptop3", "xr.xhalf3.foot"}


def test_a_rail_that_the_stages_share_is_shared():
    text = SPLIT_NETLIST.read_text()
    for stage in (1, 2, 3):
        text = text.replace(f"XMsrc{stage} ptop{stage} pbias vdda vdda", f"XMsrc{stage} ptop{stage} pbias prail vdda")
    text = text.replace("XMpgate pbias", "XMrail prail pbias vdda vdda sky130_fd_pr__pfet_01v8 w=4 l=4\nXMpgate pbias")
    shared_rail = noise.DeviceSplit(text)
    assert all("xr.prail" not in nets for nets in shared_rail.stage_nets)
    assert shared_rail.stage("m.xr.xmsrc2.msky130_fd_pr__pfet_01v8") == 2
    assert shared_rail.stage("m.xr.xmrail.msky130_fd_pr__pfet_01v8") == 0


def test_wire_capacitors_leave_the_split_as_it_is(split):
    text = SPLIT_NETLIST.read_text().replace(
        "Cwire vco vss 10f\n",
        "Cwire vco vss 10f\nC1 phase1 nfix 1f\nC2 ptop1 phase2 2f\nC3 foot1 pbias 1f\nC4 bank1 nctl 1f\n")
    coupled = noise.DeviceSplit(text)
    assert coupled.stage_nets == split.stage_nets
    assert coupled.bias_nets == split.bias_nets
    assert coupled.stage_of == {path: stage for path, stage in split.stage_of.items()}


def test_a_device_outside_ring_and_bias_fails(split):
    with pytest.raises(MeasureError):
        split.stage("m.xother.xm1.msky130_fd_pr__nfet_01v8")
    with pytest.raises(MeasureError):
        split.stage("nodot")


@pytest.mark.parametrize("change", [
    lambda text: text.replace(".ends\n\n.subckt half", "\n.subckt half"),
    lambda text: text.replace("phase3", "output3"),
    lambda text: text.replace(".subckt ring", ".subckt oscillator"),
    lambda text: text.replace("Xhalf3 phase3 phase2 ptop3 vss nfix half", "Xhalf3 phase3 phase2 ptop3 half"),
])
def test_a_garbled_netlist_fails(change):
    with pytest.raises(MeasureError):
        noise.DeviceSplit(change(SPLIT_NETLIST.read_text()))


# spectra

def test_sweep_frequencies_are_checked():
    grid = np.geomspace(1e4, 1e7, 16)
    assert noise.sweep_frequencies(grid, 1e4, 1e7, 5) == pytest.approx(grid)
    with pytest.raises(MeasureError):
        noise.sweep_frequencies(grid[1:], 1e4, 1e7, 5)
    with pytest.raises(MeasureError):
        noise.sweep_frequencies(grid[:-1], 1e4, 1e7, 5)
    with pytest.raises(MeasureError):
        noise.sweep_frequencies(grid[::2], 1e4, 1e7, 5)
    with pytest.raises(MeasureError):
        noise.sweep_frequencies(grid[::-1], 1e4, 1e7, 5)


def test_grid_index_and_same_grid():
    grid = np.geomspace(1e4, 1e7, 16)
    assert noise.grid_index(grid, 1e6) == 10
    with pytest.raises(MeasureError):
        noise.grid_index(grid, 2e6)
    assert noise.same_grid(None, grid, "run") is not None
    with pytest.raises(MeasureError):
        noise.same_grid(grid, grid * 1.01, "run")


def test_free_ring_jitter_of_white_fm():
    # S_y = W gives a time error spectrum W / (2 pi f)^2, so W (1/f1 - 1/f2) / (4 pi^2)
    grid = np.geomspace(1e4, 1e7, 16)
    jitter = noise.loop_jitter_s(grid, np.full(16, 1e-16), 1e4, 1e7)
    assert jitter == pytest.approx(math.sqrt(1e-16 * (1e-4 - 1e-7)) / (2 * math.pi), rel=1e-3)


def test_jitter_holds_the_last_level_above_the_grid():
    grid = np.geomspace(1e4, 1e7, 16)
    jitter = noise.loop_jitter_s(grid, np.full(16, 1e-16), 1e7, 5e7)
    assert jitter == pytest.approx(math.sqrt(1e-16 * (1e-7 - 2e-8)) / (2 * math.pi), rel=1e-3)


def test_jitter_of_flicker_fm_against_the_integrated_form():
    # S_y = A/f gives A (1/f1^2 - 1/f2^2) / (8 pi^2)
    grid = np.geomspace(1e4, 1e7, 31)
    jitter = noise.loop_jitter_s(grid, 1e-7 / grid, 1e4, 1e7)
    assert jitter == pytest.approx(math.sqrt(1e-7 * (1e-8 - 1e-14) / 2) / (2 * math.pi), rel=2e-3)


def test_loop_jitter_through_a_high_pass():
    grid = np.geomspace(1e4, 1e7, 16)
    free = noise.loop_jitter_s(grid, np.full(16, 1e-16), 1e4, 1e7)
    closed = noise.loop_jitter_s(grid, np.full(16, 1e-16), 1e4, 1e7, lambda f: f**2 / (f**2 + 1e6**2))
    # only the part above 1 MHz is left, about sqrt(1/1 MHz) of sqrt(1/10 kHz)
    assert closed / free == pytest.approx(math.sqrt(math.pi / 2 * 1e-6 / 1e-4), rel=0.1)


def test_loop_jitter_refuses_a_garbled_spectrum():
    grid = np.geomspace(1e4, 1e7, 16)
    with pytest.raises(MeasureError):
        noise.loop_jitter_s(grid, np.full(15, 1e-16), 1e4, 1e7)
    with pytest.raises(MeasureError):
        noise.loop_jitter_s(grid, np.full(16, -1e-16), 1e4, 1e7)
    with pytest.raises(MeasureError):
        noise.loop_jitter_s(grid, np.full(16, 1e-16), 1e3, 1e7)


def first_order_step(pole, count=400):
    """Output of a loop y_k = pole y_(k-1) + (1 - pole) after a unit step at sample 0."""
    return 1 - pole ** (np.arange(count) + 1)


def test_error_transfer_of_a_first_order_loop():
    fs, pole = 100e6, 0.7
    frequency = np.array([1e4, 1e6, 10e6, 49e6])
    closed = (1 - pole) / (1 - pole * np.exp(-2j * math.pi * frequency / fs))
    expected = np.abs(1 - closed) ** 2
    assert noise.error_transfer(first_order_step(pole), fs, frequency) == pytest.approx(expected, rel=1e-6)
    # a step of either size or sign gives the same transfer
    assert noise.error_transfer(-3 * first_order_step(pole), fs, frequency) == pytest.approx(expected, rel=1e-6)


def test_error_transfer_refuses_an_unsettled_or_garbled_step():
    with pytest.raises(MeasureError):
        noise.error_transfer(first_order_step(0.999), 100e6, [1e6])
    with pytest.raises(MeasureError):
        noise.error_transfer(np.zeros(100), 100e6, [1e6])
    with pytest.raises(MeasureError):
        noise.error_transfer(first_order_step(0.7), 100e6, [60e6])
    step = first_order_step(0.7)
    step[3] = float("nan")
    with pytest.raises(MeasureError):
        noise.error_transfer(step, 100e6, [1e6])


def test_subcircuit_parameters_are_not_ports():
    circuits = noise.parse_subcircuits(".subckt cell a b params: w=1 l=2\nR1 a b 1k\n.ends\n"
                                       ".subckt other a b w=1\n+ l=2\nC1 a b 1f\n.ends\n")
    assert circuits["cell"][0] == ["a", "b"]
    assert circuits["other"] == (["a", "b"], [("c1", ["a", "b"], None)])


def test_the_nets_into_the_stages(split):
    # the stage sinks' fixed and vctrl biases and the sources' gate; vcob hangs on phase3 only
    assert split.bias_nets == ["xr.nctl", "xr.nfix", "xr.pbias"]
