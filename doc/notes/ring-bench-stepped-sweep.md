# Ring bench CPU time and the stepped sweep

The ring bench took 32.5 CPU minutes at tt on an otherwise quiet machine (`signoff sim signoff/reissuesynth.toml ring --corner tt` under `/usr/bin/time`, 1942 s user and 10 s system for 16.6 minutes of wall time), and about 45 minutes a corner in the CI run, where every bench shared the cores. Each of its 2048 band runs solved a fresh operating point and then simulated about 25 cycles, of which 16 were skipped while the bias nodes settled, at 47.5 points a cycle. A single point costs 0.64 to 0.84 ms of CPU (device loading is 80 % of it, and KLU was slower than Sparse 1.3 on this deck), so the bench's cost is the number of simulated cycles.

## Stepped sweep

The bench now steps the cap code with the ring running (bench/ring/ring_deck.py, `sweep_level`). Each level (vlo, vhi) first probes cap 0, 64, 128, 192 and 255 in every range, and the period of every other code is interpolated from those. A range is then cut into chunks whose estimated frequency falls by at most 15 %, since one transient has one time step, set to a fiftieth of the period of the chunk's fastest code. A chunk starts from the operating point at its first code, which skips 48 edges and measures 4 periods. Every later code arrives through the cap sources' PWL with a 100 ps edge, one edge is skipped and the next 4 periods are measured (`stepped_frequencies` in measure/ring.py). The 31 chunks of a level run in one ngspice process, with the cap sources' PWL set by `alter` before each transient.

At tt this took 12.9 CPU minutes (765 s user and 7 s system, 6.7 minutes of wall time) with other benches running on the machine, and about 10 minutes in a quieter hour with a 16-edge lead-in. That is a third of the old cost but more than the 8 minutes we aimed at. The remaining cost is about 6.3 cycles a code, plus the lead-in of each chunk.

| Run (tt, schematic) | cover_low_ghz | cover_high_ghz | overlap_pct | kvco_pct_per_v | kvco span (%/V) | power_mw | CPU minutes |
|---|---|---|---|---|---|---|---|
| CI run of 6bf0f16 | 0.326 | 1.724 | 61.2 | 7.37 | 6.2 to 8.3 | 3.34 | about 45 |
| band runs, this tree | 0.32565 | 1.7244 | 61.215 | 7.3703 | 6.22 to 8.33 | 3.3409 | 32.5 |
| stepped sweep | 0.32587 | 1.7221 | 62.966 | 7.4554 | 6.17 to 8.30 | 3.3409 | 12.9 |

## Accuracy

Against the old bench's bands.csv at tt, the stepped sweep differs by 0.057 % rms and by up to 0.24 % (range 0, cap 0 to 16), well above the 0.05 % we wanted. Most of that is the old bench's own error. We reran 64 codes (cap 0, 1, 5, 16, 31, 32, 64, 65, 100, 127, 128, 129, 160, 192, 224 and 255 in every range, at vlo and vhi) with the old band runs, each from the operating point and 103 cycles long, and measured 6 periods from edges 16, 48 and 80. Edges 16 to 22 reproduce the old bands.csv within 0.025 %. Edges 48 to 54 read up to 0.22 % higher in range 0 and up to 0.15 % lower in ranges 2 and 3, and edges 80 to 86 stay within 0.04 % of those. Something slower than the sinks' gate node therefore still moves after 16 edges, and the old figures carry that error.

Against edges 48 to 54 of the same runs, the stepped sweep agrees within 0.05 % at 92 of the 128 points and within 0.1 % at 119. The nine beyond 0.1 % lie at the carries and the code after them (range 0 cap 128, range 1 cap 64, 128 and 129, range 2 cap 129), up to 0.21 %. There the bits that open with the ring running leave their lower plates at a different level than a start from the operating point does (see the note on the band frequency's dependence on how the bits were switched). Band widths (f_hi - f_lo) differ by up to 7 % of a band's width, because vlo and vhi run in separate processes and their bits open at different phases.

The same stepped sweep at ss and ff (`signoff sim signoff/reissuesynth.toml ring --corner ss`, `--corner ff`) against the CI run of 6bf0f16:

| Figure | ss, CI | ss, stepped | ff, CI | ff, stepped |
|---|---|---|---|---|
| cover_low_ghz | 0.252 | 0.2521 | 0.435 | 0.4353 |
| cover_high_ghz | 1.258 | 1.2562 | 2.386 | 2.3854 |
| overlap_pct | 4.2 | 5.97 | 80.9 | 81.47 |
| kvco_pct_per_v | 6.16 (range 3, cap 59) | 5.97 (range 1, cap 3) | 9.95 (range 1, cap 114) | 9.95 (range 1, cap 114) |
| kvco span (%/V) | 5.4 to 6.9 | 5.41 to 6.87 | 8.2 to 10.5 | 4.73 to 10.45 |
| power_mw | 3.52 (range 3, cap 22) | 3.52 (range 3, cap 21) | 4.96 (range 2, cap 117) | 4.22 (range 1, cap 73) |
| CPU minutes | | 11.9 | | 11.9 |

At ff the stepped sweep gives range 0, cap 64 a band only half as wide as its neighbours (K_VCO/f of 4.7 %/V against 9.3 %/V): the carry from 63 opens six plates, and at vhi the band fell by 1.4 % where it fell by 0.5 % at vlo. We did not probe the plates at ff, but this is the pattern of the tt runs in the note on how the bits were switched. At ss the same band is 21 % narrower than its neighbours, and at ff two more bands differ by 19 %. The old bench's bands at tt and the stepped sweep's at tt have no band more than 15 % off its neighbours' width. The power band moved to another range at ff because the band centres moved, and power_mw then follows the range's current.

Neither method gives the band frequency to better than about 0.2 % while the open plates float. The cover figures hold within 0.15 %, but overlap_pct, which compares neighbouring bands of about 1.3 % width, moved by 1.8 points at tt, and at ss and ff the stepped sweep's band widths at the big carries are wrong by up to half. The stepped sweep is therefore weaker than the band runs for overlap_pct and the K_VCO/f figures until the drawn ring holds its open plates. With the plates held, both methods measure the same state and the stepped sweep costs a third of the CPU time.

## Shorter steps, tried and not kept

We tried two shorter sweeps at tt (`signoff sim signoff/reissuesynth.toml ring --corner tt`, schematic) and compared their bands.csv with the stepped sweep's above, at f_lo and f_hi of all 1024 codes. The aim was every band within 0.05 % and the printed figures unchanged at their shown precision.

| Run (tt, schematic) | Lead-in edges | Periods a code | Bands beyond 0.05 % (f_lo, f_hi) | Largest difference | overlap_pct | kvco span (%/V) | CPU minutes |
|---|---|---|---|---|---|---|---|
| stepped sweep | 48 | 4 | | | 62.966 | 6.17 to 8.30 | 12.9 |
| shorter lead-in and steps | 32 | 3 | 13, 8 | 0.32 % (range 2, cap 128, f_hi) | 62.991 | 6.00 to 9.99 | 8.2 |
| shorter steps | 48 | 3 | 9, 9 | 0.66 % (range 1, cap 128, f_hi) | 62.344 | 6.17 to 8.31 | 8.3 |

The rms difference was only 0.02 to 0.03 %, but every band beyond 0.05 % lies at a carry (cap 4, 16, 32, 48, 64, 80, 96 or 128) or up to seven codes after one. Shorter steps move the instants at which the bits switch against the ring's phase, and the plates that open with the ring running then float to another level, so those bands move by up to 0.7 % and band widths by up to 30 % (10 % in the second try). The first try widened the K_VCO/f span to 9.99 %/V and the second moved overlap_pct by 0.6 points. The bench therefore keeps 48 edges and 4 periods. The CPU minutes of both tries were measured with the loop benches running on the same machine, like the 12.9 above.

## Codes that open a bit

With the open-plate holds a bit that opens leaves its lower plate to settle onto vhold (R x C about 1.5 ns), and the band read in the first edges after it came out low. At tt the code after the 63 to 64 carry of range 1 read 0.97 % under code 63 and rose again at code 65, which gave range_overlap_pct = -3.3 (ring bench, tt, schematic). The bench now skips four edges instead of one after a code that opens a bit. The code after the carry then reads in line with its neighbours, and the least overlap inside a range moved to range 0, cap 9 to 10 (1.5 %), where the cap0 and cap1 steps are largest. The sweep's CPU time at tt rose from 182 to 215 s on this machine.

## Two periods a code with the held plates

CI's cost is counted in lock-deck units, and the stepped sweeps were about a third of a clean-clone run (two levels in the ring bench and one in each fit of the model and logic benches, ten level sweeps a run). The shorter steps above failed because open plates floated to a level set by the moment they opened. The rebuilt ring holds every open plate at vhold, so we tried shorter steps again, and the sweep now measures two periods a code instead of four, with the lead-in and the skips unchanged. Against the four-period sweep of the clean-clone CI run of 973ec4f (ring bench, schematic):

| Corner | rms difference of f_lo and f_hi | largest | bands beyond 0.05 % (of 2048) | band widths, median and largest difference | overlap_pct, range_overlap_pct, kvco_spread_pct, four periods | two periods |
|---|---|---|---|---|---|---|
| tt | 0.024 % | 0.19 % | 96 | 0.56 %, 10.4 % | 70.6, 23.6, 6.9 | 71.0, 23.6, 6.4 |
| ss | 0.024 % | 0.16 % | 103 | 0.52 %, 16.7 % | 50.2, 20.2, 17.3 | 53.5, 19.4, 17.8 |
| ff | 0.027 % | 0.19 % | 120 | 0.60 %, 12.8 % | 64.6, 44.0, 4.2 | 65.0, 41.8, 5.0 |

Every row keeps its verdict, and the largest move is 3.3 points of overlap_pct at ss. The differences are larger than the 0.05 % we asked of a shorter sweep before, so a band's width is now known to about 1 % and the least overlaps to a point or two. A lead-in shorter than 48 edges was measured too and not taken. After 32 edges the band at range 0, cap 0 still reads 0.016 % high at tt and 0.049 % at ss, against 0.003 and 0.009 % after 48 (single chunk runs from the operating point at vlo, schematic). The sweep's wall time at tt fell from 132 s (four periods, beside one model bench) to 106 s (two periods, beside two ring benches and a model bench).

## Fewer edges and fewer chunks

A sweep of all 1024 codes runs in the ring bench at two levels and at vmid in every fit of the model, which a CI run makes seven times (the model bench and its planted fault at three corners each, and the logic bench). Two changes cut its cost. The error after an opening bit follows the capacitance that opened, so only codes that open cap2 or a higher bit skip four edges, and codes that open cap0 or cap0 and cap1 alone skip one. Chunks may now span 40 % of frequency and 128 codes, which leaves fewer 48-edge lead-ins, and the slower codes of a chunk get more than 50 points a cycle. We compared a sweep that also let cap0 to cap2 skip one edge with the earlier bench at tt (extracted, same ring). Bands moved by a median of 0.02 % and at most 0.30 % (range 3, cap 32, whose chunk now starts elsewhere). Codes that open cap0 alone read 0.003 % low on average, cap0 and cap1 0.020 %, and cap0 to cap2 0.052 %, which is why cap2 keeps its four edges. That sweep took 10.0 CPU minutes against 12.7.
