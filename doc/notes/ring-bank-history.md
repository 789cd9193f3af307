# Band frequency depends on how the bank bits were switched

An open bank bit leaves the lower plate of its MIM floating between the MIM and the off switch's drain. The plate then holds whatever charge it had when the switch opened, so it swings with its stage output around a level that depends on the output's voltage at that moment. Where the plate swings more than about 0.4 V below ground, the off switch conducts backwards for part of every cycle (its drain becomes its source, with the gate at 0 V) and the drain junction forward-biases, so part of the bit's capacitance stays on the stage. The band frequency therefore depends on the history of the bits and not only on the code.

We saw it when the ring bench began stepping the cap code with the ring running. Range 1, cap 128 at vhi (tt, 27 °C, 1.8 V, schematic), with every plate probed:

| Start of the band | Open plates on phase1 and phase3 (lowest level) | Open plates on phase2 (lowest level) | Frequency against the start from the operating point |
|---|---|---|---|
| from the operating point (.ic phase1 = 0), edges 16 to 22 | 0.00 V | -0.47 V | reference |
| same run, edges 128 to 134 | 0.00 V | -0.41 V | -0.01 % |
| stepped from cap 127 with the ring running | -0.58 V | -0.11 V | -0.19 % |

From the operating point every open plate starts at 0 V with phase1 and phase3 low and phase2 high, so the phase2 plates are driven below ground and the others are not. A bit that opens with the ring running takes the stage's voltage at that instant instead. The plates then drift back over thousands of cycles through the backward conduction and the switch's leakage (0.06 V in the first 112 cycles on phase2 above), so neither state is the one the ring settles to.

Over a sample of 64 codes in all four ranges at vlo and vhi, the stepped ring bench and the same bands run from the operating point (edges 48 to 54) differ by up to 0.21 % at the carries, where several plates open at once, and at the code after them (range 0 cap 128, range 1 cap 64, 128 and 129, range 2 cap 129). At 92 of the 128 points they agree within 0.05 %. 0.21 % is 40 % of a typical code step and 16 % of a band's width. At ff the carry from cap 63 to 64 in range 0 lowered the band by 1.4 % at vhi and 0.5 % at vlo, so that band came out half as wide as its neighbours. In the chip the sequencer's search switches the bits with the ring running, so the locked band can sit up to that far from the frequency that the bench gives for its code until the plates have drifted back.

The fix belongs to the drawn ring, together with the one in the note on the ss band overlap: a weak pull-up that holds each open lower plate near vdda, so that the off switch never conducts and the plate's level no longer depends on when the bit opened. The figures above come from decks run by hand beside the ring bench (ring and bias cells staged by `signoff sim signoff/reissuesynth.toml ring --corner tt`).
