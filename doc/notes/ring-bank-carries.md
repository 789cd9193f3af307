# Band bank carries left gaps inside a range

In the first bank the upper bits sat on one or two stages (cap5 all on phase2, cap6 on phase1 and phase3). The tt sweep showed an 11 % step at the 95 to 96 carry in every range, where 148 fF moves from phase1 and phase3 to phase2. Capacitance on one stage slows that stage and also the next one, whose input then ramps slowly through its weak switch, so a fF does not weigh the same on every stage.

Splitting cap4 to cap7 evenly over the three stages brought the worst carry step down to 1.9 %, which is still wider than a band (about 1.3 %). The remaining excess came from the low bits being worth less than their drawn capacitance (the series pair and the off-state residue of each switch). A first trim of 10 to 20 % overshot and made the carries step down by up to 1.3 %. Trimming the upper MIMs to 70, 136, 269 and 533 fF instead gave carry steps of 0.07 to 0.85 % in range 0 and range 3 at tt, and the full tt sweep has every code step between 0.08 and 1.06 %, all positive, so each range is monotonic again. The four ranges overlap anyway, but the sequencer's binary search runs inside one range and needs that.

## Carries against the corner

The two-pair ring's bank was retrimmed with its open-plate holds so that every carry of range 1 stepped by 0.2 to 0.7 % at tt (scratch runs by hand before the last trim, schematic). The same bank stepped by -0.6 % at ss and +1.6 % at ff at cap 127 to 128, and by -0.05 and +1.5 % at cap 63 to 64. Against cap4, which sits on all three stages, cap7 weighs 7.72 at tt, 7.61 at ss and 8.04 at ff, and cap0 to cap3 on single stages hold their ratios within 1 to 3 %. A carry of the top bit is the difference of two sums of about 70 % of the frequency, so a 2 % change in the bits' relative weight moves it by more than a band's width.

The carries also grow with the range, that is with the stage current. cap6 and cap7 were therefore trimmed below the tt optimum, cap6 by 1.6 % and cap7 by 2.2 % of capacitance, which trades the ss carries (negative steps, which only add overlap while they stay under a band's width) against the ff ones. The ring bench then gives these steps at cap 127 to 128 (schematic, the runs of the ring's results table):

| Corner | range 0 | range 1 | range 2 | range 3 |
|---|---|---|---|---|
| tt | -0.81 % | -0.39 % | -0.11 % | +0.14 % |
| ss | -1.87 % | -1.34 % | -0.96 % | -0.69 % |
| ff | +0.53 % | +1.06 % | +1.44 % | +1.70 % |

Only the pairs that reach into 0.8 to 1.2 GHz count for the overlap: ranges 1 to 3 at tt, range 3 at ss, and ranges 0 and 1 at ff. Before the last 0.7 % off cap7 the ff step of range 1 was 1.37 % and range_overlap_pct read 4.0 % there. It now reads 25 %, but the ff carries of ranges 2 and 3 and the ss carries of ranges 0 and 1 leave gaps outside 0.8 to 1.2 GHz, and the margin is small at both ends. A bank whose upper bits are not compared with the sum of single-stage bits would close it for good, for example the top three bits decoded into seven equal elements inside the ring, which cuts each carry's error by four.
