"""The modulator co-simulated in ngspice through d_cosim."""

import shutil

import numpy as np
import pytest

from bench.loop import cosim
from measure.waveform import MeasureError

VDD = 1.8


@pytest.fixture(scope="module")
def quarter(tmp_path_factory):
    for tool in ("ngspice", "iverilog"):
        if shutil.which(tool) is None:
            pytest.fail(f"{tool} is not installed")
    folder = tmp_path_factory.mktemp("cosim")
    return cosim.summary(cosim.run_demo(folder, 10, 0x4000), VDD)


def rotations(sequence):
    return [sequence[k:] + sequence[:k] for k in range(len(sequence))]


def test_words_at_ratio_10_25(quarter):
    late = quarter["words"][quarter["rises"] > cosim.RESET_RELEASE + 30e-9]
    assert late.size >= 12
    assert quarter["period"] == 4
    assert quarter["mean"] == pytest.approx(10.25, abs=1e-12)
    assert late[:4].tolist() in rotations([9, 11, 9, 12])


def test_words_in_reset(quarter):
    early = quarter["words"][quarter["rises"] < cosim.RESET_RELEASE]
    assert early.size >= 2
    assert np.all(early == 10)


def test_mod_follows_falling_edges(quarter):
    delays = quarter["delays"]
    assert delays.size >= 10
    # two bridge delays, half the output edge and one adc_bridge time step
    assert delays.min() > 60e-12
    assert delays.max() < 150e-12


def test_other_ratio(tmp_path):
    result = cosim.summary(cosim.run_demo(tmp_path, 8, 0x8000), VDD)
    assert result["period"] == 2
    assert result["mean"] == pytest.approx(8.5, abs=1e-12)


def test_folder_with_capitals(tmp_path):
    result = cosim.summary(cosim.run_demo(tmp_path / "RunFolder", 8, 0x8000), VDD)
    assert result["period"] == 2


def test_missing_image_fails(tmp_path):
    cosim.run_demo(tmp_path, 10, 0x4000)
    (tmp_path / cosim.IMAGE).unlink()
    with pytest.raises(MeasureError):
        cosim.rerun_demo(tmp_path, 10, 0x4000)


def test_missing_ngspice_fails(tmp_path, monkeypatch):
    lines = cosim.mash_lines(tmp_path, 10, 0x4000)
    (tmp_path / "mash.spice").write_text("\n".join(lines) + "\n")
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(MeasureError):
        cosim.rerun_demo(tmp_path, 10, 0x4000)


def test_log_check():
    good = "Circuit: * x\nmash11_cosim n_int=10 frac=16384 dither=0\n"
    cosim.check_log(good, 10, 0x4000)
    with pytest.raises(MeasureError):
        cosim.check_log(good, 10, 0x4001)
    with pytest.raises(MeasureError):
        cosim.check_log(good, 10, 0x4000, dither=True)
    with pytest.raises(MeasureError):
        cosim.check_log("/x/mash11_cosim.vvp: Unable to open input file.\n", 10, 0x4000)
    with pytest.raises(MeasureError):
        cosim.check_log(good + "Message: Warning: mismatched XSPICE/co-simulator input counts: 3/2.\n", 10, 0x4000)


@pytest.mark.parametrize("n_int, frac", [(7, 0), (13, 0), (10, 0x10000), (10, -1)])
def test_settings_out_of_range(tmp_path, n_int, frac):
    with pytest.raises(MeasureError):
        cosim.mash_lines(tmp_path, n_int, frac)


def test_lines_name_the_image(tmp_path):
    lines = cosim.mash_lines(tmp_path, 12, 0x0001, dither=True, release=None)
    text = "\n".join(lines)
    # relative to the run folder, as ngspice lowers the case of the whole deck
    assert f'sim_args=["{cosim.IMAGE}"]' in text
    assert str(tmp_path) not in text
    assert (tmp_path / cosim.IMAGE).is_file()
    assert "rst_n 0 pwl" not in text
    assert "delay=20p" in text and "t_rise=50p" in text
    assert all(f"rmash_{bit} {bit}_drv {bit}" in text for bit in cosim.MOD_BITS)
