# Rows still open, with their attempts and best figures

This note gathers every row that the last clean-clone CI run leaves unmet, its best figure and the
notes where its attempts are recorded. None of them has been shown out of reach by analysis, so
none carries `out_of_reach` evidence for the owner of the specification to lock. Each stays in the
pending list as a miss to mend, and where fewer than three attempts are recorded we say so.

The figures are from the clean-clone CI run of 676a7bb unless the row names another run.

| Row | Best figure | Attempts recorded | Count |
|---|---|---|---|
| ring_phase_noise | -94.2, -93.9 and -91.9 dBc/Hz at tt, ss and ff against -95 (model bench, device noise estimated on the extracted ring) | note on the ring's phase noise: one shared starve mirror with larger devices (-81.2 dBc/Hz at tt), two starve pairs fed from I0 (-79.9), the fixed current from resistors into a 133/6 um diode (the cell as built), twice the fixed diode's current (0.4 dB for up to 1 mW, not kept) | 4 |
| shared_source_jitter | 1.32, 1.34 and 1.69 ps at tt, ss and ff against 1.5, missed at ff (Mnfixed) | the same cells as ring_phase_noise, each with its largest shared source through the loop | 4 |
| kvco_spread | 4.0, 14.8 and 4.9 % at tt, ss and ff against 10, missed at ss (ring bench, extracted) | note on the K_VCO/f spread: slices weighted up, resistor-fed fixed current with the slices retrimmed, twice the fixed diode's current, the cell as built | 4 |
| detector_centre | +1.9, +50.1 and -47.1 mV at tt, ss and ff against 15 (mssf_pole, schematic) | note on the τ trim: the first law with the narrow drivers (met at tt, ss and ff, 110 mV at ss_cold), the same law with the drivers three times wider (calfail at ss), the present law with its typical code at 50 (ss still +36 mV at code 0), and a probe with xnor devices three times wider (spread +15 and -20 mV about an offset tt) | 3 and a probe |
| trim_step | 2.6 % at the typical code and up to 7 % near code 59, against 1.7 % (note on the τ trim) | none on the step itself; the note gives the decoded coarse section as the way to hold 1.7 % | 0 |
| bank_carries_ss | the 191 to 192 carry rises by 0.06 to 0.25 % at ss and 0.04 to 0.20 % at tt (ring bench, extracted) | note on the bank carries: first extracted ring, vhold one Vsg, cap7 8.98 um; note on the hot carries: the bank of units | 4 |
| ring_power (the plan's 4.5 mW) | 6.89 mW at tt against the plan's 4.5 mW (ring bench, extracted) | note on the ring's power: the earlier ring (3.34 mW), the resistor-fed fixed current; no attempt has yet aimed at lower power | 0 |
| ring:spec:range_high (ss at -40 °C) | 1.0405 GHz against 1.2 (cover bench of the ring's sign-off, extracted) | note on the top end at ss and -40 °C; not attempted | 0 |
| crossing_mmd_ss_cold | even moduli stall at 1.25 GHz, count right at 1.2 GHz | note on the even moduli at ss and -40 °C; not attempted | 0 |
| jitter_fractions_stretch, fractional_spur_stretch (stretch rows, gating nothing) | 70.1, 72.7 and 63.8 ps, and -15.0, -13.7 and -17.3 dBc, at tt, ss and ff, both worst near 8.03 (model bench) | none aimed at them; the porting report's longer filters lower the spur in the model | 0 |
| crossing_detector_centre, crossing_kvco_spread | as in the crossings document | with detector_centre and kvco_spread | - |

## Why none is out of reach

The ring's noise is set by the shared starve devices, not by the stages. A Leeson and Hajimiri
estimate for a three-stage ring at 1 GHz and the ring's 6.9 mW gives about -110 dBc/Hz at 1 MHz
for the stages alone, and the stages' own devices are already 24 to 28 dB under the total. So
ring_phase_noise (-95) and shared_source_jitter (1.5 ps) wait on quieter shared devices, which
cost area and current but no principle. kvco_spread is set by how the band search's picks at ss
sit in cap against tt, which a vctrl share that grows towards cap 0 can move. detector_centre and
trim_step have a planned fix (nonov clocked through a copy of the tap's XOR path and a decoded τ
trim). The top end at ss_cold needs about 15 % more speed in range 3 and the divider less than
5 % at the same crossing. The slow-corner setup paths of the logic start at one register and can
be pipelined, because the band search decides only every few reference periods.
