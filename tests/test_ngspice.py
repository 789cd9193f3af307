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
