# d_cosim image lost in a run folder with capitals

A loop bench started from a clone at a path with capital letters (/tmp/expA) stopped in its pre-run with "Unable to open input file". The deck named the Icarus image by its absolute path inside sim_args, and ngspice folds the whole deck to lower case, quoted strings too, so d_cosim looked for /tmp/expa/... instead. The CI runs had passed only because their paths happened to be lower case.

The deck now names the image relative to the run folder, which is where ngspice is started. The cosim tests run the modulator demo in a folder called RunFolder; with the old line that test fails after its 300 s time-out.

The loop decks no longer run the modulator in d_cosim, and bench/loop/cosim.py, its deck and its tests are gone: the words now come from the RTL in Icarus ahead of the deck (finding B5 of the design review). bench/loop/modulator.py fails on a missing tool or an output without its banner in the same way.
