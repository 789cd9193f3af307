import pytest

from bench.model.binary import need, parse_figures
from measure.waveform import MeasureError


def test_figures_parsed():
    text = "# locked 8.4 us\nlock_us = 8.402\n\ncalfail = 0\n"
    assert parse_figures(text, "coldstart") == {"lock_us": 8.402, "calfail": 0.0}


def test_garbled_or_missing_output_fails():
    for text in ("lock_us = fast\n", "lock_us 8.4\n", "lock_us = 1\nlock_us = 2\n", "", "# only a comment\n",
                 " = 3\n", "jitter_ps = nan\n", "lock_us = inf\n"):
        with pytest.raises(MeasureError):
            parse_figures(text, "case")
    with pytest.raises(MeasureError):
        need({"lock_us": 1.0}, "calfail", "coldstart")
