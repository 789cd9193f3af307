# d_cosim runs on without its model

When sim_args named a .vvp that did not exist, ngspice 45 printed "Unable to open input file" and then never finished (the trial was stopped after 60 s). A port-count mismatch between the d_cosim instance and the Verilog module is only a warning ("mismatched XSPICE/co-simulator input counts"), and the run goes on with the modulator cut off. Neither message is caught by the error patterns of the deck runner.

The demo in bench/loop/cosim.py now checks that the image exists before ngspice starts. Its check_log rejects both messages and requires the line that the wrapper prints when Icarus loads it, with the expected n_int, frac and dither. Every deck that includes mash_lines should pass its log through check_log.

The loop decks no longer run the modulator in d_cosim, and bench/loop/cosim.py, its deck and its tests are gone: the words now come from the RTL in Icarus ahead of the deck (finding B5 of the design review). bench/loop/modulator.py fails on a missing tool or an output without its banner in the same way.
