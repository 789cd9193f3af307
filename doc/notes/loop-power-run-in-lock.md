# Power run started off its lock point

The power bench used to run the whole 0.6 µs lock transient at ratio 12 from a 1 ns phase step, about 20 CPU minutes, only to average the supply current over its last 100 ns. It now starts near the lock point and stops at 250 ns, with the loop closing at 35 ns as before, and averages the supply power and vctrl over the last ten whole reference periods. It prints freq_error_ppm over those same periods to show that the loop is in lock.

Starting at the lock point did not work with the modulator in co-simulation. Its reset parks mod at 10, so at ratio 12 the divider counts 10 oscillator cycles a period until the modulator leaves reset at closing, and the centre tap moves 1.67 ns earlier every period. The pre-run, which never releases the reset, then predicts the tap edges after closing wrongly. The earlier 0.6 µs power runs closed with a phase step of -0.80 ns where +1 ns was set. With no step set, the first run (`signoff sim signoff/reissuesynth.toml power --corner tt`, schematic) met its first tap edge 0.79 ns after ref, slipped a cycle at the next one, and ended 16168 ppm off with vctrl at 0.84 V. The power run therefore drives the modulus as a static word of 12 through 1 kohm, like the band codes. At an integer ratio the modulator's output is that word anyway, and the taps no longer depend on where ref is placed.

The ring bench's vctrl is not exactly the lock vctrl of the whole deck. At tt the pre-run's oscillator ran at 1.198438 GHz at the preset's 0.4888 V, 0.13 % slow, and the loop settled at about 0.511 V. The bench now takes the lock vctrl from the pre-run's frequency and the preset's K_VCO, and places the lag where the sampled detector gives that vctrl, from the detector's centre and K_PD at tt. C2 keeps the preset, so the taps stay exactly where the pre-run found them, and the loop moves vctrl within a few periods. The open-loop pre-run cannot measure the detector itself. With hold set the sampled level sat at 0.374 V at a lag of 2.40 ns, about 50 mV below the closed loop's characteristic, probably because ph2 never runs and ph1 then starts without its gap.

Placing ref at quadrature with the corrected vctrl on C2 left the loop 0.16 ns from its lock lag, because the corrected frequency also moved the taps, and the lag was still drifting 340 ppm at 200 ns. The detector's centre at tt is the trimmed one, 0.4645 V with 0.416 V/ns from the mssf_pole bench, while the loop deck still holds the combiner at trim code 32, so today the loop locks at 2.87 ns against the 2.60 ns estimate. The run therefore goes on to 250 ns, by which time the last ten periods are within 84 ppm. Once the trim is found in the loop deck the estimate should hold, and the run can return to 200 ns.

| Run (tt, schematic) | Start | freq_error_ppm (last 10 periods) | lock_lag_ns | total_mw | Bench CPU minutes |
|---|---|---|---|---|---|
| 0.6 µs from a 1 ns step, CI run of 6bf0f16 | -0.80 ns step | not printed | 2.58 | 8.47 | about 21 (19.6 for the closed loop) |
| 200 ns, modulator in co-simulation | slipped a cycle | 16168 | 8.18 | 8.60 | 8.0 |
| 200 ns, static modulus, preset vctrl | 2.42 ns, vctrl 0.489 V | 280 | 2.58 | 8.50 | 8.3 |
| 200 ns, static modulus, corrected vctrl on C2 | 2.50 ns, vctrl 0.507 V | 341 | 2.68 | 8.78 | 9.2 |
| 200 ns, static modulus, lag from the detector's centre, preset on C2 | 2.52 ns (estimate 2.60), combiner at code 32 | 642 | 2.89 | 8.86 | 7.4 |
| 250 ns, as above | 2.52 ns | 84 | 2.87 | 8.86 | 8.0 |
| 200 ns, trim found at tt (code 50), refdcc and rccal in the deck | 2.63 ns (estimate 2.63) | 121 | 2.64 | 9.74 | 8.3 |
| 250 ns, as above | 2.62 ns (estimate 2.62) | 21 | 2.64 | 9.74 | 9.8 |

The power over the last five and the last ten periods of the 250 ns run agree within 0.01 %. The bench CPU minutes include the preset and the pre-run.

The combiner gained its τ trim network between the third and the fourth of these runs, which moved the lock lag and added 0.29 mW on vddd at trim code 32, so total_mw is not comparable across that change.

The last two runs find the trim at their corner, and their lag is placed against the corrected reference, with the detector's centre and K_PD from the mssf_pole bench at the same code (0.4460 V and 0.460 V/ns for the 200 ns run, measured at code 30 before the trim bank was re-centred, then 0.4501 V and 0.464 V/ns at code 50). The estimate now holds within 10 ps, yet 200 ns is still too short. Before closing, C2 holds the preset's vctrl, about 18 mV below the lock vctrl, so the lag drifts by 40 ps in the three periods up to closing, and the loop then rings for about 100 ns. Over the last ten periods of the 200 ns run the lag still moved by 11 ps, which is 121 ppm, so the run stays at 250 ns, where it gives 21 ppm. total_mw is 0.88 mW above the 250 ns run at code 32, with refdcc, rccal and the trim code all changed between them.
