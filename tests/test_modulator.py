"""The modulus words that the loop decks take from the MASH 1-1 RTL in Icarus."""

import shutil

import numpy as np
import pytest

from bench.loop import modulator
from measure.mash import sequence_period
from measure.waveform import MeasureError

PERIOD = modulator.PERIOD
FIRST_RISE = 2.3e-9
HIGH = 5.2e-9
RELEASE = 35.07e-9
STOP = 300e-9


def rises(first=FIRST_RISE, stop=STOP):
    return first + PERIOD * np.arange(int((stop - first) / PERIOD) + 1)


def rotations(sequence):
    return [sequence[k:] + sequence[:k] for k in range(len(sequence))]


@pytest.fixture(scope="module")
def quarter(tmp_path_factory):
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            pytest.fail(f"{tool} is not installed")
    folder = tmp_path_factory.mktemp("words")
    return modulator.run_words(folder, 10, 0x4000, FIRST_RISE, HIGH, RELEASE, STOP)


def test_words_at_ratio_10_25(quarter):
    words = modulator.words_before(quarter, rises() + 1e-12)
    late = words[rises() > RELEASE + 40e-9]
    assert late.size >= 16
    assert sequence_period(late, 16) == 4
    assert late[:4].mean() == pytest.approx(10.25, abs=1e-12)
    assert late[:4].tolist() in rotations([9, 11, 9, 12])


def test_words_in_reset(quarter):
    words = modulator.words_before(quarter, rises() + 1e-12)
    assert np.all(words[rises() < RELEASE] == 10)
    assert quarter[0, 0] == pytest.approx(1e-12)


def test_words_change_on_falling_edges(quarter):
    # every change sits on a falling edge of ref, HIGH after a rising one
    changes = quarter[1:, 0]
    assert changes.size >= 20
    phase = (changes - FIRST_RISE) % PERIOD
    assert np.allclose(phase, HIGH, atol=1e-15)


def test_other_ratio_and_phase(tmp_path):
    first = 7.9e-9
    changes = modulator.run_words(tmp_path, 8, 0x8000, first, 4.8e-9, 20e-9, 200e-9)
    words = modulator.words_before(changes, rises(first, 200e-9) + 1e-12)[6:]
    assert sequence_period(words, 16) == 2
    assert words[:2].mean() == pytest.approx(8.5, abs=1e-12)
    assert np.allclose((changes[1:, 0] - first) % PERIOD, 4.8e-9, atol=1e-15)


def test_reset_held_to_the_end(tmp_path):
    changes = modulator.run_words(tmp_path, 12, 0x4000, FIRST_RISE, HIGH, 1e-6, 100e-9)
    assert changes.tolist() == [[1e-12, 10]]


def test_pwl_bit_order_and_delay():
    changes = np.array([[1e-12, 10], [47.3e-9, 9], [57.3e-9, 12]])
    lines = modulator.pwl_lines(changes, 1.8, 100e-9)
    text = dict(line.split(" ", 1) for line in lines)
    # 10 = 1010, 9 = 1001, 12 = 1100
    assert text["vmod3"] == "mod3_src 0 pwl(0 1.8 1e-07 1.8)"
    assert text["vmod1"] == ("mod1_src 0 pwl(0 1.8 4.734e-08 1.8 4.739e-08 0 1e-07 0)")
    assert text["vmod0"] == ("mod0_src 0 pwl(0 0 4.734e-08 0 4.739e-08 1.8 5.734e-08 1.8 5.739e-08 0 1e-07 0)")
    assert text["vmod2"] == ("mod2_src 0 pwl(0 0 5.734e-08 0 5.739e-08 1.8 1e-07 1.8)")
    assert text["rmod0"] == "mod0_src mod0 1000"


def test_pwl_leaves_out_changes_after_stop():
    changes = np.array([[1e-12, 10], [99.97e-9, 9], [100e-9, 12]])
    lines = modulator.pwl_lines(changes, 1.8, 100e-9)
    text = dict(line.split(" ", 1) for line in lines)
    # the change just before stop ramps past it; the one at stop is left out
    assert text["vmod0"] == "mod0_src 0 pwl(0 0 1.0001e-07 0 1.0006e-07 1.8 1.00061e-07 1.8)"
    assert text["vmod2"] == "mod2_src 0 pwl(0 0 1e-07 0)"
    with pytest.raises(MeasureError):
        modulator.pwl_lines(np.array([[100e-9, 10]]), 1.8, 100e-9)


GOOD = "mash11_words n_int=10 frac=16384 dither=0\nmod 1 10\nmod 67300 11\nend 300001\n"


def test_parse_good():
    changes = modulator.parse_words(GOOD, 10, 0x4000, False, 300e-9)
    assert changes.tolist() == [[1e-12, 10], [67.3e-9, 11]]


@pytest.mark.parametrize("text", [
    "",
    GOOD.replace("frac=16384", "frac=16385"),
    GOOD.replace("dither=0", "dither=1"),
    GOOD.replace("end 300001\n", ""),
    GOOD.replace("end 300001", "end 299999"),
    GOOD.replace("mod 67300 11", "mod 67300 eleven"),
    GOOD.replace("mod 1 10\n", ""),
    GOOD.replace("mod 67300 11", "mod 67300 11\nmod 67300 9"),
    GOOD.replace("mod 67300 11", "mod 67300 16"),
    GOOD + "mod 300002 9\n",
])
def test_parse_garbled_fails(text):
    with pytest.raises(MeasureError):
        modulator.parse_words(text, 10, 0x4000, False, 300e-9)


@pytest.mark.parametrize("n_int, frac, first, high", [
    (7, 0, FIRST_RISE, HIGH), (13, 0, FIRST_RISE, HIGH), (10, 0x10000, FIRST_RISE, HIGH),
    (10, -1, FIRST_RISE, HIGH), (10, 0, 0.0, HIGH), (10, 0, 10.1e-9, HIGH), (10, 0, FIRST_RISE, 10e-9),
])
def test_settings_out_of_range(tmp_path, n_int, frac, first, high):
    with pytest.raises(MeasureError):
        modulator.run_words(tmp_path, n_int, frac, first, high, RELEASE, STOP)


def test_missing_iverilog_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(MeasureError):
        modulator.run_words(tmp_path, 10, 0x4000, FIRST_RISE, HIGH, RELEASE, STOP)


def test_lines_name_the_settings(tmp_path):
    lines = modulator.mash_lines(tmp_path, 10, 0x4000, FIRST_RISE, HIGH, RELEASE, STOP, 1.62)
    assert lines[0].startswith("* MASH 1-1 words from the RTL in Icarus: n_int 10, frac 0x4000")
    assert sum(line.startswith("vmod") for line in lines) == 4
    assert "1.62" in lines[1] or "1.62" in lines[3]
