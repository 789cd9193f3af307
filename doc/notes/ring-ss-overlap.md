# Band overlap misses at ss

At ss (1.71 V, 125 °C, res and cap high) the ring bench gave overlap_pct = 8.4 against the specification's 15 %, while tt gave 63.7 %. Once the band runs skipped the bias settling edges (see the note on the ring bench's settling) the figures became 4.2 % at ss and 61.2 % at tt. The step and K_VCO figures below come from the earlier runs. Two things add up there. K_VCO/f is lower at ss (4.9 to 6.8 %/V in the bands between 0.8 and 1.2 GHz, against 6.3 to 8.3 %/V at tt) and the window is only 0.176 V wide, so the narrowest band is 0.86 % wide. The low cap bits are not binary either. cap0, the series pair, is worth only about 0.72 of half of cap1, because its switch still conducts a little when its drain swings below ground, and cap2 and cap3 are about 8 % heavier than cap1 per fF. The carries at 1 to 2 and 7 to 8 then step by about 2 LSB (up to 1.27 % at ss), and at ss the upper carries step back by up to 0.47 %. The worst pair is range 2, cap 7 and cap 8, near 1.16 GHz.

## Fix

Every open lower plate is now held at vhold (1.12 V at tt from a PMOS follower of vref) through an NMOS switch and a resistor, so it no longer swings below ground (note on the open-plate hold). The bank was then retrimmed against the holds: cap0's upper MIM grew to 2.17 x 2.17 um, every bit switch got W in proportion to its capacitance (the minimum switches of cap0 and cap1 could not short their plates at ss, where cap0 was then worth 0.03 % against about 0.8 % for cap1), and the upper bits were resized so each carry steps by about one cap0 step at tt. The window grew from 0.10 to 0.12 of vdda (vlo 0.19, vhi 0.31) and the fixed load to 58 fF, because the cap0 step at the fast end of range 0 came out near 1 % at ss against bands 1.1 % wide.

The ring bench at ss (schematic) now gives overlap_pct 54 % and range_overlap_pct 21 % (figures in the ring's results table), against 6.0 % before. The carries of the upper bits move with the corner, and cap7 was trimmed so that ss and ff both keep 15 % inside every range between 0.8 and 1.2 GHz (note on the bank carries).
