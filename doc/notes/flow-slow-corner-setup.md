# synth_ctrl: setup at the slow corner in the first flow runs

The first runs of the OpenROAD flow missed setup at the slow Liberty corner (ss, 1.60 V, 100 °C) by about 10 ns in the fbdiv domain after the clock tree and 7 ns in the ref domain after placement (scratch flow runs on the RTL of commit 29f718a). The figures of the first three sections come from scratch runs of the flow during the changes, except the last, which is the flow bench's, and those of the last section from the flow bench.

## Adders

ORFS maps every adder onto the kit's full adders, which chain into a ripple carry of about 0.85 ns a bit at that corner. The flow now leaves adders to Yosys and abc (ADDER_MAP_FILE empty), and the fbdiv miss fell to 4 to 5 ns.

## Holdover timer (fbdiv)

The holdover timer in ref_monitor added mod·2^16 to a phase and then subtracted the ratio twice in turn, each step behind a comparison, with an 11-bit period count after it, all within one fbdiv cycle of 7.5 ns. It now counts oscillator cycles down from 1024·N, rounded up, taking mod away on every fbdiv cycle, and ends when the count passes zero. The count is kept one short, so that the end is its sign bit and no comparison lies on the cycle. Because 1024 periods of a held oscillator are 1024·N oscillator cycles, it ends on exactly the same fbdiv cycle as before. A check of both forms over random ratios from 8 to 13 and every modulus from 7 to 15 agreed on every end, and the directed dropout case still restarts 10.28 µs after lor (Icarus, `tests/test_synth_ctrl.py`).

Two intermediate forms counted up and compared the count with the ratio. abc built that comparison as a ripple of majority gates, and they still missed by 0.8 to 1.1 ns, and by 2.4 ns with the comparison registered. With the count-down, fbdiv had 1.56 ns of slack after the clock tree, and it no longer appears among the failing paths.

## Band search (ref)

The count error of the band search was a 26-bit subtraction followed by a negation for its magnitude, a 26-bit comparison with the best error and the choice of the next code, and the stored errors were negated again inside the comparison of the two bracketing codes. The error and its negative are now formed side by side, the stored errors are magnitudes, and the count's length (16 or 64 periods) comes from a flop rather than from decoding the state. The function is unchanged, and the cold start at 10.25 still locks in 8.26 µs with trim 22 and cap 108.

After global routing the miss fell from 1.10 to 0.63 ns, and the routed block misses by 0.34 ns (flow bench at commit fe018d9). What is left starts at the ratio that cdc_mirror delivers, through the test for a new ratio (ratio against ratio_last, the size of the step, and the restart branches that follow it) and through the count error. Acting on the count one period later would cut the second group, but it lengthens each count by a period (a cold start at 8.51 locked in 8.38 µs against 8.26), and the directed tests whose stand-in oscillator places fbdiv by the lock time then lose the straddling and repeated samples that they check for, so it was not kept. We then moved both groups off the delivered ratio, in three more flow runs.

## New ratio and count error (ref)

Each of these runs is the flow bench (`signoff sim signoff/reissuesynth.toml flow --corner tt`) on a copy of the branch's tree with the change in place. The second is the design as committed (54435a2).

In the first, the sequencer tests a new ratio on the word that config_mirror is about to hand over. cdc_mirror now also gives the reader its held word and its take strobe, and two flops enabled by the take record whether the ratio moves and whether the step lies within the tracker's reach. The sequencer reads the new-ratio flag as a flop ANDed with a flop that marks the period after a take, which is exactly the period in which the old comparison was true. The search also counted against its own copy of the ratio, a period late. That copy equals the ratio whenever a count is read, because a new ratio restarts the search first. We stopped the run after the clock tree, where the estimate still missed by 1.11 ns from count_in_range through the count's shift and the subtraction into best_range, and by 0.56 ns on the reach test, whose 20-bit subtraction from the held word did not fit the 10 ns crossing bound.

In the second, the reach test compares the held word with two bounds, the ratio plus and minus a 256th of it, which are registered a period after the ratio. That is safe because the mirror never takes two words within two periods. The count's length went into the target instead of the count, and the target, registered a period behind the state and the ratio, took the place of the copy. It is the ratio for a 16-period count and four times the ratio for a 64-period one, so the count enters the subtraction unshifted. A cap count's error then comes out four times as large, which no comparison notices, since errors are only compared within one step of the search. The routed block met setup at the slow corner by 0.011 ns, with route_violations 0, hold 0.188 ns at the slow corner, setup 1.821 ns and hold 0.071 ns at the fast one, 4252 cells and 43470 µm². The band search kept 0.47 ns on the reach test and 0.54 ns from the count into cap. The worst paths were now the mod and half ports, launched on ref's falling edge by set flops with 1.2 ns from clock to output, which the repair had left at 0.011 ns against its 0.05 ns margin on estimated parasitics.

In the third, the borrow out of the target's twelve low bits was also worked out in flops, because the count has twelve zero bits below it, so that the count met only a 14-bit subtraction. The flow's setup repair margin also went from 0.05 to 0.2 ns, to cover the difference between estimated and extracted parasitics on the divider ports. The count's path into cap gained 0.38 ns (0.92 ns of slack), and the ports kept 0.03 ns, but abc built the reach test's comparison as a ripple of 13 majority gates, and that path from ratio_lowest missed by 0.265 ns (route_violations 0, setup 1.828 ns and hold 0.077 ns at the fast corner, hold 0.191 ns at the slow one, 4412 cells, 44389 µm²). In the second run the reach test also met, with its slowest path starting at the held word (0.47 ns under the crossing bound). The third form was not kept, and the branch stays at the second. A next step would be to write the reach test as a comparison that abc cannot turn into a ripple, or to compare the held word a period before the take, since it is already still by then.

Each change was checked against the RTL of commit fdb7671 in Icarus. The directed bench ran on both with a trace of every output pin and the APB read data at each edge of ref and each falling edge of fbdiv, over 28 cases: cold starts at four ratios, both lock holds, the offset sweep, both stopped-reference cases, three dropouts in the search, the locked dropouts, override, calfail, tracking, the APB ranges and eight ratio changes in lock, held and searched. The traces and the printed results were identical. The split subtraction also agreed with the plain one, and the cap errors with four times the old ones, over 200000 random counts, ratios and steps (a Python model of the bit fields). No directed case changes the ratio in the very period that a count is read, which the RTL settles by letting the restart win.
