"""Reading ngspice's logs: the method that found the operating point."""

import pytest

from measure import ngspice
from measure.waveform import MeasureError

LOG = """Note: Starting dynamic gmin stepping
Note: Dynamic gmin stepping completed

Initial Transient Solution
--------------------------

Node                                   Voltage
----                                   -------
vdda                                      1.89
xcore.vctrl                            0.50567
xcore.xring.phase1                    -2.5e-07
vdda#branch                       -0.00148422

No. of Data Rows : 12
"""


def test_transient_operating_point_fails():
    ngspice.check_operating_point(LOG, "loop")
    fallback = LOG.replace("Note: Dynamic gmin stepping completed",
                           "Warning: source stepping failed\nNote: Transient op started\n"
                           "Note: Transient op finished successfully")
    with pytest.raises(MeasureError):
        ngspice.check_operating_point(fallback, "loop")


def test_measured_value():
    log = "period              =  1.00060e-09 targ=  4.10e-09 trig=  3.1e-09\nvmid = 0.9\n"
    assert ngspice.measured(log, "period") == pytest.approx(1.0006e-9)
    assert ngspice.measured(log, "vmid") == pytest.approx(0.9)


def test_measured_value_cut_by_a_note_fails():
    with pytest.raises(MeasureError):
        ngspice.measured("vp_vctrl_02 = -1.7Note: Starting dynamic gmin stepping\n", "vp_vctrl_02")
    with pytest.raises(MeasureError):
        ngspice.measured("vmid = \n", "vmid")
