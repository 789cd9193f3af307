# K_VCO/f spread over the band search's picks

The ring bench emulates the sequencer's band search for 0.8, 1.0 and 1.2 GHz and compares K_VCO/f at the three picked bands with the typical value at 1.0 GHz. The spread is within 10 % at tt and ff and misses at ss (figures in the ring's results table).

K_VCO/f depends on the cap code. Scratch runs at vlo and vhi (two-pair ring before the last trim, schematic) gave, for cap 20, 80, 128 and 200:

| Corner, range | cap 20 | cap 80 | cap 128 | cap 200 |
|---|---|---|---|---|
| tt, range 0 | 5.31 | 5.66 | 5.77 | 5.85 |
| tt, range 3 | 4.67 | 5.23 | 5.51 | 5.78 |
| ss, range 3 | 4.43 | 4.96 | 5.19 | 5.40 |
| ff, range 1 | 5.66 | 5.95 | 6.12 | 6.30 |

At small load the switches set more of each edge, so the frequency follows the starve current less steeply. The range slices were first given equal transconductance per unit, and K_VCO/f at cap 128 then fell from 7.1 %/V in range 0 to 6.0 %/V in range 3 at tt. The range0 and range1 slices now have 20 and 25 % more transconductance per unit, which flattens the ranges to within about 5 % at one cap code.

What is left is the cap code. At ss the search puts 1.0 and 1.2 GHz in range 3 (cap 86 and 46), because ss is slow, and 1.2 GHz lands at a low cap code, where K_VCO/f is lowest (4.76 %/V against 5.81 at tt). Neither the range weights nor the overall gain can fix that, since the spread is a ratio. The stage would need switches stronger against the sources at small load, or a vctrl share that grows towards cap 0, and both move the bands and the power.

With the resistor-fed fixed current and the retrimmed slices (ring bench, schematic), the spread reads 6.9 % at tt and 4.2 % at ff. It still misses at ss (17.3 %), where the search picks range 3 at cap 88 and 48 for 1.0 and 1.2 GHz (5.15 and 4.83 %/V against 5.84 at tt).

## Attempts at ss

| Cell (ring bench at ss, schematic) | kvco_spread_pct at ss | picks for 0.8, 1.0, 1.2 GHz |
|---|---|---|
| two starve pairs fed from I0, range slices weighted 20 and 25 % up | 18.0 | range 2 cap 111, range 3 cap 86, range 3 cap 46 |
| fixed current from resistors, slices' Rdeg retrimmed | 17.3 | range 2 cap 109, range 3 cap 88, range 3 cap 48 |
| the same with twice the fixed diode's current (not kept, note on the ring's phase noise) | 18.1 | the same picks |
| the cell as built, two periods a code (clean-clone CI of e5a9007) | 17.8 | the same picks |

None of the three cells moved the pick for 1.2 GHz off cap 46 to 48 of range 3, which sets the miss. The levers left are a vctrl share that grows towards cap 0, or a range 3 whose picks sit at higher cap codes, and both move the bands and the power.

