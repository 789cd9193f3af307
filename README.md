# reissuesynth

reissuesynth is a fractional-N clock synthesizer IP for SKY130. It makes 0.8 to 1.2 GHz from a
100 MHz reference, with a ratio of 8.0 to 12.0 and a 16-bit fraction, at 1.8 V ±5% from -40 to
125 °C, except on slow silicon at 1.71 V and -40 °C, where the τ trim ends in calfail and the
synthesizer does not start ([Known limits](doc/datasheet.md#known-limits)). The loop follows the FIR-embedded ring synthesizer of Kong and Razavi ("A 2.4-GHz RF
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
synth_ctrl as Verilator builds it, fitted at each corner from ngspice runs of the blocks.

The [datasheet](doc/datasheet.md) gives what an SoC integrator needs: pins, registers, operating
conditions, start-up, every row with its figure at each corner, power by block and area. The
[porting report](doc/porting.md) explains each change from the 45 nm design and runs the filter
length, the modulator order and the bandwidth both ways in the loop model. The logic's place and
route is described in [the logic flow document](doc/flow.md), and the planted faults in the note
[Planted faults](doc/notes/faults.md).

## The ring

The ring (`spice/ring.spice`, described in `doc/ring.md`) is three current-starved stages, each with
two starve pairs. The fixed pair carries about 90 % of the stage current. Its gates come from
res_high_po resistors into a 133/6 um diode, so the fixed current never passes through I0's mirror,
and every diode that feeds the stages carries about a quarter of the current of the stage device
it drives. The vctrl pair carries only the share that sets K_VCO. It is fed from I0 through three
range slices, each an lvt pair with res_high_po degeneration that steers its tail by vctrl against
vref, a quarter of vdda. K_VCO/f is 5.67 %/V at tt in the band that the band search picks for
1.0 GHz (range 3, cap 124, extracted), about 24 % under the first ring's 7.46 %/V, and the range
bits scale the fixed and the vctrl currents together. The tuning port is fast: a small vctrl step
reaches the frequency after 0.19 ns through a 141 MHz pole at tt (ring bench, extracted), against
about 2.2 ns and 35 MHz in the first ring.

The band bank is binary with cap0 a series pair, and cap5 to cap7 are built from 2, 4 and 8 units
the size of cap4's, so that the upper bits keep their weights against each other over the
capacitor corner and the neighbouring codes inside a range overlap at fast silicon run hot. Every
open lower plate is held near vhold (one lvt Vsg above ground) through an NMOS and a resistor, so
an open switch neither conducts below ground nor sees much more than vdda on its drain. The window for the bands and the tracker
is vlo to vhi, 0.19 to 0.31 of vdda.

The ring and its bank are drawn in Magic by one script, `layout/ring.tcl`, from the kit's device
generators, and every bench that holds the ring simulates its extracted netlist (capacitance only,
from `layout/extract.tcl`). The cell is signed off alone in `signoff/ring.toml` (DRC, LVS, the
extraction and range_high at tt, ss and ff, each at -40 and 125 °C) and is described under Layout
in `doc/ring.md`. With its first bank the drawn ring ran about 12 to 14 % slower than the schematic
with estimated wires over most of each range, and its top end about 19 to 21 % slower; the bank of
units took the top end at tt from 1.651 to 1.625 GHz (ring bench, extracted, CI runs of e91bca9 and
676a7bb).

Two properties follow from the resistor-fed fixed current and matter to an integrator. The ring's
frequency follows vdda by about 1.0 % per 10 mV (range 2 at tt, schematic, by hand), against 0.58 % for the
I0-fed ring, so vdda must be quiet, and it moves more with temperature (about -11 % at -40 °C and
+10 % at 125 °C at range 2, tt, schematic, by hand), which the band search takes out at every enable and the
tracker follows in lock.

![Ring layout](doc/plots/ring_layout.png)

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

The ring is drawn, and every bench that holds it simulates its extracted netlist (capacitance
only). Every other block is its schematic (transistor-level SPICE with junction areas and
estimated wire loads). So "extracted" below means the extracted ring with the other blocks'
schematics, and "schematic" means a block that holds no ring. Every figure in the table is from
the clean-clone CI run of commit 676a7bb (`.ci/run`, started 21:50 UTC on 2026-12-23), which prints
them in its sign-off table; the rows that hold the ring changed with its band bank of units, and
the figures before it are in the commit history. The exception is combiner_matching at ss and ff: the
row's ten samples are at typical, so those two figures come from `signoff sim
signoff/reissuesynth.toml combiner --corner ss` (and `ff`) on an earlier commit with the same
xorcomb.

| Row | Figure | tt | ss | ff | Limit | Source, bench |
|---|---|---|---|---|---|---|
| lock_integer_typical, lock_integer_corners | lock_int.freq_error_ppm | 0.04 | 0.34 | 0.06 | ≤ 100 ppm | transistor loop run, extracted ring, `lock_int` (ratio 10) |
| lock_fractional_typical, lock_fractional_corners | lock_frac.freq_error_ppm | 0.80 | 1.57 | 0.36 | ≤ 100 ppm | transistor loop run, extracted ring, `lock_frac` (ratio 10.25, refin at 45 %) |
| reference_spur | lock_int.ref_spur_dbc | -70.0 | -68.8 | -69.8 | ≤ -35 dBc | transistor loop run, extracted ring, `lock_int` |
| power | power.total_mw | 12.24 | not run (tt only) | not run (tt only) | ≤ 18 mW (tt) | transistor loop run, extracted ring, `power` (ratio 12, 250 ns from its lock point) |
| range_low | ring.cover_low_ghz | 0.372 | 0.279 | 0.517 | ≤ 0.8 GHz | extracted, `ring` |
| range_high | ring.cover_high_ghz | 1.625 | 1.249 | 2.235 | ≥ 1.2 GHz | extracted, `ring`; also met alone in `signoff/ring.toml` |
| band_overlap | ring.overlap_pct | 63.2 | 49.9 | 74.5 | ≥ 15 % | extracted, `ring` |
| output_switch | outsw.min_pulse_pct | 48.8 | 49.1 | 47.8 | ≥ 40 % | schematic, `outsw` |
| combiner_matching | combiner.weight_error_pct | 1.06 | 1.04 | 1.23 | ≤ 5 % (10 seeds) | schematic, `combiner` (trim code 50) |
| bandwidth_low | model.bw_low_mhz | 5.23 | 5.67 | 5.67 | ≥ 4 MHz | model fitted at the corner on the extracted ring, `model` (ratios 8.0, 10.25, 12.0) |
| bandwidth_high | model.bw_high_mhz | 6.32 | 6.44 | 6.04 | ≤ 10 MHz | model, `model` |
| peaking | model.peaking_db | 0.00 | 0.00 | 0.00 | ≤ 3 dB | model, `model` |
| cold_start | model.lock_us | 8.40 | 8.40 | 8.40 | ≤ 10 us | model, `model` (trim, band search, tap enable; fraction written over APB after reset) |
| jitter | model.jitter_ps | 9.99 | 10.45 | 9.52 | ≤ 15 ps | model, `model`, ratio 10.25, device noise estimated on the extracted ring |
| xor_slope | model.xor_margin_ps | 319 | 333 | 384 | ≥ 0 ps | model, `model`, 20 ratios from 8 to 12, refin at 45, 50 and 55 % |
| loss_of_reference | model.lor_periods | 11.7 | 11.7 | 11.7 | ≤ 16 periods | model, `model`, refin stopped high and low |
| holdover | model.holdover_pct | 0.26 | 0.24 | 0.27 | ≤ 2 % | model, `model`, droop from this corner's own run |
| model_agreement | lock_int.agreement_pct | 1.8 | 6.9 | 0.6 | ≤ 20 % | model and transistor loop run, extracted ring, `lock_int` |
| logic_reset | reset.unknown_outputs | 0 | (no corner) | (no corner) | 0 | Icarus, `reset` |
| logic_bench | logic.failures | 0 | (no corner) | (no corner) | 0 | model at the tt fit on the extracted ring, `logic` (44 cases) |
| logic_route | flow.route_violations | 0 | (no corner) | (no corner) | 0 | routed logic, `flow` (sky130hd, stock OpenROAD flow) |
| logic_setup_slow | flow.setup_slack_slow_ns | 0.011 | (no corner) | (no corner) | ≥ 0 ns | routed logic, `flow`, slow Liberty corner, 5 % derate, parasitics from the routed wires |
| logic_hold_slow | flow.hold_slack_slow_ns | 0.188 | (no corner) | (no corner) | ≥ 0 ns | routed logic, `flow`, slow Liberty corner |
| logic_setup_fast | flow.setup_slack_fast_ns | 1.821 | (no corner) | (no corner) | ≥ 0 ns | routed logic, `flow`, fast Liberty corner |
| logic_hold_fast | flow.hold_slack_fast_ns | 0.071 | (no corner) | (no corner) | ≥ 0 ns | routed logic, `flow`, fast Liberty corner |
| refdcc_duty | refdcc.duty_error_pct | 0.073 | 0.109 | 0.044 | ≤ 1 % | schematic, `refdcc` |
| detector_centre | mssf_pole.centre_offset_mv | 1.9 | **50.1 (missed)** | **47.1 (missed)** | ≤ 15 mV | schematic, `mssf_pole` |
| mmd_retime_loads | mmd_retime.wrong_loads | (ss and ff only) | 0 | 0 | 0 | schematic, `mmd_retime` |
| dline_delays | dline.wrong_delays | 0 | 0 | 0 | 0 | schematic, `dline` |
| vcocnt_counts | vcocnt.count_error_abs | 0 | 0 | 0 | 0 | schematic, `vcocnt` |
| kvco_spread | ring.kvco_spread_pct | 4.0 | **14.8 (missed)** | 4.9 | ≤ 10 % | extracted, `ring` |
| range_overlap | ring.range_overlap_pct | 37.5 | 43.1 | 44.3 | ≥ 15 % | extracted, `ring` |
| range_overlap_ff_hot | overlap.range_overlap_pct | (ff only) | (ff only) | 40.8 at 1.71 V, 46.1 at 1.89 V | ≥ 15 % | extracted, `overlap`, ff at 125 °C and both supply ends |
| ring_phase_noise | model.ring_pn_dbc | **-94.2 (missed)** | **-93.9 (missed)** | **-91.9 (missed)** | ≤ -95 dBc/Hz | model, `model`, free-running extracted ring at 1 MHz scaled to 1 GHz, device noise estimated |
| shared_source_jitter | model.shared_jitter_max_ps | 1.32 | 1.33 | **1.69 (missed)** | ≤ 1.5 ps | model, `model`, largest single shared device through the loop at 10.25, device noise estimated |
| loop_damping | lock_int.overshoot_pct | 6.59 | 6.00 | 2.81 | ≤ 20 % | transistor loop run, extracted ring, `lock_int`, 1 ns step from the measured lock point |
| model_overshoot_agreement | lock_int.overshoot_diff_pts | 1.29 | 1.33 | 0.28 | ≤ 3 points | model and transistor loop run, `lock_int` |
| model_ringing_agreement | lock_int.ringing_diff_pct | 1.7 | 2.4 | 2.1 | ≤ 10 % | model and transistor loop run, `lock_int` |
| plate_swing_high | ring.plate_over_vdd_v | 0.051 | 0.022 | -0.071 | ≤ 0.15 V | extracted, `ring`, every bit open, fastest band at vhi and slowest at vlo |
| plate_swing_low | ring.plate_low_v | 0.286 | 0.233 | 0.251 | ≥ 0 V | extracted, `ring`, same runs |

The drawn ring alone (`signoff/ring.toml`, kind analog) ends SIGNOFF OPEN in the same run, with
its one failure on the pending list: DRC (zero errors in the kit's KLayout deck and Magic's full
rules), LVS (144 devices and 15 ports), our extraction held against Magic's and the layout fault
caught by LVS all pass, and its cover bench reads range_high from 1.0405 to 2.2829 GHz over tt, ss
and ff at -40 and 125 °C. The one miss is ss at -40 °C, 1.0405 GHz against 1.2, the top end at ss,
1.71 V and -40 °C that the drawn ring has never reached (pending).

The stretch rows are printed and gate nothing, from the same runs. jitter_typical_stretch reads
9.99 ps at tt against 10 and is met. jitter_fractions_stretch reads 70.1, 72.7 and 63.8 ps against
15 and fractional_spur_stretch -15.0, -13.7 and -17.3 dBc against -35, both worst near 8.03,
whose fractional line at 3 MHz lies inside the loop's bandwidth.

The noise estimate runs on the extracted ring (the impulse sensitivity from kicks and .noise at
the cycle's bias points). ring_pn_dbc reads -94.2, -93.9 and -91.9 dBc/Hz at tt, ss and ff,
shared_jitter_max_ps 1.32 (Mpcopy), 1.34 (Mpcopy) and 1.69 ps (Mnfixed), and jitter_ps at 10.25
9.99, 10.45 and 9.52 ps (all estimates). The noiseless residue at 10.25 is 9.50, 9.95 and 8.76 ps.
The last CI run on the schematic ring (afa74d7) read -91.7, -94.1 and -88.5 dBc/Hz and 1.85, 1.35
and 2.92 ps.

synth_ctrl is placed and routed by the stock OpenROAD flow on sky130hd (`flow/`, described in
the logic flow document) into 4252 cells and 43470 µm² of cell area, with no routing violation.
Setup holds by 0.011 ns at the slow Liberty corner, on the mod and half ports that ref's falling
edge launches, and by 1.821 ns at the fast one. Two slow-corner paths into the band search were
shortened in the RTL with the behaviour kept cycle for cycle (note on the slow-corner setup
paths). The monitor's fbdiv clock is constrained at its rate in lock and holdover; its rate
during an open-loop band search is not timed and stands in `signoff/pending`, as do the missed
figures above.

The rows from refdcc_duty on are the project's own, and plate_swing_high and plate_swing_low
hold the open bank plates within 0.15 V over vdda and above ground (note on the open-plate hold). refdcc_duty holds the corrector's worst duty
error for 40 to 60 % in to 1 %, detector_centre holds the trimmed detector's centre within 15 mV
of vmid, mmd_retime_loads counts wrongly loaded moduli over a 0 to 4 ns sweep of the
ref-to-fbdiv offset at ss and ff, and dline_delays and vcocnt_counts check the delay line's tap
delays and the counter's counts. kvco_spread is the largest deviation of K_VCO/f, over the bands
that the band search picks for 0.8, 1.0 and 1.2 GHz, from the tt value at 1.0 GHz that the ring
bench holds as a constant (5.66 %/V, range 3, cap 124 of a tt run on the extracted ring). range_overlap is the least
overlap of neighbouring codes inside one range over 0.8 to 1.2 GHz, so that a binary search inside a
range never ends beside a gap. range_overlap_ff_hot reads the same figure from the overlap
bench (`bench/ring/overlap.py`), which sweeps only the codes near 0.8 to 1.2 GHz, on fast silicon
at 125 °C and both supply ends, where the carries grow most against a band. logic_reset is the Icarus reset test of synth_ctrl (bench `reset`),
and its planted fault (`tests/faults/lor_without_reset.patch`, the loss-of-reference flag and its
holdover count left out of reset) is caught by that row. Two circuit faults are planted too. filter_caps_swapped (C1 and
C2 of the sampling filter swapped) is caught by bandwidth_low at tt and ff in the model, and
combiner_legs_swapped (the combiner's outer and centre legs swapped) by combiner_matching at every
corner (note "Planted faults").

Figures of the design benches that no row holds (same CI run; the ring's figures are extracted,
the others schematic):

| Bench | Figure | tt | ss | ff |
|---|---|---|---|---|
| ring | K_VCO/f at the picks for 0.8, 1.0, 1.2 GHz (%/V) | 5.64, 5.67, 5.43 | 5.49, 5.15, 4.82 | 5.56, 5.57, 5.94 |
| ring | tuning port: delay (ns), pole (MHz) | 0.19, 141 | 0.18, 92 | 0.24, 223 |
| ring | power_mw, ring and bias, band nearest 1.2 GHz | 6.89 (range 3, cap 72) | 5.26 (range 3, cap 7) | 9.24 (range 3, cap 186) |
| ring | vlo, vmid, vhi (V) | 0.343, 0.454, 0.564 | 0.326, 0.431, 0.536 | 0.360, 0.477, 0.593 |
| mssf_pole | trim_code | 50 | 16 | 58 |
| mssf_pole | pole_mhz, kpd_v_per_ns | 14.06, 0.464 | 13.21, 0.528 | 14.82, 0.399 |
| refdcc | settle_us from power-up | 0.69 | 0.98 | 0.48 |
| mmd_retime | setup / hold margin in lock (ns) | (not run at tt) | 3.83 / 3.47 | 3.99 / 3.30 |
| dline | tap_skew_ps | 1.02 | 1.20 | 1.03 |

The ring and bias draw more than the plan's 4.5 mW budget at every corner, mostly in the fixed
diodes and their copies, each carrying a quarter of the stage device it drives (note "Ring power over
the plan"). The loop's power row is met with 12.2 mW against 18.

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
In lock the tracker counts vclo periods less vchi periods over windows of 256 periods and steps
cap by one code when the count reaches +64 or -64, then waits 255 periods.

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
| In lock, vclo in one period of 2 or 3, vchi in one of 3, vclo in one of 5, vclo and vchi alternating | four steps up, 511 periods apart; four steps down; none; none |

These are logic simulations against stand-ins. The logic bench (`bench/logic/run.py`, bench
`logic`) closes synth_ctrl's loops around the loop model instead, fitted at tt by the bench itself,
and judges 44 cases, each against its expected outcome. The results are
those of the CI run named under Results.

| Case | Expected | Result (model at the tt fit) |
|---|---|---|
| Cold starts at 8.0, 8.5, 9.5, 9.53, 10.25, 10.5 and 12.0, reset released at a random phase of the count gate (fixed seed) | locked within 10 us, no calfail, cap within one code of the best in the fit's table | locked in 8.38 to 8.43 us, each cap the best code of its range or one from it (9.5) |
| Target above every band, and below every band | calfail, with a STATUS read over APB completing | calfail at 7.11 and 6.46 us |
| Replica that reads fast at every code, and slow at every code | calfail | calfail at 0.30 us |
| refin stopped for 3 and 6 us, high and low, in the trim, the range and cap searches, on the centre tap and after tap enable (20 cases) | locked or calfail, with a status read completing | lor after 9.1 to 12.2 periods, all relock |
| 2 us dropout in lock | lor within 16 periods, no search before the holdover ends, relock | lor after 11.66 periods, relock |
| Lock held 250 us at nine ratios from 8.1 to 11.96, two with dither | no lol, lor or calfail | none, no cap step; least XOR margin 449 ps (8.5) |
| Temperature ramp from 27 to 125 °C over 1 ms, at 8.5 and 9.5 | no lol, XOR margin ≥ 0 | none; margins 66 and 557 ps, with 29 and 24 cap steps for a band 10.7 and 9.1 % faster at the hot end |
| 10.25 locked, then 8.5 written in lock as NINT and FRACTION 2 us later | locked again within 10 us of the write, no calfail, cap within one code of the best for 8.5 | locked 8.12 us after the write on range 1, cap 137 (the best), trim kept |

The plan asks for the ramp from the tt to the ss fit. The bench runs at tt alone, with its header
and netlist, so its second fit is made from the same netlist with the decks at 125 °C: the ramp
is a temperature ramp at the typical process and supply, not a ramp to the ss corner (listed in
`signoff/pending`). The tracker decides on the net count of vclo over vchi in each 256-period
window, so the period-2 ripple of the modulator at 8.5 no longer delays its steps (note "Tracker:
the modulator's ripple delayed each step in the 8.5 ramp").

## Transistor loop run

The lock benches (`bench/loop/run.py`, benches `lock_int`, `lock_frac` and `power`) run the whole
transistor deck: `spice/synth_core.spice` with every block, the MASH 1-1's words, refin through
100 ohm with 100 ps edges and clkout loaded with 200 fF. refin runs at 50 % duty for lock_int and
power and at 45 % for lock_frac. Each run first finds, at its own corner through the netlist that
signoff hands it, the τ trim code by the sequencer's successive approximation on rccal
(`bench/rccal/search.py`), the band code and vctrl that give the target frequency
(`bench/ring/preset.py`), and refdcc's settled state (`bench/refdcc/settle.py`). lock_int and
lock_frac then fit the loop model. A pre-run of 45 ns with the loop held open finds the centre
tap's edges, the corrected reference's delay and the oscillator's frequency at the preset.

In lock_int refin is placed so that the centre tap starts 1 ns later than its lock point, which
the pre-run's frequency, the preset's K_VCO and the fitted detector's centre and K_PD give.
lock_frac places the step a quarter period behind the corrected reference, because its taps move
with the modulator's words once the loop closes. The loop closes at 35 ns, lock_int runs to 0.6 us and lock_frac to 0.5 us.
The frequency error is taken over the last 20 reference periods from the oscillator's edges, the
reference spur from the modulation of those edges at 100 MHz over the last 200 ns, and the
overshoot and settling time from the centre tap's lag (in lock_frac averaged over the modulator's
period of four, so its overshoot is not a damping measure). Both benches read the response from
the last reference edge before closing, whose detector sample the first share passes on. The
power bench starts at its lock point at ratio 12 and averages the supply over the last 10
reference periods of a 250 ns run.

The modulator is clocked by the corrected reference alone, and nothing in the loop feeds back
into it, so `bench/loop/modulator.py` runs `rtl/mash11.sv` in Icarus ahead of the deck on the
corrected reference's edges and drives mod3 to mod0 from PWL sources behind 1 kohm, changing 40 ps
after each falling edge. The deck holds no XSPICE device and runs ngspice's KLU solver at the
analog truncation tolerance with a 20 ps step ceiling. It puts 1e12 ohm from every node to ground,
without which the closed loop's operating point at ff was found only by a transient ramp that
drops the .ic, and a run whose log shows that fallback, or whose vctrl does not start at its
preset, fails (note "lock_frac at ff stalled in the clean-clone run").

lock_int and lock_frac run the model from the same band, vctrl, trim and first phase error.
agreement_pct is the largest difference between the model's and the transistors' centre-tap lag
over the first 40 reference periods after closing, each against its own settled lag, as a
percentage of the transistors' phase step (in lock_frac both lags are first averaged over the
modulator's period of four). lock_int also reads the damping of both on the same step.
overshoot_pct is the largest excursion past the settled lag as a share of the step, and the
ringing frequency is the damped frequency of a second-order response fitted to the first 300 ns
after the step. The implied peaking and bandwidth read each step as that of a second-order loop.

| Figure (CI run named under Results) | tt | ss | ff |
|---|---|---|---|
| lock_lag_ns, transistors and model | 2.580, 2.570 | 2.321, 2.290 | 2.633, 2.631 |
| phase_step_ns | 0.986 | 0.992 | 0.985 |
| overshoot_pct, transistors and model | 6.59, 5.30 | 6.00, 4.67 | 2.81, 2.53 |
| ringing_mhz, transistors and model | 5.77, 5.68 | 5.21, 5.34 | 5.58, 5.46 |
| implied peaking (dB), transistors and model | 0.09, 0.02 | 0.05, 0.00 | 0.00, 0.00 |
| model peaking_db (model bench) | 0.00 | 0.00 | 0.00 |
| settle_ns | 104 | 114 | 59 |
| trim code, vctrl in lock (V) | 50, 0.477 | 16, 0.378 | 58, 0.471 |
| lag_offset_ns | +0.076 | -0.184 | +0.131 |
| tuning port in the fit: delay (ns), fast pole (MHz), slow pole (MHz), slow share (%) | 0.34, 233, 61.5, 25.1 | 0.38, 130, 30.2, 12.9 | 0.27, 246, 34.4, 4.3 |
| lock_frac agreement_pct | 8.4 | 10.9 | 9.7 |
| lock_frac vctrl ripple (mV), transistors and model | 80.5, 80.0 | 75.8, 71.5 | 85.1, 83.9 |
| lock_frac fREF/4 line (dBc) | -28.5 | -30.0 | -27.6 |
| supply power in lock, lock_int and lock_frac (mW) | 11.64, 12.67 | 10.00, 10.65 | 12.25, 13.80 |
| points per oscillator cycle, lock_int | 51 | 51 | 52 |
| bench CPU minutes, lock_int and lock_frac | 16.09, 13.65 | 16.42, 14.54 | 20.13, 17.22 |

The loop gain came down with the ring's K_VCO/f, and the tuning port's lag of about 7 ns is gone,
so a 1 ns step overshoots by 6.6, 6.0 and 2.8 % on the extracted ring (4.5, 5.2 and 2.8 % on the
schematic ring, 21.4, 19.5 and 27.1 % in the first ring; note "Loop rang after a phase step"). The model now follows the transistors' first periods, because its detector's drive swing
is fitted to a 1 ns step and its tuning port carries the small slow part that the ring bench's
steps show. In the model the deck's 0.56 us after closing take about 0.004 CPU seconds, a ratio of
about 160000 to 220000 against the transistor deck (`model_speed_ratio`) on this machine.

## Loop model

The model (`model/`, `doc/model.md`) replaces each analog block by its fitted behaviour and keeps
synth_ctrl as Verilator builds it. The ring integrates its phase from vctrl through its tuning
port (a delay, a fast pole and a small slow part) and its band, and outside vlo to vhi it follows
the band's measured static curve. The divider and the delay line count oscillator edges, and the
XORs, the combiner and the sampling filter are solved as the piecewise-exponential circuit that
they are. Every parameter comes from a fit file that the bench writes at its own corner
(`bench/model/fit.py`): the ring's band table from a stepped sweep of all 1024 codes, its gain per
range, the tuning port, the trim code from the replica's search, the detector from the mssf_pole
deck with a 1 ns step for its drive swing, the divider's and delay line's delays, refdcc's duty and
the hold node's droop.

Random jitter is an estimate. ngspice's devices are silent in transient, so `bench/model/noise.py`
estimates the device noise from the ring's impulse sensitivity function (40 charge kicks in one
transient) with .noise from 10 kHz to 10 MHz at 24 bias points of its cycle, .noise of the combiner
and filter in ph1, kT/C of the share and the tap edges' noise over their slopes. Each device of the
ring and bias cells gets its own frequency-noise spectrum, and a device counts as a stage's own
when a terminal lies on that stage's nets and as shared otherwise. The model synthesizes the ring's
summed spectrum with fixed seeds, and the bench integrates each shared device alone through the
loop's own |1 − H|², from 10 kHz to 50 MHz.

| Jitter at 10.25, 10 kHz to 50 MHz (ps rms, estimate; model bench on the extracted ring, clean-clone CI of 676a7bb) | tt | ss | ff |
|---|---|---|---|
| every source | 9.99 | 10.45 | 9.52 |
| ring alone, with the modulator's residue | 9.99 | 10.45 | 9.52 |
| modulator's residue alone (noiseless, deterministic) | 9.50 | 9.95 | 8.76 |
| detector sample, share or tap edges alone, with the residue | 9.50, 9.50, 9.50 | 9.95, 9.95, 9.95 | 8.76, 8.76, 8.76 |
| largest shared device alone, from its spectrum | 1.32 (Mpcopy) | 1.34 (Mpcopy) | 1.69 (Mnfixed) |
| free-running ring, L(1 MHz) at 1 GHz (dBc/Hz) | -94.2 | -93.9 | -91.9 |

The jitter row is met at every corner, against 37.7, 36.4 and 38.3 ps with the earlier ring (CI run
of fdbe99c). Two changes took the ring's part down. The fixed starve current comes from resistors,
so the I0 chain's noise, which dominated at -86 dBc/Hz each for Mref and Mibias (model bench at tt on a5fcd78), reaches only the
vctrl share, and the fixed sink diode is 133/6 um. The free-running ring still misses the plan's
-95 dBc/Hz, and at ff the fixed sink diode alone is still over the 1.5 ps that one shared
source may take (note "Ring phase noise is set by the starve-gate mirror"). `doc/plots/phase_noise.png`
shows the ring's phase noise by source at tt, free-running and through the loop, drawn from the
model bench's records of the CI run.

The model's fREF/4 line at 10.25 (noiseless, refin at 50 %) is -27.2, -27.7 and -28.8 dBc at tt, ss and ff (the model binary run on the fits of a CI run of the schematic ring, recorded in commit 973ec4f; not rerun on the extracted ring),
against -28.5, -30.0 and -27.6 dBc in the
transistor lock_frac runs of the CI run under Results (refin at 45 %). A cold start takes the model about 0.01 s of CPU and a
1 ms jitter record about 2 s.

## Crossings

Each block's shortest bench was run once, outside CI, at slow and cold (ss, 1.71 V, -40 °C), fast
and hot at low supply (ff, 1.71 V, 125 °C) and with the passives against the transistors (tt with
res and cap high, and low), through `bench/crossings/crossings.toml`. `doc/crossings.md` records
every figure with its run. The rebuilt ring was run at all four crossings on commit 4935ce0, on its
schematic. Its range rows held at every crossing, the tightest being cover_high_ghz at ss_cold
(1.293 GHz), but kvco_spread missed at ss_cold (33.4 %) and ff_hot_low (15.3 %). The drawn ring
tops out at 1.0405 GHz at ss, 1.71 V and -40 °C (its own sign-off's cover bench, extracted), so it
does not reach 1.2 GHz there (pending). Its neighbouring codes were run once at all twelve
crossings of 1.71 and 1.89 V with -40 and 125 °C at tt, ss and ff (overlap bench, extracted, on
8f42151) and overlap by 31.1 % or more, the least at ss, 1.89 V and 125 °C; the ring bench's
other figures were not rerun at the crossings on the drawn ring. The other blocks' crossings were run before the ring was rebuilt and were not rerun, since their
benches do not contain the ring. Two of them miss and stand in `signoff/pending`: the divider's
bench stops at ss_cold because its even moduli stall at its 1.25 GHz check (1.2 GHz counts right),
and the detector's centre misses at ff_hot_low (+19 mV), for the same reason as at ss and ff, with
calfail at ss_cold, so the synthesizer does not start there.

## CI cost

CI's cost is counted in lock-deck units, because CPU seconds vary about tenfold between machines
here. At its end `.ci/run` writes bash's `times` (user and system time of the script and of
everything it ran) to `build/ci_times.txt`, and `measure/ci_cost.py` divides that by the
bench_cpu_minutes (user and system) that lock_int printed at tt in the same run
(`build/signoff/reissuesynth/spec/lock_int/tt/command.log`). It prints both figures and the ratio,
and CI fails after printing when the ratio passes 20 or when either figure cannot be read.

The last clean-clone run (`.ci/run` on 505c523 with CI=true, an empty HOME and no standard
input, on an eight-core machine, started 00:01 UTC on 2026-12-24) took 296.6 CPU minutes (294.3
user and 2.3 system, from the script's `times`) and 56 minutes of wall time. lock_int's bench at
tt took 16.45 CPU minutes in the same run, so the run cost 18.04 lock-deck units against the 20
allowed. It gave the same figure in every row as the run of 676a7bb that Results names, except
bandwidth_high at ff (6.03 against 6.04 MHz, model), ended SIGNOFF OPEN for the synthesizer and
for the drawn ring, with every failure on the pending list (the ring's is range_high at ss and
-40 °C), and caught all four planted faults (logic, layout and the two circuit faults). The
clean-clone run of 9b259b5 cost 18.01 units (305.0 against 16.93). The clean-clone runs of 676a7bb and 48b0c4c cost 19.03 units (306.2
against 16.09) and 18.18 units (286.5 against 15.76); lock_int's own CPU moves by several percent
from run to run with the machine's load, and the count with it. The
overlap bench (two hot ff runs, 9.7 CPU minutes) and the ring's cover bench at six corners (7.5)
are new in these three runs (both figures from signoff sim outside CI), and the ring sweep paid for
them: a code that opens only cap0 or cap1 now skips one edge instead of four, and a chunk spans up
to 40 % of frequency and 128 codes, which took the ring bench at tt from 12.7 to about 10 CPU minutes
(signoff sim outside CI). This is close to the limit, and the next
change that adds CPU must take some out. Power by block has its own bench, `power_blocks`, which
no row reads and CI does not run, because metering each block's supply made the power deck about
three times dearer. The flow bench cost about 18 CPU minutes when it was added, and the circuit fault on the
sampling filter reruns the model bench at three corners, which took 14.8, 14.4 and 16.1 CPU
minutes in the run of 676a7bb. This machine is
about four times slower per time point than the one of the earliest runs (lock_int's bench on the
schematic ring took 13.0 CPU minutes here at tt against 3.41 there). lock_int keeps its 0.6 us,
because its own CPU is the unit, and cutting its tail would raise the count.

## Tools and set-up

The project needs `signoff`, the sign-off command of this machine: only `SIGNOFF PASS` on its
last line is signed off, and `SIGNOFF OPEN` means that every failure is on the pending list. It
also uses ngspice, Icarus Verilog, Verilator 5 and a C++17 compiler (for the loop model), Magic
(the ring's layout and extraction), Netgen and KLayout (which the sign-off runs on the layout, and
whose Python module under `$PYTHON_EXE` draws the layout picture), Python 3 with numpy, pytest and
matplotlib, and the SKY130 PDK under `$PDK_ROOT`.

On a fresh machine two commands do all of the set-up:

| Command | What it does |
|---|---|
| `make lock` | installs the Python packages, draws and extracts the ring (`make layout`) and runs the locked loop at typical (`lock_int` and `lock_frac` at tt), printing their figures |
| `make test` | installs the Python packages, builds the loop model and its test programs, and runs the tests (`python3 -m pytest -q tests`) |

Other targets:

| Command | What it does |
|---|---|
| `make layout` | draws the ring into `build/layout/ring.gds` and extracts it into `build/layout/ring.spice` |
| `make flow` | runs synth_ctrl through the stock OpenROAD flow on sky130hd into `build/flow` (bench `flow` reads its slack and route figures) |
| `make signoff` | runs `signoff run signoff/reissuesynth.toml` whole on every core, as CI does |
| `make plots` | redraws the plots in `doc/plots/` from the last tt runs of the ring, lock_frac and model benches and from the drawn ring |
| `signoff sim signoff/reissuesynth.toml power_blocks --corner tt` | the power run with each block's supply metered through its own 0 V source, for the datasheet's power by block (no row reads it, so CI does not run it) |
| `make datasheet RUN="clean-clone CI run of <commit>" POWER_RUN="<its name>"` | fills `doc/datasheet.md` from `doc/datasheet.in.md` with the row, stretch and area tables of a whole sign-off run (`build/signoff/reissuesynth` and `build/signoff/ring`, or `DATASHEET_FROM=<folder>`) and power by block from the last `power_blocks` run (or `POWER_LOG=<its command.log>`) |
| `make porting`, then `make porting-doc` | runs the porting comparison in the loop model at tt into `build/porting/` and copies its tables into `doc/porting.md` (not part of CI) |

The tuning curves, the lock transient and the phase noise by source are drawn from
the runs of the CI run named under Results. CI (`.ci/run`) installs what it uses, runs the tests,
prints `signoff/pending`, runs `signoff run` on each configuration in `signoff/` and prints its own
cost.

## Tree

| Path | Contents |
|---|---|
| `spice/` | one subcircuit per block, and `synth_core.spice` with the instances |
| `layout/` | the ring's Magic script and its extraction script |
| `flow/` | the OpenROAD flow script for synth_ctrl, its settings and constraints |
| `rtl/` | synth_ctrl and its parts, the MASH 1-1 modulator |
| `model/` | the C++ loop model around the Verilated synth_ctrl, its measurements and their test programs |
| `bench/` | the benches, one folder each; `bench/bringup/` holds the behavioural bring-up decks and `bench/crossings/` the crossings configuration, which CI does not run |
| `measure/` | the measurements the benches use, each with tests in `tests/` |
| `signoff/` | the sign-off configurations (the synthesizer, and the drawn ring alone), the locked limits and the pending list |
| `tests/` | the tests of the test command, the logic's testbenches and the planted faults |
| `doc/` | the datasheet and its generator, the porting report, the design review table, the ring, the control logic and its flow, the loop model, the crossings, design notes and plots |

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
