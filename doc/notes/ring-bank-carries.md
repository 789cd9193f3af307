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

## Carries on the extracted ring

The drawn bank is not the schematic's bank. Every bank node carries 1 to 6 fF of bottom plate and wiring against the 1 fF estimate, and Magic adds about 0.2 fF of plate edge per um of each MIM's perimeter, both of which weigh more on the small bits. The open plates' level also matters, because an open switch's drain junction is part of the bit's residue. Below, a positive step is a fall of frequency from cap 127 to 128 (a monotonic carry), in ranges 0 to 3 (ring bench, extracted).

| Ring | tt | ss | ff |
|---|---|---|---|
| vhold 1.12 V, cap7 9 um (first extracted run) | -0.91, -0.46, -0.27, -0.03 % | -1.88, -1.29, -1.06, -0.74 % | 0.00, +0.52, +0.68, +0.89 % |
| vhold one Vsg, cap7 9 um (clean-clone CI of ef74573) | +0.02, +0.21, +0.32, +0.46 % | -0.88, -0.54, -0.44, -0.24 % | +1.06, +1.14, +1.18, +1.24 % |
| vhold one Vsg, cap7 8.98 um (clean-clone CI of e91bca9) | -0.20, +0.01, +0.13, +0.27 % | -1.08, -0.75, -0.63, -0.44 % | +0.88, +0.95, +1.00, +1.09 % |
| cap5 to cap7 of cap4-sized units (clean-clone CI of 676a7bb) | -0.12, +0.06, +0.18, +0.31 % | -0.23, +0.01, +0.15, +0.32 % | +0.19, +0.30, +0.36, +0.43 % |

With the first extracted ring the logic bench failed three cases at tt, all at 8.5 in range 2 where the carry rose by 0.27 %: the band search ended at cap 126 against the best 128 in the cold start and in the ratio change in lock, and the temperature ramp ended with an XOR margin of -12.3 ps. Lowering vhold (note on the open-plate hold) raised every small bit's residue and turned the tt carries monotonic, and the logic bench passed all 44 cases. It also made the ff carries fall by up to 1.24 %, wider than 85 % of a band there, and range_overlap_pct read 11.9 % at ff (range 1, cap 127) in that CI run. cap7 is now 8.98 um (0.4 % less capacitance), which moves the carry by about 0.2 % (0.41 of a percent of frequency for each percent of cap7, from the bands at cap 0 and 128), and range_overlap_pct reads 34.0, 41.1 and 19.3 % at tt, ss and ff, the worst now the 31 to 32 carry of range 0 at ff.

The spread of about 2 % between ss and ff is left. At ss the carries of every range still rise, so a band search at ss can end a few codes from the best band (pending list). The decoded top bits proposed above would remove the comparison of single-stage and three-stage bits.

## The bank of units

The spread of about 2 % between ss and ff opened gaps on fast silicon run hot, and most of it came from the MIM's edge term, which moves a small square more than a large one with the capacitor corner (note on the hot carries). cap5 to cap7 are now 2, 4 and 8 units the size of cap4's, which took the spread of the 127 to 128 carry over the four ranges and three corners from 2.17 % (-1.08 to +1.09 %) to 0.66 % (-0.23 to +0.43 %) in the ring bench (last two rows above). In the same run the 191 to 192 carry still rises by 0.04 to 0.20 % at tt and 0.06 to 0.25 % at ss in every range, and 63 to 64 and 127 to 128 rise by up to 0.23 % in range 0, so a band search can still end a code or two from the best band (pending list); the logic bench passes all 44 cases at tt.
