# Crossings

CI's corners move the transistors, the supply, the temperature and the passives together: ss is slow transistors at 1.71 V and 125 °C with the passives high, and ff is fast transistors at 1.89 V and -40 °C with the passives low. The specification's ranges also allow them to cross, so before the corners count as closed each block's shortest bench runs once at four crossings. They are defined in bench/crossings/crossings.toml, which includes signoff/reissuesynth.toml and adds these corners:

| Crossing | Transistors | Supply | Temperature | Resistors and capacitors |
|---|---|---|---|---|
| ss_cold | ss | 1.71 V | -40 °C | high |
| ff_hot_low | ff | 1.71 V | 125 °C | low |
| tt_passives_high | tt | 1.8 V | 27 °C | high |
| tt_passives_low | tt | 1.8 V | 27 °C | low |

Each run is

    signoff sim bench/crossings/crossings.toml BENCH --corner CROSSING

with the bench unchanged, so a crossing's figure is directly comparable with the same bench at tt (`signoff sim signoff/reissuesynth.toml BENCH --corner tt`), which the tables give beside it. Every figure is from the schematic with estimated wire loads, except where a section names the extracted ring. The crossings are not part of CI.

## Ring and bias

The ring bench (bench/ring/run.py) gives the ring's cover, overlap and gain, and the bias block's window levels, which it reads at the corner's supply.

The ring with two starve pairs a stage and a resistor-fed fixed current was run at the four crossings on commit 4935ce0. Its tt column is the ring bench at tt on the same cell (`signoff sim signoff/reissuesynth.toml ring --corner tt`, ring as of commit 351a2bd, the cell of 4935ce0). These runs measured four periods a code, where the sweep now measures two (note on the stepped sweep).

| Figure | tt | ss_cold | ff_hot_low | tt_passives_high | tt_passives_low | Limit |
| --- | --- | --- | --- | --- | --- | --- |
| cover_low_ghz | 0.417 | 0.219 | 0.628 | 0.331 | 0.537 | at most 0.8 |
| cover_high_ghz | 2.042 | 1.293 | 2.428 | 1.833 | 2.277 | at least 1.2 |
| overlap_pct | 70.6 | 42.6 | 68.4 | 57.6 | 72.3 | at least 15 |
| range_overlap_pct | 23.6 | 30.1 | 50.5 | 15.1 | 37.9 | at least 15 |
| kvco_spread_pct | 6.9 | **33.4** | **15.3** | 6.4 | 9.1 | at most 10 |
| K_VCO/f at the picks for 0.8, 1.0, 1.2 GHz (%/V) | 5.64, 5.84, 5.44 | 7.79, 7.52, 7.16 | 6.73, 6.33, 5.37 | 6.21, 5.84, 5.62 | 5.39, 5.31, 5.42 |  |
| bands picked for 0.8, 1.0, 1.2 GHz (range, cap) | 1 154, 2 122, 3 113 | 3 86, 3 40, 3 10 | 0 170, 0 107, 1 133 | 2 136, 3 117, 3 76 | 0 123, 1 148, 2 123 |  |
| power_mw | 6.02 | 4.75 | 5.98 | 5.01 | 6.60 |  |
| vmid_v, vlo_v, vhi_v | 0.454, 0.343, 0.564 | 0.431, 0.326, 0.536 | 0.431, 0.326, 0.536 | 0.454, 0.343, 0.564 | 0.454, 0.343, 0.565 |  |

The range rows hold at every crossing, and the tightest is again cover_high_ghz at ss_cold, 1.293 GHz, with every pick in range 3. Cold now costs the top end far more than before. The earlier cell reached 1.256 GHz at ss and 1.250 GHz at ss_cold, while the rebuilt one reaches 1.562 and 1.293 GHz, 17 % lower at -40 °C against under 1 % before, because the fixed current no longer comes from I0, whose temperature coefficient was set against the ring's. The drawn ring will need that margin. kvco_spread misses at ss_cold and ff_hot_low. At ss_cold K_VCO/f rises to 7.2 to 7.8 %/V at every pick, and at ff_hot_low the pick for 0.8 GHz sits at cap 170 of range 0 with 6.7 %/V. We have not taken the cause apart yet. A likely one is that the resistor-fed fixed current and the I0-fed vctrl share move differently with temperature, so their ratio, which sets K_VCO/f, moves with it. Both are listed in `signoff/pending`.

The drawn ring was run at ss_cold alone, on its extracted netlist (`signoff sim bench/crossings/crossings.toml ring --corner ss_cold` on commit cce414f). Its cover is 0.194 to 1.058 GHz, with range 3 at cap 0 reaching 1.041 to 1.058 GHz from vlo to vhi, so 1.2 GHz is out of reach at ss, 1.71 V and -40 °C. The bench stopped at its band search ("1.2000 GHz is above range 3 at cap 0") after the sweep, so it printed no figures, and the bands above come from its bands.csv. Inside 0.8 to 1.2 GHz the neighbouring bands that exist overlap by 50 % or more. The schematic's 1.293 GHz lost about 18 %, as at the signed-off corners, and the margin that 1.53 GHz at ss bought covers the hot corner (1.269 GHz extracted) but not the cold one. The other three crossings were not run on the extracted ring. With cap5 to cap7 built from units (commit 8f42151), the cover bench of the ring's sign-off reads 1.0405 GHz at ss and -40 °C (clean-clone CI of 676a7bb). This stands in `signoff/pending`.

The earlier ring, with one shared starve mirror, gave the table below (CI run of 3e47806 for tt).

| Figure | tt | ss_cold | ff_hot_low | tt_passives_high | tt_passives_low | Limit |
| --- | --- | --- | --- | --- | --- | --- |
| cover_low_ghz | 0.326 | 0.225 | 0.381 | 0.257 | 0.422 | at most 0.8 |
| cover_high_ghz | 1.722 | 1.250 | 1.949 | 1.512 | 1.972 | at least 1.2 |
| overlap_pct | 63.0 | 29.8 | 66.3 | 53.2 | 66.5 | at least 15 |
| kvco_pct_per_v | 7.46 | 8.77 | 6.96 | 8.26 | 6.67 |  |
| kvco_span_min_pct_per_v | 6.17 | 8.00 | 4.63 | 6.90 | 5.52 |  |
| kvco_span_max_pct_per_v | 8.30 | 9.40 | 10.04 | 8.95 | 7.52 |  |
| power_mw | 3.34 | 3.15 | 4.55 | 4.07 | 4.79 |  |
| vmid_v | 0.454 | 0.431 | 0.431 | 0.454 | 0.454 |  |
| vlo_v | 0.361 | 0.343 | 0.343 | 0.361 | 0.361 |  |
| vhi_v | 0.547 | 0.520 | 0.519 | 0.546 | 0.547 |  |

Every crossing meets the three ring rows. The tightest is cover_high_ghz at ss_cold, 1.250 GHz against 1.2 GHz, a margin of 4 % set by range 3 at cap 0. The passives move the ring more than the other crossings do, because the MIMs set the stage load: with the passives high the top of the cover falls by 12 % and with them low it rises by 15 %. The window levels follow vdda (0.252, 0.200 and 0.304 of 1.71 V at ss_cold) and do not move with the passives, since they come from one divider.

The bench steps the cap code with the ring running, and at the fast corners a band just after a big carry can come out up to half as wide as its neighbours (see the notes on the stepped sweep and on how the bits were switched). At ff_hot_low this applies to range 0 cap 64 and range 3 cap 128, 32 % and 30 % off their neighbours' width, and kvco_span_min_pct_per_v there (4.63 %/V) comes from one of them. The cover figures are not affected.

### Neighbouring codes on the extracted ring

The overlap bench (bench/ring/overlap.py, the bench of the row range_overlap_ff_hot) was run once on the extracted ring at all twelve crossings of 1.71 and 1.89 V with -40 and 125 °C at tt, ss and ff, each corner keeping its own passives (nominal at tt, high at ss, low at ff):

    signoff sim --out build/crossings12 signoff/reissuesynth.toml overlap --corner tt,ss,ff --at vdd=1.71,1.89 --at temp=-40,125

The run was made on the tree committed as 8f42151, outside CI. range_overlap_pct is the least overlap of neighbouring cap codes inside one range, over the bands that reach into 0.8 to 1.2 GHz, as a share of the narrower width (at least 15 %). Beside each figure is the faster code of the worst pair.

| Corner | 1.71 V, -40 °C | 1.89 V, -40 °C | 1.71 V, 125 °C | 1.89 V, 125 °C |
| --- | --- | --- | --- | --- |
| tt | 49.8 % (range 1, cap 0) | 41.7 % (range 0, cap 6) | 43.4 % (range 0, cap 0) | 33.2 % (range 3, cap 127) |
| ss | 51.4 % (range 3, cap 0) | 44.6 % (range 1, cap 0) | 43.1 % (range 1, cap 0) | 31.1 % (range 0, cap 6) |
| ff | 48.5 % (range 0, cap 0) | 44.3 % (range 0, cap 6) | 40.8 % (range 2, cap 127) | 46.1 % (range 0, cap 63) |

Every crossing holds 15 %, the least being 31.1 % at ss, 1.89 V and 125 °C. Most worst pairs now sit at the low bits (cap 0 to 1 and cap 6 to 7 are single-stage steps), and the major carries that opened gaps on fast silicon run hot with the first drawn bank (-12.5 % at ff, 1.89 V, 125 °C, range 0, cap 127) lie inside a band at every crossing (note on the hot carries).

## Divider

The divider's shortest bench is mmd_retime (bench/mmd/retime.py), which checks every modulus at 1.25 GHz with a fixed word and then sweeps the ref-to-fbdiv offset from 0 to 4 ns with the word sequence 9, 11, 9, 12 at 1.025 GHz. Its tt figures are those of the design runs in the README (`signoff sim signoff/reissuesynth.toml mmd_retime --corner tt`), since its row runs at ss and ff only.

| Figure | tt | ss_cold | ff_hot_low | tt_passives_high | tt_passives_low | Limit |
| --- | --- | --- | --- | --- | --- | --- |
| wrong_loads | 0 | not measured, the bench stopped (see below) | 0 | 0 | 0 | 0 |
| fast_wrong_periods | - | not measured | 0 | 0 | 0 |  |
| setup_margin_lock_ns | 3.93 | not measured | 3.95 | 3.93 | 3.93 |  |
| hold_margin_lock_ns | 3.36 | not measured | 3.35 | 3.36 | 3.36 |  |
| setup_margin_ns | - | not measured | 1.95 | 1.93 | 1.93 |  |
| hold_margin_ns | - | not measured | 2.35 | 2.36 | 2.36 |  |
| power_1g2_mw | - | not measured | 0.966 | 1.004 | 1.004 |  |

**ss_cold fails.** The check at 1.25 GHz stopped the bench with "modulus 8 at 1.25 GHz: 1 output edges", so the retiming sweep did not run. Every even modulus (8, 10, 12 and 14) gave one output pulse and then stalled, and modulus 11 missed one output. The same deck at 1.2 GHz and at 1.0 GHz counted every period right, so at ss and -40 °C the divider works up to the specification's 1.2 GHz but not at the bench's 1.25 GHz margin (see the note on the even moduli at ss and -40 °C). The other three crossings load every word right, with setup and hold margins in lock within 0.02 ns of tt's.

## Delay line

| Figure | tt | ss_cold | ff_hot_low | tt_passives_high | tt_passives_low | Limit |
| --- | --- | --- | --- | --- | --- | --- |
| wrong_delays | 0 | 0 | 0 | 0 | 0 | 0 |
| tap_skew_ps | 1.02 | 1.35 | 1.16 | 1.02 | 1.02 |  |
| hold_skew_ps | 80 | 115 | 70 | 80 | 80 |  |
| vco_to_tap_ps | 366 | 473 | 349 | 366 | 366 |  |
| power_mw | 1.131 | 0.975 | 1.077 | 1.131 | 1.131 |  |

The delay line has no passives, so the two tt crossings repeat tt. Every tap delay is right at every crossing, and the tap skew is largest at ss_cold (1.35 ps).

## Oscillator counter

vcocnt (bench/vcocnt/run.py) counts the oscillator's edges over two windows and compares the counts with the edges in the waveform.

| Figure | tt | ss_cold | ff_hot_low | tt_passives_high | tt_passives_low | Limit |
| --- | --- | --- | --- | --- | --- | --- |
| count_error_abs | 0 | 0 | 0 | 0 | 0 | 0 |
| hold_error | 0 | 0 | 0 | 0 | 0 |  |
| clear_residue | 0 | 0 | 0 | 0 | 0 |  |
| window_edge_margin_ps | 262 | 234 | 266 | 262 | 262 |  |
| counting_power_mw | 0.388 | 0.333 | 0.381 | 0.388 | 0.388 |  |

Every count is right at every crossing. The window edge has its least margin at ss_cold (234 ps).

## Output switch

The output switch (outbuf) is judged by outsw.min_pulse_pct, the shortest clkout pulse over both switch directions, as a share of the period.

| Figure | tt | ss_cold | ff_hot_low | tt_passives_high | tt_passives_low | Limit |
| --- | --- | --- | --- | --- | --- | --- |
| min_pulse_pct | 48.8 | 43.2 | 48.7 | 48.8 | 48.8 | at least 40 |
| switch_cycles | 2.80 | 2.81 | 2.79 | 2.80 | 2.80 |  |
| power_mw | 1.165 | 1.014 | 1.073 | 1.165 | 1.165 |  |

The shortest pulse is at ss_cold, 43.2 % against 40 %.

## Combiner

The crossings ran the combiner without mismatch (`--samples 0`), so weight_error_pct here is the systematic error of the weights. The tt column is the same run at tt (`signoff sim signoff/reissuesynth.toml combiner --corner tt --samples 0`). The row's limit applies to ten mismatch samples at tt, where the largest error was 0.74 %.

| Figure | tt | ss_cold | ff_hot_low | tt_passives_high | tt_passives_low | Limit |
| --- | --- | --- | --- | --- | --- | --- |
| weight_error_pct | 0.29 | 0.38 | 1.13 | 0.58 | 1.01 | at most 5 |
| weight0 | 0.2732 | 0.2730 | 0.2744 | 0.2724 | 0.2743 |  |
| weight1 | 0.4508 | 0.4511 | 0.4469 | 0.4530 | 0.4475 |  |
| weight2 | 0.2732 | 0.2730 | 0.2744 | 0.2724 | 0.2743 |  |

The passives move the weights most, and the largest systematic error is 1.13 % at ff_hot_low, well inside the limit. We did not trace why, but each weight resistor (res_high_po) shares its path with an XOR driver, which does not follow the resistor's spread.

## Sampling filter and non-overlap clock

mssf_droop (bench/mssf/droop.py) holds the filter with ref stopped high and low and fits the hold node's drift from 2 to 5 us, through nonov, the mssf and the bias block. It has no row of its own. Holdover allows 0.29 V of drift in 10 us (29 mV/us) at the highest K_VCO/f.

| Figure | tt | ss_cold | ff_hot_low | tt_passives_high | tt_passives_low | Limit |
| --- | --- | --- | --- | --- | --- | --- |
| droop_mv_per_us | 0.0056 | 0.0056 | 0.0162 | 0.0050 | 0.0062 | 29 (holdover) |
| droop_high_mv_per_us | 0.0007 | 0.0006 | 0.0160 | 0.0006 | 0.0008 |  |
| droop_low_mv_per_us | -0.0056 | -0.0056 | 0.0162 | -0.0050 | -0.0062 |  |

The droop stays under 0.02 mV/us at every crossing, largest at ff_hot_low (0.016 mV/us), three orders below what holdover allows.

## Reference duty corrector

The refdcc bench (bench/refdcc/run.py) steps refin through 40, 60, 45, 55 and 50% duty with the corrector loaded by xorcomb, nonov, outbuf and 20 fF for the logic, and takes each duty over the last 20 periods of its step. Its row refdcc_duty holds the worst error to 1% at every corner. The tt, ss and ff figures are from `signoff sim signoff/reissuesynth.toml refdcc --corner CORNER`.

| Figure | tt | ss | ff | ss_cold | ff_hot_low | tt_passives_high | tt_passives_low | Limit |
| --- | --- | --- | --- | --- | --- | --- | --- | --- |
| duty_error_pct | 0.083 | 0.118 | 0.047 | 0.144 | 0.024 | 0.094 | 0.068 | 1 |
| settle_us (from power-up) | 0.69 | 0.98 | 0.48 | 0.92 | 0.58 | 0.90 | 0.51 | |
| rise delay from refin (ps) | 376 | 492 | 298 | 484 | 360 | 377 | 375 | |
| power_mw | 0.098 | 0.089 | 0.112 | 0.086 | 0.096 | 0.098 | 0.101 | |

The corrector holds its figure with a margin of about seven at every crossing.

## RC calibration and detector centre

The mssf_pole bench (bench/mssf/pole.py) first finds the trim code with the sequencer's successive approximation on rccal, then steps the taps by 100 ps at quadrature and reads the centre, K_PD and the sharing pole. Its row detector_centre holds the centre within 15 mV of vmid at every corner. The sign below says whether the centre lies above or below vmid. These runs are with the trim bank of the note "rccal: the tau trim and its replica" and C2 at 1.2 pF.

| Figure | tt | ss | ff | ss_cold | ff_hot_low | tt_passives_high | tt_passives_low | Limit |
| --- | --- | --- | --- | --- | --- | --- | --- | --- |
| trim_code | 50 | 16 | 58 | calfail | 55 | 39 | 56 | |
| centre − vmid (mV) | +1.8 | **+50.0** | **−47.2** | **calfail** | **+19.0** | +1.3 | −2.3 | ±15 |
| kpd_v_per_ns | 0.464 | 0.528 | 0.399 | | 0.401 | 0.482 | 0.447 | |
| pole_mhz | 14.06 | 13.21 | 14.82 | | 14.52 | 13.94 | 14.25 | |

Both passives crossings are met, so the replica follows τ. The misses come from the delay of the XOR path, which moves the detector's centre with the transistor corner and the temperature and which no τ trim can follow. At ss_cold the replica reads slow even at code 0 (1.020 V against a 1.046 V tap), so the search ends in calfail. The detector_centre row and these crossings stand in the pending list until the XOR path or ph1's fall tracks that delay.
