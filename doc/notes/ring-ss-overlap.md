# Band overlap misses at ss

At ss (1.71 V, 125 °C, res and cap high) the ring bench gave overlap_pct = 8.4 against the specification's 15 %, while tt gave 63.7 %. Once the band runs skipped the bias settling edges (see the note on the ring bench's settling) the figures became 4.2 % at ss and 61.2 % at tt. The step and K_VCO figures below come from the earlier runs. Two things add up there. K_VCO/f is lower at ss (4.9 to 6.8 %/V in the bands between 0.8 and 1.2 GHz, against 6.3 to 8.3 %/V at tt) and the window is only 0.176 V wide, so the narrowest band is 0.86 % wide. The low cap bits are not binary either. cap0, the series pair, is worth only about 0.72 of half of cap1, because its switch still conducts a little when its drain swings below ground, and cap2 and cap3 are about 8 % heavier than cap1 per fF. The carries at 1 to 2 and 7 to 8 then step by about 2 LSB (up to 1.27 % at ss), and at ss the upper carries step back by up to 0.47 %. The worst pair is range 2, cap 7 and cap 8, near 1.16 GHz.

The fix is not in the cell yet. Resizing alone does not do it. A scratch copy with cap0's upper MIM at 2.25 x 2.25 um, cap2 and cap3 trimmed by 7 to 8 % and the upper bits by another 4.5 % still stepped by 0.88 % at 1 to 2 and 1.05 % at 3 to 4 in range 0 at ss. The off switches must stop conducting, for example with a weak pull-up that holds each open lower plate near vdda, and the bank then needs retrimming and all three corners rerun. Raising K_VCO/f would also widen the bands, but it moves the loop's bandwidth.
