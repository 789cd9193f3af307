# A value in an ngspice log was cut by a note

A noise deck printed a value of about -0.017 (in ngspice's form -1.7...e-02) while ngspice reported
dynamic gmin stepping, and the log held `vp_vctrl_02 = -1.7Note: Starting dynamic gmin stepping`.
The log reader took the number up to the first character that is not part of one and returned -1.7,
so a bias point was wrong by a factor of 100 with no error.

ngspice writes its notes to stderr and its printed values to stdout, and the bench runner sent both
into one pipe, where they can interleave within a line. The runner now reads the two streams apart
and writes them to the log one after the other (`measure/ngspice.py`), and a value is accepted only
when a space or the end of the line follows it, so a value that is cut still fails rather than reads
wrong. `tests/test_ngspice.py` holds the cut line as a case.
