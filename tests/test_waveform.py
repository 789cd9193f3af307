import numpy as np
import pytest

from measure.waveform import MeasureError, crossings, load_wrdata, merge_repeated_times


def test_crossings_of_a_sine():
    time = np.linspace(0, 3e-9, 3001)
    value = 0.9 + 0.9 * np.sin(2 * np.pi * 1e9 * time)
    rises = crossings(time, value, 0.9, "rise")
    falls = crossings(time, value, 0.9, "fall")
    assert np.allclose(rises, [1e-9, 2e-9], atol=1e-13)
    assert np.allclose(falls, [0.5e-9, 1.5e-9, 2.5e-9], atol=1e-13)


def test_crossings_rejects_unknown_edge():
    with pytest.raises(ValueError):
        crossings([0, 1], [0, 1], 0.5, "up")


def test_load_wrdata(tmp_path):
    path = tmp_path / "w.txt"
    path.write_text("time v(a) v(b)\n0 1 2\n1e-9 3 4\n")
    columns = load_wrdata(path, ["v(a)", "V(B)"])
    assert columns["v(b)"].tolist() == [2, 4]


@pytest.mark.parametrize("text", ["", "time v(a)\n0 x\n", "time v(a)\n0 1 2\n", "time v(a)\n1 0\n0 1\n"])
def test_load_wrdata_garbled(tmp_path, text):
    path = tmp_path / "w.txt"
    path.write_text(text)
    with pytest.raises(MeasureError):
        load_wrdata(path, ["v(a)"])


def test_load_wrdata_missing(tmp_path):
    with pytest.raises(MeasureError):
        load_wrdata(tmp_path / "none.txt", ["v(a)"])
    path = tmp_path / "w.txt"
    path.write_text("time v(a)\n0 1\n")
    with pytest.raises(MeasureError):
        load_wrdata(path, ["v(b)"])


def test_merge_repeated_times_keeps_the_last_row():
    columns = {"time": np.array([0.0, 1.0, 1.0, 1.0, 2.0]), "v(a)": np.array([5.0, 6.0, 7.0, 8.0, 9.0])}
    merged = merge_repeated_times(columns)
    assert merged["time"].tolist() == [0.0, 1.0, 2.0]
    assert merged["v(a)"].tolist() == [5.0, 8.0, 9.0]


def test_merge_repeated_times_refuses_backwards_or_missing_time():
    with pytest.raises(MeasureError):
        merge_repeated_times({"time": np.array([0.0, 2.0, 1.0]), "v(a)": np.zeros(3)})
    with pytest.raises(MeasureError):
        merge_repeated_times({"v(a)": np.zeros(3)})
    with pytest.raises(MeasureError):
        merge_repeated_times({"time": np.array([0.0]), "v(a)": np.zeros(1)})
