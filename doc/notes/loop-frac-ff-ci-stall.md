# lock_frac at ff stalled in the clean-clone run

In the clean-clone CI run of commit 8982f0d, every loop bench finished in 18 to 27 CPU minutes
except lock_frac at ff. Its closed-loop deck was still running after 70 CPU minutes, 45 of them
alone on the machine, and was stopped by hand, so the run ended SIGNOFF FAIL on that item.

The same deck was then run alone from that run's folder (`ngspice -b loop.sp` with every file as
the bench wrote it, trim code 58, refin at 45 % duty). It took 15.5 CPU minutes for 31432 points
(51 per oscillator cycle) and locked. The bench's own measurements on its waveform give 2.3 ppm
over the last 20 reference periods, the period-4 lag pattern 2.26, 2.97, 1.73 and 3.47 ns, and
vctrl 0.496 V. Two runs of that deck in the same environment gave the same centre-tap edges to
the picosecond over the first 120 ns, so the deck is deterministic there.

Cause not found. The stalled process was computing (one thread at full load, the co-simulation
thread asleep), not waiting. The differences between the two runs are the environment (the CI run
had an empty HOME, a reduced environment and OMP_NUM_THREADS=1) and the machine's load during the
first 25 minutes, when the Icarus thread of d_cosim was scheduled among eight other simulations.
A rerun of the deck in the CI's reduced environment, with an empty HOME and OMP_NUM_THREADS=1,
gave the same centre-tap edges to the picosecond over the first 120 ns, so the environment alone
does not change the run. That leaves the machine's load. A trajectory that depends on how the
co-simulation thread is scheduled would explain a different and slower run. The next step is a
comparison of the modulator's words at the divider between a loaded and an unloaded run.
