# synth_ctrl: setup at the slow corner in the first flow runs

The first runs of the OpenROAD flow missed setup at the slow Liberty corner (ss, 1.60 V, 100 °C) by about 10 ns in the fbdiv domain after the clock tree and 7 ns in the ref domain after placement (scratch flow runs on the RTL of commit 29f718a). The figures in this note come from scratch runs of the flow during the changes, except the last, which is the flow bench's.

## Adders

ORFS maps every adder onto the kit's full adders, which chain into a ripple carry of about 0.85 ns a bit at that corner. The flow now leaves adders to Yosys and abc (ADDER_MAP_FILE empty), and the fbdiv miss fell to 4 to 5 ns.

## Holdover timer (fbdiv)

The holdover timer in ref_monitor added mod·2^16 to a phase and then subtracted the ratio twice in turn, each step behind a comparison, with an 11-bit period count after it, all within one fbdiv cycle of 7.5 ns. It now counts oscillator cycles down from 1024·N, rounded up, taking mod away on every fbdiv cycle, and ends when the count passes zero. The count is kept one short, so that the end is its sign bit and no comparison lies on the cycle. Because 1024 periods of a held oscillator are 1024·N oscillator cycles, it ends on exactly the same fbdiv cycle as before. A check of both forms over random ratios from 8 to 13 and every modulus from 7 to 15 agreed on every end, and the directed dropout case still restarts 10.28 µs after lor (Icarus, `tests/test_synth_ctrl.py`).

Two intermediate forms counted up and compared the count with the ratio. abc built that comparison as a ripple of majority gates, and they still missed by 0.8 to 1.1 ns, and by 2.4 ns with the comparison registered. With the count-down, fbdiv had 1.56 ns of slack after the clock tree, and it no longer appears among the failing paths.

## Band search (ref)

The count error of the band search was a 26-bit subtraction followed by a negation for its magnitude, a 26-bit comparison with the best error and the choice of the next code, and the stored errors were negated again inside the comparison of the two bracketing codes. The error and its negative are now formed side by side, the stored errors are magnitudes, and the count's length (16 or 64 periods) comes from a flop rather than from decoding the state. The function is unchanged, and the cold start at 10.25 still locks in 8.26 µs with trim 22 and cap 108.

After global routing the miss fell from 1.10 to 0.63 ns, and the routed block misses by 0.34 ns (flow bench at commit fe018d9). What is left starts at the ratio that cdc_mirror delivers, through the test for a new ratio (ratio against ratio_last, the size of the step, and the restart branches that follow it) and through the count error. Acting on the count one period later would cut the second group, but it lengthens each count by a period (a cold start at 8.51 locked in 8.38 µs against 8.26), and the directed tests whose stand-in oscillator places fbdiv by the lock time then lose the straddling and repeated samples that they check for, so it was not kept. The next step is to work out the new-ratio test when cdc_mirror takes the word, from the held word against the present one, so that the sequencer reads two flags.
