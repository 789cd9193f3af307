# Rows still open, with their attempts and best figures

This note gathers every row that the last clean-clone CI run leaves unmet, its best figure and the
notes where its attempts are recorded. None of them has been shown out of reach by analysis, so
none carries `out_of_reach` evidence for the owner of the specification to lock. Each stays in the
pending list as a miss to mend, and where fewer than three attempts are recorded we say so.

The figures are from the clean-clone CI run of @RUN@ unless the row names another run.

| Row | Best figure | Attempts recorded | Count |
|---|---|---|---|
| ring_phase_noise | @RING_PN@ | note on the ring's phase noise: one shared starve mirror with larger devices (-81.2 dBc/Hz at tt), two starve pairs fed from I0 (-79.9), the fixed current from resistors into a 133/6 um diode (the cell as built), twice the fixed diode's current (0.4 dB for up to 1 mW, not kept) | 4 |
| shared_source_jitter | @SHARED@ | the same cells as ring_phase_noise, each with its largest shared source through the loop | 4 |
| kvco_spread | @KVCO@ | note on the K_VCO/f spread: slices weighted up, resistor-fed fixed current with the slices retrimmed, twice the fixed diode's current, the cell as built | 4 |
| detector_centre | @CENTRE@ | note on the τ trim: the trim law with base 1043 ohm, the law with the typical code at 50, and the comparator's tap set at tt (all three leave ss above +36 mV even at code 0) | 3 |
| trim_step | 2.6 % at the typical code and up to 7 % near code 59, against 1.7 % (note on the τ trim) | none on the step itself; the note gives the decoded coarse section as the way to hold 1.7 % | 0 |
| logic_setup_slow | @SETUP@ | note on the slow-corner setup paths | @SETUP_COUNT@ |
| bank_carries_ss | @CARRIES@ | note on the bank carries: first extracted ring, vhold one Vsg, cap7 8.98 um | 3 |
| ring_power (the plan's 4.5 mW) | @RINGPOWER@ | note on the ring's power: the earlier ring (3.34 mW), the resistor-fed fixed current; no attempt has yet aimed at lower power | 0 |
| crossing_range_high_ss_cold | 1.058 GHz against 1.2 (extracted, commit cce414f) | note on the top end at ss and -40 °C; not attempted | 0 |
| crossing_mmd_ss_cold | even moduli stall at 1.25 GHz, count right at 1.2 GHz | note on the even moduli at ss and -40 °C; not attempted | 0 |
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
