# Metered power run was too dear for CI

With each block of synth_core fed through its own 0 V source, the power bench's 250 ns loop deck took 17.7 CPU minutes of ngspice at tt against 5.0 before (clean-clone CI of 1865438), and the run cost 19.72 lock-deck units. The meters add a branch equation between the shared supply and every block, and each time point became about three times dearer. Its operating point also needed source stepping after gmin stepping failed.

The metering moved to its own bench, `power_blocks`, which no row reads, so CI runs only the unmetered `power` bench (7.2 bench CPU minutes in the clean-clone CI of 62a9aef). The datasheet's power by block comes from one `power_blocks` run at tt, and it names that run.

The same CI run failed on the logic fault, because its patch still removed the old holdover counter's reset after the timer was rewritten for slow-corner setup. The patch was made again against the new timer, and the reset bench was run on a patched copy, which gave 3 unknown outputs.
