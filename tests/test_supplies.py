import pathlib

import numpy as np
import pytest

from bench.loop.supplies import block_power_mw, meter_vectors, metered_netlist
from measure.waveform import MeasureError

CASES = pathlib.Path(__file__).parent / "cases" / "supplies"
CORE = (CASES / "core.spice").read_text()
VDD = 1.8
PERIOD = 10e-9


def test_known_netlist_gives_known_metered_netlist():
    text, blocks = metered_netlist(CORE)
    assert text == (CASES / "core_metered.spice").read_text()
    assert blocks == ["refdcc", "ring", "outbuf"]


def test_real_core_meters_every_block():
    core = pathlib.Path(__file__).parents[1] / "spice" / "synth_core.spice"
    text, blocks = metered_netlist(core.read_text())
    assert len(blocks) == 11 and "vmeter_bias vdda vdda_bias 0" in text
    assert "xring vdda_ring vss vctrl" in text


def test_instance_without_supply_pin_fails():
    with pytest.raises(MeasureError, match="no supply pin"):
        metered_netlist(CORE.replace("xrefdcc vddd vss", "xrefdcc vdd vss"))


def test_unknown_block_fails():
    with pytest.raises(MeasureError, match="not metered"):
        metered_netlist(CORE.replace("clkout outbuf", "clkout outbuf2"))


def test_two_supply_pins_and_repeated_block_fail():
    with pytest.raises(MeasureError, match="two supply pins"):
        metered_netlist(CORE.replace("xout vddd vss", "xout vddd vdda"))
    with pytest.raises(MeasureError, match="twice"):
        metered_netlist(CORE.replace("clkout outbuf", "clkout refdcc"))


def test_netlist_without_core_fails():
    with pytest.raises(MeasureError, match="no subcircuit"):
        metered_netlist(CORE.replace("synth_core", "other_core"))
    with pytest.raises(MeasureError, match="no .ends"):
        metered_netlist(CORE.replace(".ends synth_core", ""))


def test_taken_net_name_fails():
    with pytest.raises(MeasureError, match="already"):
        metered_netlist(CORE.replace("ibias", "vdda_ring"))


def columns(currents, periods=12):
    """Meter currents as square waves over whole periods, from the time points of the run."""
    time = np.linspace(0, periods * PERIOD, periods * 200 + 1)
    high = (time % PERIOD) < PERIOD / 4
    data = {"time": time}
    for block, (low, peak) in currents.items():
        data[meter_vectors([block])[block]] = np.where(high, peak, low)
    return data, PERIOD * np.arange(periods + 1)


def test_known_powers():
    # 1 mA steady, and 2 mA for a quarter period over 0.4 mA: 0.8 mA mean
    data, edges = columns({"ring": (1e-3, 1e-3), "mmd": (0.4e-3, 2e-3)})
    powers = block_power_mw(data, ["ring", "mmd"], edges, 10, VDD, 3.24)
    assert powers["ring"] == pytest.approx(1.8, rel=1e-3)
    assert powers["mmd"] == pytest.approx(1.44, rel=1e-2)


def test_sum_off_the_total_fails_either_way():
    data, edges = columns({"ring": (1e-3, 1e-3), "mmd": (1e-3, 1e-3)})
    assert sum(block_power_mw(data, ["ring", "mmd"], edges, 10, VDD, 3.6 * 1.009).values()) == pytest.approx(3.6)
    for total in (3.6 * 1.02, 3.6 * 0.98, 1.8):
        with pytest.raises(MeasureError, match="add up"):
            block_power_mw(data, ["ring", "mmd"], edges, 10, VDD, total)


def test_negative_meter_current_counts_against_the_sum():
    data, edges = columns({"ring": (-1e-3, -1e-3), "mmd": (1e-3, 1e-3)})
    with pytest.raises(MeasureError, match="add up"):
        block_power_mw(data, ["ring", "mmd"], edges, 10, VDD, 3.6)


def test_missing_current_vector_fails():
    data, edges = columns({"ring": (1e-3, 1e-3)})
    with pytest.raises(MeasureError, match="saved no"):
        block_power_mw(data, ["ring", "mmd"], edges, 10, VDD, 3.6)


def test_total_that_is_not_a_power_fails():
    data, edges = columns({"ring": (1e-3, 1e-3)})
    for total in (0.0, -1.8, float("nan")):
        with pytest.raises(MeasureError):
            block_power_mw(data, ["ring"], edges, 10, VDD, total)
