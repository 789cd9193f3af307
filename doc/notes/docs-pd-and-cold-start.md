# The documents overstated pd and left out the start-up at ss_cold

Two statements in the documents were false.

pd was described as powering down the bias "and so the ring", and clearing ENABLE as a power-down. pd only turns off I0 in the bias. The ring's fixed starve current comes from res_high_po resistors on vdda into Mnfixed, and the ring has no pd input, so it keeps running with pd high and clocks the divider, the delay line and the counter. The logic document also said that lor cannot be flagged before the first ENABLE because the ring is off; the ring and fbdiv run then. No row of the specification sets an off-state power, and no run here measures one, so the fix is to the words: pd is now described as "I0 off" everywhere.

At ss, 1.71 V and -40 °C the τ replica reads slow at every trim code (note on the τ trim), so the sequencer's trim ends in calfail at its first test and the start-up stops before the band search. The pending list named this only as a crossing miss of the detector's centre, and the Known limits read as an offset. The datasheet and the README now say in their first paragraph that the synthesizer does not start there, and the Known limits and the pending row say why.
