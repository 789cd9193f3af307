# synth_ctrl: holdover shorter than 10 us with a frozen modulus

The first holdover timer counted 1024 cycles of fbdiv, on the grounds that fbdiv runs at the reference rate while the oscillator is held. It does not. Loss of reference freezes mod at whatever word the modulator last gave, so the divider goes on dividing by N_int + y with y anywhere from -1 to +2, and fbdiv runs at N/mod times the reference rate. At 10.25 with a frozen 9 that is 14 % fast. The directed case `dropout_allowed` in `tests/test_synth_ctrl.py` (a 2 us dropout with RESTART_ALLOW set, Icarus with the bench's stand-ins) restarted the search 9.02 us after lor rose, against the 10 us that holdover must last. Across ratios and frozen words the error can reach +28 % (8.99 with a frozen 7) and -20 %.

The timer now counts reference periods. Each fbdiv cycle adds mod/N periods through a small accumulator in the fbdiv domain, with mod and N read while they are held. The search may start after 1024 periods, which is at least 10.04 us for an oscillator held within 2 %. The same case now restarts 10.28 us after lor, and the test requires 10.0 to 10.6 us.
