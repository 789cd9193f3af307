# Loop decks ran past the bench time-out

The CI sign-off stopped lock_frac at ff after the 110 minutes that a loop bench may run, and CI failed after 6622 s. In the clean-clone CI before it the same bench had taken about 100 minutes while every bench shared the eight cores, and each closed-loop deck spent 40 to 69 CPU minutes at 57 to 85 points per oscillator cycle.

ngspice's own accounting on a 10 ns window of the tt deck showed where the time goes. The solver was Sparse 1.3 (KLU is not the default), 77 % of the transient time was device loading, and 230 of 915 time points were rejected. The rejections come from ngspice lowering trtol from 7 to 1 as soon as a deck holds XSPICE devices, here the modulator's bridges and d_cosim.

We tried the settings below on the 45 ns pre-run deck (CPU seconds, about 65 s of which go to reading the netlist) and on the block decks:

| Setting | Pre-run deck (CPU s) | Time points | Effect on figures |
|---|---|---|---|
| Sparse 1.3 (before) | 204 | 3132 | reference |
| KLU | 185 | 3132 | none: the mmd_retime, dline, vcocnt and outsw figures at ff are those of the CI run |
| KLU and xtrtol = 7 | 141 | 2322 | no rejected points, the step held at the 20 ps ceiling, figures below |

Device bypass on top of KLU cut a 10 ns window from 28.3 to 21.5 s but gave wrong results. The fast mmd deck lost its first output edge and every later edge came one oscillator period early, and the dline tap skew at ff went from 1.03 to 2.40 ps.

We did not trace the cause. Bypass skips the evaluation of devices whose terminals barely move, which probably mistreats the floating nodes of the TSPC flops, and it is not used anywhere.

The loop deck now runs KLU with xtrtol = 7, which is ngspice's analog default and the tolerance that the ring bench and the preset finder already run with. The 20 ps step ceiling, the 0.6 us run and every block are unchanged. Alone on a core, lock_int at tt took 19.2 CPU minutes at 51 points per cycle, and lock_frac at ff 22.2 minutes. Their figures against the CI run with trtol = 1 (`signoff sim signoff/reissuesynth.toml lock_int --corner tt` and `lock_frac --corner ff`, schematic):

| Figure | lock_int tt, trtol 1 | lock_int tt, xtrtol 7 | lock_frac ff, trtol 1 | lock_frac ff, xtrtol 7 |
|---|---|---|---|---|
| freq_error_ppm | 2.6 | 4.4 | 6.1 | 8.2 |
| lock_lag_ns | 2.48 | 2.49 | 2.79 | 2.81 |
| vctrl_v | 0.466 | 0.468 | 0.492 | 0.503 |
| phase_step_ns | 0.95 | 0.95 | 0.64 | 0.61 |

At tt the centre tap's lag stays within 11 ps of the trtol = 1 run in every reference period. At ff, where the run had the most points per cycle before, the settled lag is 26 ps later and vctrl 11 mV higher, which is the ring running about 0.07 % slower at a given vctrl. The lock rows have their limits at 100 ppm, far from either.

The block decks of the divider, delay line, counter and output switch run with KLU as well.

## A longer step ceiling

The closed-loop deck sits at its 20 ps ceiling (50 to 52 points per oscillator cycle), so a
longer ceiling was tried on the lock_int deck at tt, with the modulator's words from PWL sources.
The 20 ps row is the bench under `signoff sim signoff/reissuesynth.toml lock_int --corner tt`;
the others are its deck by hand, without signoff's start-up file, with four decks sharing the
machine:

| Ceiling | Points | CPU s | freq_error_ppm | ref_spur_dbc | vctrl (V) | Settled lag against 20 ps |
|---|---|---|---|---|---|---|
| 20 ps | 30738 | 1592 | 1.49 | -73.1 | 0.468 | |
| 30 ps | 21149 | 1206 | 7.81 | -69.4 | 0.486 | +38 ps |
| 40 ps | 17559 | 1192 | -36.0 | -57.4 | 0.492 | +54 ps |

The step is not yet converged at 30 ps, and the saving stops there, so the ceiling stays at 20 ps.

## The settled tail

The lock decks ran to 0.6 us. Only the last 200 ns give figures (the frequency error over the
last 20 reference periods, which the lock rows ask for, and the reference spur), so the time
between settling and that window cost CPU without a figure. The transient up to a given time
does not depend on what follows it, so we cut the waveforms of 0.6 us lock_int runs
(`signoff sim signoff/reissuesynth.toml lock_int --corner tt`, `ss` and `ff`, schematic, with the
step placed from the lock point) at earlier stops and measured the last 200 ns before each stop
again. Drift is the centre tap's lag change over that window, which the frequency error averages
(5 ps is 25 ppm).

| Stop | tt: error (ppm), spur (dBc), drift (ps) | ss | ff |
|---|---|---|---|
| 0.40 us | +186.3, -55.8, 23.1 | +189.1, -77.0, 44.1 | +13.9, -75.0, 6.9 |
| 0.45 us | -38.7, -76.8, 8.3 | +85.0, -60.8, 6.6 | -8.4, -71.9, 1.6 |
| 0.50 us | +5.3, -76.0, 3.1 | -19.9, -72.1, 2.6 | -1.4, -70.8, 0.5 |
| 0.55 us | +11.4, -71.0, 1.5 | +21.5, -76.2, 5.1 | +2.5, -71.7, 1.2 |
| 0.60 us | +1.5, -73.1, 0.3 | +20.0, -73.9, 3.3 | -1.4, -69.6, 0.0 |

At 0.5 us every corner drifts by 3.1 ps or less, and the spur stays within 3 dB of the 0.6 us
figure. At 0.45 us tt and ss still drift by 8.3 and 6.6 ps and ss reads 85 ppm. The 0.5 us run at
tt gave 5.3 ppm and -76.0 dBc, as the cut waveform did, and its closed-loop deck took 1.31 CPU
minutes against 1.60 for the 0.6 us deck (both on this machine, each beside one other run).

We tried lock_int at 0.5 us and went back to 0.6 us. lock_int's own CPU at tt is the unit in which
CI's cost is counted, so cutting its tail shrinks the unit by about as much as it saves. The
bench at tt took 2.41 CPU minutes of user time at 0.5 us and 2.67 of user and system time at 0.6 us (`signoff sim`), while the whole run
kept nearly all of its cost, and the count would have risen from about 18 units to over 20.
Savings that lower the count must come from the benches that are not lock decks.

lock_frac keeps 0.6 us. Its lag, averaged over the modulator's period of four, drifts by 2.2 ps
(tt) and 5.9 ps (ss) over the last 200 ns at 0.5 us, and its frequency error there is 23.0 and
21.9 ppm against 3.3 and 13.3 ppm at 0.6 us (lock_frac runs at tt and ss, cut the same way). At
0.55 us ss still reads 28.5 ppm.

## CI over 20 lock-deck units

The first clean-clone CI run with the rebuilt ring, the tuning port and the noise spectra (973ec4f) took 70.6 CPU minutes against 3.29 for lock_int's bench at tt, 21.44 units, and CI failed on its cost alone. By their own counts the model bench took 5.8 to 6.9 CPU minutes a corner (about 4 of them in its fit, two thirds of that in the stepped sweep at vmid), the lock benches 3.2 to 4.3 each, and the logic bench 4.9. The ring bench prints only its wall time, and by that its two sweeps were the largest part of it. The stepped sweeps (two levels in each ring bench and one in each fit of the model and logic benches) were about a third of the run. Two changes brought it under the limit: the sweep measures two periods a code instead of four (note on the stepped sweep), and lock_frac stops at 0.5 us, where it reads 0.67, 1.06 and 0.70 ppm at tt, ss and ff (`signoff sim`, schematic) against 0.02, 0.31 and 0.05 ppm at 0.6 us. The clean-clone run of e5a9007 then took 65.6 CPU minutes against 3.39, 19.37 units, in about 11 minutes of wall time on eight cores. The run of afa74d7, whose code differs only in where the tuning port's two-pole fit lives, gave the same figures in every row and took 62.8 CPU minutes against 3.41, 18.43 units, in about 10 minutes.
