# reissuesynth

reissuesynth is a fractional-N clock synthesizer IP for SKY130. It makes 0.8 to 1.2 GHz from a
100 MHz reference, with a ratio of 8.0 to 12.0 and a 16-bit fraction, at 1.8 V ±5% from -40 to
125 °C. The loop follows the FIR-embedded ring synthesizer of Kong and Razavi ("A 2.4-GHz RF
Fractional-N Synthesizer With BW = 0.25 fREF", IEEE JSSC 2018). A delay line of TSPC flip-flops,
clocked by the oscillator, delays the divider output by two units of about one reference period.
Three XORs compare the reference with the three taps, a res_high_po combiner sums them with Kaiser
weights (0.274, 0.452, 0.274), and a master-slave sampling filter clocked from the reference
drives the ring's control node. The oscillator clocks the last flop of every tap, so its own phase
reaches the detectors undelayed and only the ΣΔ quantization error is filtered by the FIR.

```
 refin ─► refdcc ─► ref ─┬─────────────────────────────────────────────┐
                         │            ┌─► XOR0 ─ R0 ─┐                   │ nonov ─► ph1 ph2
                         │ mmd ─► dline┼─► XOR1 ─ R1 ─┼─ trim ─ sum (C0) ─ S1 ─ C1 ─ S2 ─ C2 = vctrl ─► ring ─► vco
                         │  ▲  ▲       └─► XOR2 ─ R2 ─┘                                      ▲          │
                         │  │  └───────────────── vco ◄───────────────────────────── bias    ├─► outbuf ─► clkout
                         │  └── vcocnt ◄── vco                         rccal (ph1, ph2, trim) ─► rcslow
                         └─► synth_ctrl (sequencer, MASH 1-1, lock, loss of reference, tracking, APB)
```

Every block is a hand-written transistor-level SPICE subcircuit in `spice/`, one block per file,
with the reason for each size beside the device. `spice/synth_core.spice` holds only the
instances. The control logic, synth_ctrl, is synthesisable SystemVerilog in `rtl/` (see
`doc/synth_ctrl.md`). Its MASH 1-1 modulator drives the transistor decks with the words that its RTL gives in Icarus
on the deck's reference edges, and the rest of it is tested in Icarus with stand-ins for the
analog blocks.
The loop model (`model/`, described in `doc/model.md`) is an event-driven C++ simulator around
synth_ctrl as Verilator builds it, fitted at each corner from ngspice runs of the blocks. The ring
is not drawn yet (see `signoff/pending`).

## Detector centre and reference duty

The sampled detector's level at quadrature is VDD·x/(1 + x) with x = exp(−T_ph1/2τ), so its
centre moves with τ = R_eq(C0 + C1) and with the reference's high time. Two blocks hold it on
vmid. refdcc (`spice/refdcc.spice`) regenerates the reference from refin's rising edge and ends
each high phase when a ramp crosses a threshold that an integrator moves until the output's
average is VDD/2, so the falling edge of refin is never used. rccal (`spice/rccal.spice`) is a
replica of the combiner's path (res_high_po, MIM, scaled XOR driver and S1) that a clocked
comparator reads at the end of ph1. The sequencer finds trim[5:0] by successive approximation on
its answer, rcslow, and the same code sets a resistor bank between the three legs and C0, so the
Kaiser weights do not move. Code 0 gives the shortest τ. The law, the search and the figures at
every corner and crossing are in the note "rccal: the tau trim and its replica".

The trim follows τ, and the passives crossings are met with 1.3 and 2.3 mV. The detector's centre
also moves with the delay of the XOR path against ph1's fall, which the trim cannot follow, so
the detector_centre row misses at ss and ff (see Results and `signoff/pending`).

## Results

Every figure below is from the schematic (transistor-level SPICE with junction areas and estimated
wire loads, no layout yet) unless it says otherwise, and names the bench and corner that made it.
Every figure in the table below is from the last CI run (`.ci/run` on a clean clone of commit
fdbe99c, started 18:27 UTC on 2026-12-21), which prints them in its sign-off table and gave the
same figures as the run of b96c1f5 before it, except
combiner_matching at ss and ff: the row's ten samples are at typical, so those two figures come
from `signoff sim signoff/reissuesynth.toml combiner --corner ss` (and `ff`) while designing.

| Row | Figure | tt | ss | ff | Limit | Source, run |
|---|---|---|---|---|---|---|
| lock_integer_typical, lock_integer_corners | lock_int.freq_error_ppm | 1.5 | 21.0 | 1.2 | ≤ 100 ppm | transistor loop run, `lock_int` (ratio 10) |
| lock_fractional_typical, lock_fractional_corners | lock_frac.freq_error_ppm | 3.3 | 13.3 | 0.8 | ≤ 100 ppm | transistor loop run, `lock_frac` (ratio 10.25, refin at 45 %) |
| reference_spur | lock_int.ref_spur_dbc | -73.1 | -73.8 | -69.7 | ≤ -35 dBc | transistor loop run, `lock_int` |
| power | power.total_mw | 9.74 | not run (tt only) | not run (tt only) | ≤ 18 mW (tt) | transistor loop run, `power` (ratio 12, 250 ns from its lock point) |
| range_low | ring.cover_low_ghz | 0.326 | 0.252 | 0.435 | ≤ 0.8 GHz | schematic, `ring` bench |
| range_high | ring.cover_high_ghz | 1.722 | 1.256 | 2.385 | ≥ 1.2 GHz | schematic, `ring` bench |
| band_overlap | ring.overlap_pct | 63.0 | **6.0 (missed)** | 81.5 | ≥ 15 % | schematic, `ring` bench |
| output_switch | outsw.min_pulse_pct | 48.8 | 49.1 | 47.8 | ≥ 40 % | schematic, `outsw` bench |
| combiner_matching | combiner.weight_error_pct | 1.06 | 1.04 | 1.23 | ≤ 5 % (10 seeds) | schematic, `combiner` bench (trim code 50) |
| logic_reset | reset.unknown_outputs | 0 | (no corner) | (no corner) | 0 | Icarus, `reset` bench |
| refdcc_duty | refdcc.duty_error_pct | 0.073 | 0.109 | 0.044 | ≤ 1 % | schematic, `refdcc` bench |
| detector_centre | mssf_pole.centre_offset_mv | 1.8 | **50.0 (missed)** | **47.2 (missed)** | ≤ 15 mV | schematic, `mssf_pole` bench |
| mmd_retime_loads | mmd_retime.wrong_loads | (ss and ff only) | 0 | 0 | 0 | schematic, `mmd_retime` bench |
| dline_delays | dline.wrong_delays | 0 | 0 | 0 | 0 | schematic, `dline` bench |
| vcocnt_counts | vcocnt.count_error_abs | 0 | 0 | 0 | 0 | schematic, `vcocnt` bench |
| bandwidth_low | model.bw_low_mhz | 7.97 | 6.29 | 9.32 | ≥ 4 MHz | model fitted at the corner, `model` bench (ratios 8.0, 10.25, 12.0) |
| bandwidth_high | model.bw_high_mhz | 8.45 | 7.49 | **10.54 (missed)** | ≤ 10 MHz | model, `model` bench |
| peaking | model.peaking_db | 0.01 | 0.00 | 0.22 | ≤ 3 dB | model, `model` bench |
| cold_start | model.lock_us | 8.40 | 8.40 | 8.40 | ≤ 10 us | model, `model` bench (trim, band search, tap enable; fraction written over APB after reset) |
| jitter | model.jitter_ps | **37.7 (missed)** | **36.4 (missed)** | **38.3 (missed)** | ≤ 15 ps | model, `model` bench, ratio 10.25, device noise estimated |
| xor_slope | model.xor_margin_ps | 188 | 38 | 370 | ≥ 0 ps | model, `model` bench, 20 ratios from 8 to 12, refin at 45, 50 and 55 % |
| loss_of_reference | model.lor_periods | 11.6 | 11.7 | 11.6 | ≤ 16 periods | model, `model` bench, refin stopped high and low |
| holdover | model.holdover_pct | 0.38 | 0.34 | 0.47 | ≤ 2 % | model, `model` bench, droop from this corner's own run |
| model_agreement | lock_int.agreement_pct | 13.3 | **21.9 (missed)** | 13.7 | ≤ 20 % | model and transistor loop run, `lock_int` |
| logic_bench | logic.failures | 0 | (no corner) | (no corner) | 0 | model at the tt fit, `logic` bench (43 cases) |

The stretch rows are printed and gate nothing. All three are missed, from the same runs:
jitter_typical_stretch 37.7 ps at tt against 10, jitter_fractions_stretch 92.2, 89.5 and 99.7 ps
against 15 and fractional_spur_stretch -15.6, -15.0 and -16.3 dBc against -35, both worst at
8.03, whose fractional line at 3 MHz lies inside the loop's bandwidth.

The flow's rows are not met yet and stand in `signoff/pending` with their reasons, as do the
missed figures above.

The rows after combiner_matching are the project's own. `refdcc_duty` holds the corrector's
worst duty error for 40 to 60% in to 1%, `detector_centre` holds the trimmed detector's centre
within 15 mV of vmid, `mmd_retime_loads` counts wrongly loaded moduli over a 0 to 4 ns sweep of
the ref-to-fbdiv offset at ss and ff, and `dline_delays` and `vcocnt_counts` check the delay
line's tap delays and the counter's counts. logic_reset is the Icarus reset test of synth_ctrl
(bench `reset`), and its planted fault (`tests/faults/lor_without_reset.patch`, the
loss-of-reference flag and its holdover count left out of reset) is caught by that row.

Figures of the design benches that no row holds (schematic):

| Bench | Figure | tt | ss | ff |
|---|---|---|---|---|
| mssf_pole | trim_code | 50 | 16 | 58 |
| mssf_pole | pole_mhz, kpd_v_per_ns | 14.06, 0.464 | 13.21, 0.528 | 14.82, 0.399 |
| mssf_droop | droop_mv_per_us (C2 1.2 pF) | 0.0056 | not run | not run |
| refdcc | settle_us from power-up | 0.69 | 0.98 | 0.48 |
| mmd_retime | setup / hold margin in lock (ns) | 3.93 / 3.36 | 3.83 / 3.47 | 3.99 / 3.30 |
| dline | tap_skew_ps | 1.02 | 1.20 | 1.03 |

The mssf_pole, refdcc and dline figures and the ss and ff mmd_retime margins are from the CI run
named above. The tt mmd_retime margins are from an earlier `signoff sim` design run, since its row
runs at ss and ff only. The hold-node droop at tt is from a `signoff sim` run of `mssf_droop`
with C2 at 1.2 pF, and it stays three orders below the 29 mV/us that holdover allows at every
crossing (`doc/crossings.md`).

## Control logic

synth_ctrl brings the loop up from cold: τ trim, preset of vctrl to vmid, range with 16-period
counts, a binary search of cap with 64-period counts and the nearer bracketing code, 64 periods
on the centre tap, then the outer taps and lock detection. It also runs the modulator, the lock
and loss-of-reference detectors, the band tracker and the APB3 registers. `doc/synth_ctrl.md`
gives its pins, registers, sequence and crossings. It is clean under `verilator --lint-only
-Wall` and synthesises in Yosys with no latches.

A register write that would put the ratio outside 8.0 to 12.0 (NINT outside 8 to 12, or 12 with a
non-zero fraction) answers pslverr and changes nothing. A ratio written in lock reaches the
modulator's seed, unit and half in one reference period. A change within 1/256 of the old ratio
is left to the loop and the tracker, and a larger one searches the band again with the trim kept.

The directed tests in `tests/test_synth_ctrl.py` run in the test command, in Icarus, with
stand-ins for the oscillator, divider, counter and comparators:

| Case | Result |
|---|---|
| Cold start at 10.25, ENABLE written to lock | 8.26 us; trim 22 of an ideal 22; band 0.26 % from the best code |
| Lock held 30000 periods at 8.51, and at 11.1 with dither, fbdiv straddling the sampling edge | no lol |
| fbdiv-to-ref offset swept in 20 ps steps over ±1.5 oscillator periods at 8.505, 10.25 and 10.5, dither on and off | no lor, no lol |
| ref stopped high and stopped low | lor after 9.7 and 9.4 reference periods, hold asserted, codes frozen |
| Fraction 0x4000 written over APB after reset | period-4 sequence −1, 2, −1, 1 |
| 2 us dropout | restart 10.28 us after lor when allowed, none while clkout stays on the synthesized clock |
| 3 and 6 us dropouts, high and low, in each step from trim to tap enable | all relock |
| τ out of range either way, comparator stuck either way, target above or below every band, loop that never locks | calfail |
| NINT 7, 13 or 0x1A, NINT 12 over a fraction, a fraction over NINT 12, RATIO 7.5 or 12.25 | pslverr in the access phase only, no register changes; good writes taken |
| 10.25 to 8.5 or 8.0 in lock | new seed word, unit and half in the same period; relock 8.01 us with the trim kept |
| 10.25 to 10.27 in lock, and to 10.35 | held with no search; a search and relock after 8.01 us |

These are logic simulations against stand-ins. The logic bench (`bench/logic/run.py`, bench
`logic`) closes synth_ctrl's loops around the loop model instead, fitted at tt by the bench itself,
and judges 44 cases, each against its expected outcome:

| Case | Expected | Result (model at the tt fit) |
|---|---|---|
| Cold starts at 8.0, 8.5, 9.5, 9.53, 10.25, 10.5 and 12.0, reset released at a random phase of the count gate (fixed seed) | locked within 10 us, no calfail, cap within one code of the best in the fit's table | locked in 8.38 to 8.43 us, each cap the best code of its range |
| Target above every band, and below every band | calfail, with a STATUS read over APB completing | calfail at 7.11 and 6.46 us |
| Replica that reads fast at every code, and slow at every code | calfail | calfail at 0.30 us |
| refin stopped for 3 and 6 us, high and low, in the trim, the range and cap searches, on the centre tap and after tap enable (20 cases) | locked or calfail, with a status read completing | lor after 9.1 to 14.2 periods, all relock |
| 2 us dropout in lock | lor within 16 periods, no search before the holdover ends, relock | lor after 11.65 periods, holdover 10.23 us, relock |
| Lock held 250 us at nine ratios from 8.1 to 11.96, two with dither | no lol, lor or calfail | none; least XOR margin 378 ps (8.5) |
| Temperature ramp from 27 to 125 °C over 1 ms, at 8.5 and 9.5 | no lol, XOR margin ≥ 0 | none; margins 378 and 738 ps |
| 10.25 locked, then 8.5 written in lock as NINT and FRACTION 2 us later | locked again within 10 us of the write, no calfail, cap within one code of the best for 8.5 | locked 8.12 us after the write on range 2, cap 121 (the best), trim kept |

The last row is from `signoff sim signoff/reissuesynth.toml logic --corner tt` on commit abbaeb9,
in which the other 43 cases gave the figures above again (failures 0).

The plan asks for the ramp from the tt to the ss fit. The bench runs at tt alone, with its header
and netlist, so its second fit is made from the same netlist with the decks at 125 °C: the ramp
is a temperature ramp at the typical process and supply, not a ramp to the ss corner (listed in
`signoff/pending`).

## Transistor loop run

The lock benches (`bench/loop/run.py`, benches `lock_int`, `lock_frac` and `power`) run the whole
transistor deck: `spice/synth_core.spice` with every block, the MASH 1-1's words, refin
through 100 ohm with 100 ps edges and clkout loaded with 200 fF. refin runs at 50% duty for
lock_int and power and at 45% for lock_frac. Each run first finds, at its own corner through the
netlist that signoff hands it, the τ trim code by the sequencer's successive approximation on
rccal (`bench/rccal/search.py`), the band code and vctrl that give the target frequency
(`bench/ring/preset.py`), and refdcc's settled state (`bench/refdcc/settle.py`). lock_int and
lock_frac then fit the loop model (below). A pre-run of 45 ns with the loop held open finds the
centre tap's edges, the corrected reference's delay and the oscillator's frequency at the preset.
In lock_int refin is placed so that the centre tap starts 1 ns later than its lock point, which
the pre-run's frequency, the preset's K_VCO and the fitted detector's centre and K_PD give (within
22 ps of the settled lag at tt, ss and ff). lock_frac still places the step a quarter period
behind the corrected reference, because its taps move with the modulator's words once the loop
closes. The loop closes at 35 ns, and lock_int runs to 0.5 us and lock_frac to 0.6 us. The
frequency error is taken over the last 20 reference periods from the oscillator's edges, the
reference spur from the modulation of those edges at 100 MHz over the last 200 ns, and the
overshoot and settling time from the centre tap's lag (in lock_frac averaged over the
modulator's period of four, so its overshoot is not a damping measure). lock_int reads the step
response from the last reference edge before closing, whose detector sample the first share
passes on, and lock_frac from the first edge after it. settled_drift_ps is the lag's change over
the last 200 ns, which the frequency error averages (5 ps is 25 ppm). The power bench starts at
its lock point at ratio 12 and averages the supply over the last 10 reference periods of a 250 ns
run.

The modulator is clocked by the corrected reference alone, and nothing in the loop feeds back
into it, so `bench/loop/modulator.py` runs `rtl/mash11.sv` in Icarus ahead of the deck on the
corrected reference's edges (refin's placed edges plus refdcc's delay and high time from the
pre-run) and drives mod3 to mod0 from PWL sources behind 1 kohm, changing 40 ps after each
falling edge with 50 ps edges. Until commit 9a9848e the modulator ran inside the deck through
d_cosim, which put Icarus in a second thread of every loop run and XSPICE bridges in the deck.
The deck holds no XSPICE device and runs ngspice's KLU solver at the analog truncation tolerance
(trtol = 7) with a 20 ps step ceiling (see the note "Loop decks ran past the bench time-out").
It puts 1e12 ohm from every node to ground (rshunt), without which the closed loop's operating
point at ff was found only by a transient ramp that drops the .ic; a run whose log shows that
fallback, or whose vctrl does not start at its preset, fails (note "lock_frac at ff stalled in
the clean-clone run").

lock_int and lock_frac fit the loop model at their own corner (`fit_for_preset` in
`bench/model/fit.py`: the band table from the ring's probe codes with the preset band measured,
the preset range's gain, the ring's tuning port and static curve at the preset band and vctrl,
the detector from a 30-period pole run at the run's trim code, the divider's and delay line's
delays and refdcc's duty) and run it from the same band, vctrl, trim and first phase error
(`preset` case). agreement_pct is the largest
difference between the model's and the transistors' centre-tap lag over the first 40 reference
periods after closing, each against its own settled lag, as a percentage of the transistors'
phase step; in lock_frac both lags are first averaged over the modulator's period of four from
the fifth edge on. The model_agreement row holds lock_int's figure to 20 %. lock_frac also prints
the peak-to-peak vctrl ripple over the last 20 reference periods of both, the check on the
modulator's residue (design review, finding 21).

lock_int also reads the damping of both on the same step. overshoot_pct and model_overshoot_pct
are the largest excursion past the settled lag as a share of the step, and ringing_mhz and
model_ringing_mhz come from the first two crossings of the settled lag, which a second-order
response places half a ringing period apart. implied_peaking_db and implied_bandwidth_mhz read
each step as that of a second-order loop (ζ from the overshoot, ω_n from ζ and the ringing). The
rows loop_damping (transistor overshoot at most 20 %), model_overshoot_agreement (the two
overshoots within 3 points, overshoot_diff_pts) and model_ringing_agreement (the ringing within
10 % of the transistors', ringing_diff_pct) hold them at every corner. The figures below are from
`signoff sim signoff/reissuesynth.toml lock_int --corner tt` (and ss, ff) at commit 4d529aa,
schematic, on this machine, one or two runs at a time; the table after it is from the CI run
named under Results, before the model had its tuning port.

| Figure | tt | ss | ff |
|---|---|---|---|
| lock_estimate_ns, lock_lag_ns | 2.538, 2.561 | 2.402, 2.418 | 2.638, 2.646 |
| phase_step_ns | 0.981 | 0.980 | 0.993 |
| overshoot_pct, model_overshoot_pct | **20.6**, 23.0 | **20.2**, 23.0 | **22.0**, 24.2 |
| ringing_mhz, model_ringing_mhz | 6.86, 6.50 | 6.03, 5.22 | 8.07, 7.70 |
| implied_peaking_db, model's | 1.91, 2.30 | 1.84, 2.29 | 2.14, 2.50 |
| implied_bandwidth_mhz, model's | 10.19, 9.70 | 8.94, 7.79 | 12.02, 11.52 |
| overshoot_diff_pts | 2.44 | 2.81 | 2.23 |
| ringing_diff_pct | 5.3 | **13.4** | 4.6 |
| agreement_pct | 8.96 | 13.45 | 2.36 |
| tune_delay_ns, tune_pole_mhz | 2.20, 35.2 | 2.89, 25.0 | 1.71, 61.4 |
| freq_error_ppm, ref_spur_dbc, settled_drift_ps | 5.3, -76.0, 3.0 | 19.9, -72.1, 2.7 | 1.4, -70.8, 0.5 |
| cpu_minutes (deck), bench_cpu_minutes, bench wall minutes | 1.31, 2.32, 2.1 | 1.25, 2.70, 2.4 | 1.62, 3.28, 2.9 |

The model's overshoot was about 12 % before it had the ring's tuning port, and about 35 % at tt
with the port but with its vctrl-to-frequency law extrapolated past vhi (note "Loop rang after a
phase step"). lock_frac's agreement_pct with the same model is 15.9, 14.7 and 32.0 % at tt, ss and
ff (`signoff sim ... lock_frac`, 0.6 us).

| Run | agreement_pct | Settled lag, transistors and model (ns) | vctrl ripple, transistors and model (mV) |
|---|---|---|---|
| lock_int tt | 13.3 | 2.560, 2.531 | 0.27, 0.00 |
| lock_int ss | **21.9** | 2.417, 2.360 | 2.21, 0.00 |
| lock_int ff | 13.7 | 2.646, 2.640 | 0.62, 0.00 |
| lock_frac tt | **22.8** | 2.442, 2.289 | 80.4, 82.2 |
| lock_frac ss | 17.9 | 2.470, 2.246 | 85.1, 85.4 |
| lock_frac ff | **41.0** | 2.622, 2.527 | 87.4, 90.5 |

The model runs the deck's 0.56 us after closing in about 0.01 CPU seconds, against 26 to 33 CPU
minutes for the transistor deck, a ratio of 1.9e5 to 2.3e5 (`model_speed_ratio`, printed by every
lock run). The figures of this table are from the CI run named under Results.

The table records each loop run of the CI run named under Results, with every bench sharing the
eight cores. CPU minutes are those of the closed-loop deck; each bench also spends about six
minutes on the trim, the preset, refdcc's settled state and the pre-run (bench CPU minutes 32.2 to
39.2 for the lock runs and 16.8 for power). In lock_frac the overshoot is read from the lag
averaged over the modulator's period of four, so it is not a damping measure.

| Run | trim code | Points per oscillator cycle | CPU minutes | Wall minutes | Lock lag, offset (ns) | Phase step (ns) | Overshoot (%) | Settling (ns) | vctrl in lock (V) | Supply power (mW) |
|---|---|---|---|---|---|---|---|---|---|---|
| lock_int tt | 50 | 51 | 28.5 | 32.5 | 2.56, +0.06 | 0.93 | 21.4 | 114 | 0.468 | 9.14 |
| lock_int ss | 16 | 51 | 26.9 | 31.1 | 2.42, -0.09 | 1.09 | 19.5 | 134 | 0.422 | 8.26 |
| lock_int ff | 58 | 52 | 32.7 | 36.4 | 2.65, +0.14 | 0.76 | 27.1 | 139 | 0.477 | 9.33 |
| lock_frac tt | 50 | 51 | 28.4 | 33.1 | 2.44, -0.06 | 1.05 | 24.3 | 138 | 0.450 | 10.16 |
| lock_frac ss | 16 | 52 | 27.3 | 30.9 | 2.47, -0.03 | 1.04 | 15.9 | 148 | 0.472 | 8.90 |
| lock_frac ff | 58 | 51 | 31.0 | 33.1 | 2.62, +0.12 | 0.55 | 33.3 | 133 | 0.505 | 10.89 |
| power tt | 50 | 43 | 11.4 | 12.0 | 2.64, +0.13 | -0.01 | – | – | 0.505 | 9.74 |

C2 is now 1.2 pF instead of 3.2 pF, which moves the sharing pole from 6.6 to about 14 MHz and
brought the overshoot of a 1 ns step from 32, 27 and 37% (tt, ss, ff) down, but the aim of 20% at
every corner is not met: lock_int overshoots by 21.4, 19.5 and 27.1% in the CI run, and by 20.6,
20.2 and 22.0 % with the step placed from the lock point (note "Loop rang after a phase step").
The loop gain itself must come down, mostly at ff, where K_VCO/f is 9.95 %/V against 7.46 at tt
(ring bench, CI run of b96c1f5), and that moves the ring's band widths, so it is done with the
ring's repair. The faster pole filters the modulator's pattern less: the fREF/4 line of
lock_frac is -27.1, -29.8 and -22.7 dBc at tt, ss and ff, against -34.8 dBc at tt with 3.2 pF.

## Loop model

The model (`model/`, `doc/model.md`) replaces each analog block by its fitted behaviour and keeps
synth_ctrl as Verilator builds it. The ring integrates its phase from vctrl and its band, the
divider and the delay line count oscillator edges, and the XORs, the combiner and the sampling
filter are solved as the piecewise-exponential circuit that they are. Every parameter comes from
a fit file that the bench writes at its own corner (`bench/model/fit.py`): the ring's band table
at vmid from a stepped sweep of all 1024 codes, its gain per range from band runs at vlo, vmid and
vhi, the trim code from the replica's search, the detector from the mssf_pole deck (τ, the XOR
path's delay and the share fitted so that the same equations reproduce that run's centre, K_PD
and pole), the divider's and delay line's delays, refdcc's duty and the hold node's droop. Each
run checks that the model's detector reproduces the figures it was fitted to.

Random jitter is an estimate. ngspice's devices are silent in transient, so `bench/model/noise.py`
estimates the device noise from the ring's impulse sensitivity function (40 charge kicks in one
transient) with .noise from 10 kHz to 10 MHz at 24 bias points of its cycle, .noise of the combiner
and filter in ph1, kT/C of the share and the tap edges' noise over their slopes. Each device of
the ring and bias cells gets its own frequency-noise spectrum, and a device counts as a stage's own
when a terminal lies on that stage's nets and as shared otherwise. The model injects the ring's
summed spectrum with fixed seeds, and the bench integrates each shared device alone through the
loop's own |1 − H|². The estimate puts the ring at -70.5 dBc/Hz at 1 MHz from 1 GHz at tt, 25 dB
over the plan's -95, and nearly all of it comes from the starve-gate mirror that all three stages
share (note "Ring phase noise is set by the starve-gate mirror"). A type-I loop leaves the ring's
flicker FM rising as 1/f below its bandwidth, so the jitter row misses:

| Jitter at 10.25, 10 kHz to 50 MHz (ps rms) | tt | ss | ff |
|---|---|---|---|
| every source (estimate) | 35.3 | 33.9 | 37.6 |
| ring alone, with the modulator's residue | 35.3 | 33.9 | 37.6 |
| modulator's residue alone (noiseless, deterministic) | 11.8 | 10.5 | 14.8 |
| detector sample, share or tap edges alone, with the residue | 11.8 | 10.5 | 14.8 |
| largest shared device alone (Mngate), from its spectrum | 23.7 | 22.0 | 29.7 |

| Ring rows (estimate) | tt | ss | ff | Limit |
|---|---|---|---|---|
| ring_phase_noise, L(1 MHz) at 1 GHz (dBc/Hz) | -70.5 | -71.5 | -68.9 | -95 |
| shared_source_jitter (ps) | 23.7 | 22.0 | 29.7 | 1.5 |

The residue follows the loop's bandwidth at 10.25 (8.1, 7.5 and 9.8 MHz at tt, ss and ff), which
sets how much of the modulator's fREF/4 line passes. The model's fREF/4 line at 10.25 (noiseless,
refin at 50 %) is -25.4, -26.4 and -23.4 dBc, against -27.1, -29.8 and -22.7 dBc in the
transistor lock_frac runs (refin at 45 %).

ff is the worst corner on both counts. Its ring is the noisiest (-68.9 dBc/Hz at 1 MHz against
-70.5 at tt), and its loop is the fastest, because K_VCO/f is highest there and it
passes the most residue. Two changes are needed, both in the ring: far more gate area, or a
filtered fixed part, in the starve-gate mirror that the stages share, and a smaller spread of
K_VCO/f over the corners (notes "Ring phase noise is set by the starve-gate mirror" and "Loop rang
after a phase step"). `doc/plots/phase_noise.png` shows the ring's phase noise by source at tt,
free-running and through the loop, drawn from the model bench's records.

A cold start takes the model about 0.01 s of CPU and a 1 ms jitter record about 2 s. The jitter
and ring figures of this section are from the model bench at tt, ss and ff on 659e56b
(schematic), and the others from the CI run named under Results.

Since that run the model's ring follows vctrl through its tuning port and, outside vlo to vhi,
through the band's static curve (doc "Loop model", section "Ring"). The model bench then reads
(`signoff sim signoff/reissuesynth.toml model` at each corner, commit 04d5294, schematic):

| Figure | tt | ss | ff | CI run named under Results, tt, ss, ff |
|---|---|---|---|---|
| bw_low_mhz | 9.23 | 7.55 | 10.53 | 7.97, 6.29, 9.32 |
| bw_high_mhz | 9.68 | 8.68 | **11.68** | 8.45, 7.49, **10.54** |
| peaking_db | 1.21 | 1.42 | 1.58 | 0.01, 0.00, 0.22 |
| lock_us | 8.40 | 8.40 | 8.40 | 8.40, 8.40, 8.40 |
| jitter_ps (estimate) | **39.5** | **38.7** | **40.6** | **37.7**, **36.4**, **38.3** |
| jitter_none_ps (noiseless residue) | 11.5 | 8.4 | 16.2 | 11.8, 10.5, 14.8 |
| xor_margin_ps | 168 | 31 | 354 | 188, 38, 370 |

The port's lag raises the closed loop's peaking and with it the -3 dB bandwidth, so
bandwidth_high misses at ff by more than before, and the lower damping lets more of the
modulator's residue through at ff.

## Crossings

Each block's shortest bench was run once, outside CI, at slow and cold (ss, 1.71 V, -40 °C), fast
and hot at low supply (ff, 1.71 V, 125 °C) and with the passives against the transistors (tt with
res and cap high, and low), through `bench/crossings/crossings.toml`. `doc/crossings.md` records
every figure with its run. Two blocks miss there and stand in `signoff/pending`. The divider's
bench stops at ss_cold because its even moduli stall at its 1.25 GHz check (1.2 GHz counts
right), and the detector's centre misses at ss_cold (calfail) and ff_hot_low (+19 mV), for the
same reason as at ss and ff.

## CI time

The clean-clone run of commit fdbe99c (`.ci/run` with CI=true, an empty HOME and no standard
input, on this eight-core machine) took 520.9 CPU minutes (516.5 user and 4.4 system, from the
script's own `times` line; /usr/bin/time gave the same) and 88.1 minutes of wall time. For most
of its first hour up to four other ngspice processes (a ring bench and design runs) shared the
machine, so its wall time is longer than that of the run of b96c1f5, which took 78.9 minutes and
533.8 CPU minutes (529.4 user and 4.4 system). Both ended SIGNOFF OPEN, every failure on the
pending list, and the planted logic fault was caught.

The figures below are from the run of b96c1f5. Its CPU time is far over the 200 CPU minutes that
a two-core machine needs to finish within CI's 120 minutes, and 155.9 minutes more than the run of 3e47806 (377.9). The new benches and fits took
most of the rise, by their own counts: the model bench 30.9, 30.0 and 33.9 CPU minutes at tt, ss
and ff (about 21 of each in its fit, 10 of those in the ring sweep at vmid), the logic bench about
28 for its two fits, and each lock run 4.4 to 7.2 more for the fit behind its agreement figure.
The lock benches took 37.8, 36.9 and 44.5 (lock_int) and 39.7, 36.5 and 45.0 CPU minutes
(lock_frac) at tt, ss and ff, and the power run 16.1. The plan's route for a corner whose loop
run passes 30 minutes is the two-run substitute, settling on a behavioural oscillator and
dividers fitted at that corner and then ten reference periods on transistors; the model's fits
now exist, but the substitute is not built.

CI's cost is counted in lock-deck units, because CPU seconds vary about tenfold between machines
here. At its end `.ci/run` writes bash's `times` (user and system time of the script and of
everything it ran) to `build/ci_times.txt`, and `measure/ci_cost.py` divides that by the
bench_cpu_minutes that lock_int printed at tt in the same run
(`build/signoff/reissuesynth/spec/lock_int/tt/command.log`, where `signoff sim` likewise leaves
`build/signoff/reissuesynth.sim.lock_int/spec/lock_int/tt/command.log`). It prints both figures and the ratio,
and CI fails after printing when the ratio passes 20 or when either figure cannot be read. The run
of fdbe99c reads 520.9 / 37.8 = 13.8 units. The shorter lock_int deck (0.5 us, note "Loop decks
ran past the bench time-out") lowers that denominator too, so a run with it will read somewhat
more units than the same work did before. On this machine the lock_int bench at tt took 2.32 CPU
minutes at 0.5 us (`signoff sim`, schematic), of which 1.31 in the closed-loop deck; the CI run
at this commit has not been made.

## Tools and set-up

The project needs `signoff`, the sign-off command of this machine: only `SIGNOFF PASS` on its
last line is signed off, and `SIGNOFF OPEN` means that every failure is on the pending list. It
also uses ngspice, Icarus Verilog, Verilator 5 and a C++17 compiler (for the loop model), Python 3
with numpy, pytest and matplotlib, and the SKY130 PDK under `$PDK_ROOT`.

On a fresh machine two commands do all of the set-up:

| Command | What it does |
|---|---|
| `make lock` | installs the Python packages and runs the locked loop at typical (`lock_int` and `lock_frac` at tt), printing their figures |
| `make test` | installs the Python packages, builds the loop model and its test programs, and runs the tests (`python3 -m pytest -q tests`) |

`make signoff` runs `signoff run signoff/reissuesynth.toml` whole on every core, as CI does, and
`make plots` redraws the plots in `doc/plots/` from the last tt runs of the ring, lock_frac and
model benches. The committed lock transient and tuning curves predate refdcc, rccal and the present
C2. CI (`.ci/run`) installs what it uses, runs the tests, prints `signoff/pending`, runs
`signoff run` on each configuration in `signoff/` and prints its own CPU time.

## Tree

| Path | Contents |
|---|---|
| `spice/` | one subcircuit per block, and `synth_core.spice` with the instances |
| `rtl/` | synth_ctrl and its parts, the MASH 1-1 modulator |
| `model/` | the C++ loop model around the Verilated synth_ctrl, its measurements and their test programs |
| `bench/` | the benches, one folder each; `bench/bringup/` holds the behavioural bring-up decks and `bench/crossings/` the crossings configuration, which CI does not run |
| `measure/` | the measurements the benches use, each with tests in `tests/` |
| `signoff/` | the sign-off configuration, the locked limits and the pending list |
| `tests/` | the tests of the test command, the logic's testbenches and the planted faults |
| `doc/` | the design review table, the ring, the control logic, the crossings, design notes and plots |

## Bring-up

The loop was first closed on behavioural blocks and then moved to transistors a step at a time.
All runs are at tt, before refdcc, rccal and the present C2.

| Step | Transistor blocks | Result |
|---|---|---|
| `bench/bringup/behavioural.sp` | none | locks at 10 and 10.25, vctrl 0.450 V |
| `bench/bringup/step1.sp` | xorcomb, nonov, mssf, bias | locks at 10 within 0.3 us, vctrl 0.450 V, 0.99999 GHz |
| `bench/bringup/step2.sp` | also ring | locks at 10 within 0.3 us, vctrl 0.60 V, 0.99963 GHz at 0.6 us |
| lock benches | every block, MASH words from its RTL | see the results above |

The divider and the delay line were not swapped in one at a time. They went in together with
vcocnt and outbuf, in the lock benches. Each failure met on the way is a short note in
`doc/notes/`.
