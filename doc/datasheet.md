<!-- doc/datasheet.md is written from doc/datasheet.in.md by make datasheet; edit the template -->
# reissuesynth datasheet

reissuesynth is a fractional-N clock synthesizer for SKY130. It makes 0.8 to 1.2 GHz from a 100 MHz reference with a ratio of 8.0 to 12.0 and a 16-bit fraction, so the output moves in steps of 1.53 kHz. It runs from 1.8 V ±5 % over -40 to 125 °C, except on slow silicon at 1.71 V and -40 °C, where the τ trim ends in calfail and the synthesizer does not start (Known limits). The oscillator is a three-stage current-starved ring with a binary MIM band bank, and the loop is type I.

The loop follows the FIR-embedded ring synthesizer of Kong and Razavi ("A 2.4-GHz RF Fractional-N Synthesizer With BW = 0.25 fREF", IEEE JSSC 2018). A delay line of TSPC flops, clocked by the oscillator, delays the divider output by two units of about one reference period. Three XORs compare the reference with the three taps, and a res_high_po combiner sums them with Kaiser weights (0.274, 0.452, 0.274) into a master-slave sampling filter that drives the ring's control node. Because the oscillator clocks the last flop of every tap, its own phase reaches the detectors undelayed and only the ΣΔ quantization error is filtered. So the loop can stay wide enough to suppress the ring's own noise in fractional mode.

The IP is two parts. synth_core is the analog macro, in which every block is a transistor-level subcircuit and the ring is drawn and extracted. synth_ctrl is the control logic in sky130hd standard cells. It brings the loop up from cold, runs the MASH 1-1 modulator, watches lock and the reference, and holds the APB3 registers.

The tables of results, power and area come from clean-clone CI run of 676a7bb. Each figure's source is given beside it.

## Block diagram

```
 refin ─► refdcc ─► ref ─┬─────────────────────────────────────────────┐
                         │            ┌─► XOR0 ─ R0 ─┐                   │ nonov ─► ph1 ph2
                         │ mmd ─► dline┼─► XOR1 ─ R1 ─┼─ trim ─ sum (C0) ─ S1 ─ C1 ─ S2 ─ C2 = vctrl ─► ring ─► vco
                         │  ▲  ▲       └─► XOR2 ─ R2 ─┘                                      ▲          │
                         │  │  └───────────────── vco ◄───────────────────────────── bias    ├─► outbuf ─► clkout
                         │  └── vcocnt ◄── vco                         rccal (ph1, ph2, trim) ─► rcslow
                         └─► synth_ctrl (sequencer, MASH 1-1, lock, loss of reference, tracking, APB)
```

| Block | What it does |
|---|---|
| refdcc | regenerates the reference from refin's rising edge at 50 % duty |
| bias | I0, the ring's bias, vmid and the control window vlo to vhi |
| ring | three-stage ring, band code range[1:0] and cap[7:0] |
| mmd | TSPC divider, modulus 7 to 15, output squared to half[2:0] cycles high |
| dline | tap 0 and two units of M = 8 to 12 oscillator cycles |
| xorcomb | three XORs and the weighted combiner, with the τ trim |
| nonov | non-overlapping ph1 and ph2 from ref |
| mssf | sampling filter, preset to vmid and the window comparators vchi and vclo |
| rccal | replica of the combiner's RC, read by a clocked comparator for the τ trim |
| vcocnt | 12-bit oscillator counter for the band search |
| outbuf | glitch-free switch between ref and the oscillator, and the clkout driver |

## Pins

These are the pins that the SoC connects. The analog macro takes vdda, vddd, vss, refin and gives clkout. The rest belong to synth_ctrl.

| Pin | Direction | Meaning |
|---|---|---|
| vdda | supply | 1.8 V for bias and ring. The ring's frequency moves about 1.0 % per 10 mV of vdda (range 2 at tt, schematic, by hand), so it must be quiet |
| vddd | supply | 1.8 V for every other block of synth_core |
| vss | ground | common ground of synth_core |
| refin | in | 100 MHz reference, 40 to 60 % duty |
| clkout | out | synthesized clock, or the reference while the loop searches, for up to 200 fF |
| rst_n | in | chip reset, active low, asserted asynchronously and released synchronously in every domain |
| pclk, presetn | in | APB clock and reset |
| psel, penable, pwrite, paddr[7:0], pwdata[31:0] | in | APB3 request |
| prdata[31:0], pready, pslverr | out | APB3 response. pready is always 1 |
| locked, lol, lor, calfail | out | status, also readable in STATUS |

The two parts are joined inside the IP by these nets.

| Net | From | To | Meaning |
|---|---|---|---|
| ref | refdcc | synth_ctrl (`ref_clk`), xorcomb, nonov, outbuf | duty-corrected reference |
| fbdiv | mmd | synth_ctrl, dline | divider output |
| rcslow | rccal | synth_ctrl | replica slower than the reference's high time |
| vchi, vclo | mssf | synth_ctrl | vctrl above vhi or below vlo |
| cnt[11:0] | vcocnt | synth_ctrl | oscillator count |
| trim[5:0] | synth_ctrl | xorcomb, rccal | τ trim, 0 gives the shortest τ |
| range[1:0], cap[7:0] | synth_ctrl | ring | band code |
| unit[2:0], half[2:0], mod[3:0] | synth_ctrl | dline, mmd | unit M − 8, divider high time, modulus |
| tapen, preset, hold | synth_ctrl | dline, mssf, nonov | outer taps on, vctrl held at vmid, S2 held open |
| selsyn, pd, cnten, cntclr | synth_ctrl | outbuf, bias, vcocnt | clkout select, I0 off, count window and clear |

After reset pd and preset are high, clkout follows the reference and every status pin is low.

## Registers

Offsets are in bytes. Every access completes in its access phase, and unmapped addresses read as zero.

| Offset | Name | Bits | Access | Reset | Meaning |
|---|---|---|---|---|---|
| 0x00 | CONTROL | 0 ENABLE | rw | 0 | runs the start-up sequence. Clearing it raises pd and clears calfail and lol. pd turns off I0 only, so the ring and the blocks that it clocks keep running and drawing power. |
| | | 1 DITHER | rw | 0 | LSB dither of the modulator |
| | | 2 RESTART_ALLOW | rw | 0 | allows a new search after holdover while clkout is on the synthesized clock |
| | | 3 CENTRE_ONLY | rw | 0 | keeps the outer taps off |
| | | 4 OUTSEL | rw | 0 | puts clkout on the synthesized clock once locked |
| 0x04 | NINT | 3:0 | rw | 10 | integer ratio, 8 to 12 |
| 0x08 | FRACTION | 15:0 | rw | 0 | fraction in units of 2^-16, 0 while NINT is 12 |
| 0x0C | STATUS | 0 LOCKED, 1 LOL, 2 LOR, 3 CALFAIL, 4 REF_OK, 11:8 STATE | ro | | REF_OK is set after 16 good reference cycles |
| 0x10 | BAND | 7:0 CAP, 9:8 RANGE, 16 OVERRIDE | rw | cap 128 | with OVERRIDE the search is skipped and this band is used |
| 0x14 | TRIM | 5:0 | ro | | τ trim code in use |
| 0x18 | BANDCODE | 7:0 CAP, 9:8 RANGE | ro | | band code in use |
| 0x1C | COUNT | 11:0 | ro | | last oscillator count of the search |
| 0x20 | RATIO | 15:0 FRACTION, 19:16 NINT | rw | 10.0 | NINT and FRACTION in one access |

STATE reads 0 idle, 1 trim, 2 range, 3 cap, 4 centre tap, 5 tap enable, 6 locked, 7 failed and 8 holdover. LOR and REF_OK come straight from the divider's clock domain, so a status read completes and shows the loss even while the reference is stopped.

A write that would take the ratio outside 8.0 to 12.0 (NINT below 8 or above 12, or 12 with a non-zero fraction) is refused. It still completes at once, pslverr is high in its access phase, and no register changes. To go from 11.5 to 12.0, write FRACTION = 0 first and NINT = 12 after it, or write RATIO = 0xC0000. A small change across an integer, such as 9.999 to 10.001, should go to RATIO in one access, because NINT and FRACTION written apart pass through 10.999 and force a search.

## Operating conditions

| Parameter | Range |
|---|---|
| vdda, vddd | 1.71 to 1.89 V |
| Temperature | -40 to 125 °C |
| Reference (refin) | 100 MHz, 40 to 60 % duty, driven in the benches through 100 Ω with 100 ps edges |
| Ratio | 8.0 to 12.0, fraction 16 bits (12 only as 12.0) |
| Output | 0.8 to 1.2 GHz |
| clkout load | 200 fF |

refdcc holds ref at 50 ± 1 % for any refin duty from 40 to 60 %, so the falling edge of refin is never used. The results below are judged at three corners.

| Corner | Process | Supply (V) | Temperature (°C) | Resistors and capacitors |
|---|---|---|---|---|
| tt | tt | 1.8 | 27 | typical |
| ss | ss | 1.71 | 125 | high |
| ff | ff | 1.89 | -40 | low |

## Start-up

Setting ENABLE lowers pd and starts the sequence. vctrl is held at vmid and clkout stays on the reference through every step.

1. τ trim. The sequencer finds trim[5:0] by successive approximation on rcslow, three reference periods a bit. The code is frozen from then on. A comparator that gives the same answer at both ends of the code sets calfail.
2. Range. Each of the four ranges is counted for 16 periods with cap at 128, and the nearest to 16·N is kept.
3. Cap. A binary search over cap[7:0] counts 64 periods a bit against 64·N and keeps the nearer of the two codes it ends between. A target outside every band sets calfail.
4. Centre tap. The loop closes on the centre tap alone for 64 periods.
5. Tap enable and lock. The outer taps are enabled and lock detection runs. Lock is declared after four 32-period windows that agree. A timeout restarts the sequence once and then sets calfail.

| Step | Periods | Time at 100 MHz |
|---|---|---|
| τ trim | 24 | 0.24 µs |
| range | 72 | 0.72 µs |
| cap | 528 to 594 | 5.28 to 5.94 µs |
| centre tap | 64 | 0.64 µs |
| tap enable with lock detection | about 130 | 1.3 µs |
| ENABLE crossing into ref | about 8 | 0.08 µs |
| total | 826 to 892 | 8.26 to 8.92 µs |

These counts are the logic's own. Its directed test at 10.25 reads 8.26 µs from the ENABLE write to the locked pin, with ideal stand-ins for the analog blocks. The cold_start row, the worst of ratios 8.0, 10.25 and 12.0 with the logic closed around the fitted loop model, reads 8.402 µs at tt, 8.402 µs at ss and 8.402 µs at ff (model + extracted ring, `model` bench) in the run named under Results.

In lock, the tracker counts the periods with vctrl below vlo against those above vhi over 256-period windows, and steps cap by one code when either side leads by 64. Temperature drift is followed that way without a search. A new ratio within 1/256 of the old one is followed without a search, and a larger change searches the band again with the trim kept. If the reference stops, lor is set within 16 reference periods, the codes and the modulus are frozen, and the hold node keeps the output near its locked frequency.

## Results

Every figure in the tables below is from clean-clone CI run of 676a7bb. Each row is judged at the corners above, and its source says what was simulated:

- model: the C++ loop model around the Verilated synth_ctrl, fitted at that corner from ngspice runs of the blocks;
- schematic: a transistor-level bench of blocks that hold no ring, with estimated wire loads;
- transistor loop run: the whole closed loop in ngspice, every analog block as transistors, with the modulator's words from its RTL;
- "+ extracted ring": the bench simulates the ring's extracted layout (capacitance only), and every other block as schematic;
- RTL: the logic in Icarus, and routed logic: the logic after the OpenROAD flow.

Jitter and phase noise (jitter, ring_phase_noise, shared_source_jitter and the jitter stretch rows) are estimates. ngspice's devices are silent in transient, so the model bench estimates each device's noise from .noise at 24 bias points of the ring's cycle and the ring's impulse sensitivity function, and integrates it through the loop. No figure here is the jitter of a noiseless run.

The Status column is signoff's own word for the row. It reads "on the schematic" whenever the bench holds a block that is not drawn, even where the ring in it is extracted, so the Source column is the one to read for what was simulated. A row given at fewer corners is marked with the corners it is judged at, and a mismatch row gives the worst of its samples.

| Row | Figure | tt | ss | ff | Limit | Status | Source | Bench |
|---|---|---|---|---|---|---|---|---|
| range_low | `ring.cover_low_ghz` | 0.3716 | 0.279 | 0.5167 | ≤ 0.8 GHz | met on the schematic | schematic + extracted ring | `ring` |
| range_high | `ring.cover_high_ghz` | 1.625 | 1.249 | 2.235 | ≥ 1.2 GHz | met on the schematic | schematic + extracted ring | `ring` |
| band_overlap | `ring.overlap_pct` | 63.22 | 49.88 | 74.51 | ≥ 15 % | met on the schematic | schematic + extracted ring | `ring` |
| bandwidth_low | `model.bw_low_mhz` | 5.228 | 5.669 | 5.674 | ≥ 4 MHz | met on the schematic | model + extracted ring | `model` |
| bandwidth_high | `model.bw_high_mhz` | 6.317 | 6.44 | 6.04 | ≤ 10 MHz | met on the schematic | model + extracted ring | `model` |
| peaking | `model.peaking_db` | 0 | 0 | 0 | ≤ 3 dB | met on the schematic | model + extracted ring | `model` |
| cold_start | `model.lock_us` | 8.402 | 8.402 | 8.402 | ≤ 10 us | met on the schematic | model + extracted ring | `model` |
| jitter | `model.jitter_ps` | 9.987 | 10.45 | 9.517 | ≤ 15 ps | met on the schematic | model + extracted ring | `model` |
| xor_slope | `model.xor_margin_ps` | 319.4 | 332.5 | 383.8 | ≥ 0 ps | met on the schematic | model + extracted ring | `model` |
| loss_of_reference | `model.lor_periods` | 11.66 | 11.67 | 11.67 | ≤ 16 periods | met on the schematic | model + extracted ring | `model` |
| holdover | `model.holdover_pct` | 0.2556 | 0.243 | 0.2715 | ≤ 2 % | met on the schematic | model + extracted ring | `model` |
| lock_integer_typical | `lock_int.freq_error_ppm` | 0.03657 | (tt only) | (tt only) | ≤ 100 ppm | met on the schematic | transistor loop run + extracted ring | `lock_int` |
| lock_fractional_typical | `lock_frac.freq_error_ppm` | 0.7994 | (tt only) | (tt only) | ≤ 100 ppm | met on the schematic | transistor loop run + extracted ring | `lock_frac` |
| lock_integer_corners | `lock_int.freq_error_ppm` | 0.03657 | 0.3407 | 0.05563 | ≤ 100 ppm | met on the schematic | transistor loop run + extracted ring | `lock_int` |
| lock_fractional_corners | `lock_frac.freq_error_ppm` | 0.7994 | 1.567 | 0.3627 | ≤ 100 ppm | met on the schematic | transistor loop run + extracted ring | `lock_frac` |
| reference_spur | `lock_int.ref_spur_dbc` | -70.03 | -68.79 | -69.82 | ≤ -35 dBc | met on the schematic | transistor loop run + extracted ring | `lock_int` |
| model_agreement | `lock_int.agreement_pct` | 1.837 | 6.852 | 0.5894 | ≤ 20 % | met on the schematic | transistor loop run + extracted ring | `lock_int` |
| power | `power.total_mw` | 12.24 | (tt only) | (tt only) | ≤ 18 mW | met on the schematic | transistor loop run + extracted ring | `power` |
| output_switch | `outsw.min_pulse_pct` | 48.78 | 49.14 | 47.81 | ≥ 40 % | met on the schematic | schematic | `outsw` |
| combiner_matching | `combiner.weight_error_pct` | 1.057 (worst of 10) | (tt only) | (tt only) | ≤ 5 % (10 samples) | met on the schematic | schematic | `combiner` |
| logic_bench | `logic.failures` | 0 | (tt only) | (tt only) | ≤ 0 count | met on the schematic | model + extracted ring | `logic` |
| logic_reset | `reset.unknown_outputs` | 0 | (tt only) | (tt only) | ≤ 0 count | met | RTL | `reset` |
| logic_route | `flow.route_violations` | 0 | (tt only) | (tt only) | ≤ 0 count | met | routed logic | `flow` |
| logic_setup_slow | `flow.setup_slack_slow_ns` | 0.011 | (tt only) | (tt only) | ≥ 0 ns | met | routed logic | `flow` |
| logic_hold_slow | `flow.hold_slack_slow_ns` | 0.1877 | (tt only) | (tt only) | ≥ 0 ns | met | routed logic | `flow` |
| logic_setup_fast | `flow.setup_slack_fast_ns` | 1.821 | (tt only) | (tt only) | ≥ 0 ns | met | routed logic | `flow` |
| logic_hold_fast | `flow.hold_slack_fast_ns` | 0.0714 | (tt only) | (tt only) | ≥ 0 ns | met | routed logic | `flow` |
| mmd_retime_loads | `mmd_retime.wrong_loads` | (ss, ff only) | 0 | 0 | ≤ 0 loads | met on the schematic | schematic | `mmd_retime` |
| dline_delays | `dline.wrong_delays` | 0 | 0 | 0 | ≤ 0 delays | met on the schematic | schematic | `dline` |
| vcocnt_counts | `vcocnt.count_error_abs` | 0 | 0 | 0 | ≤ 0 counts | met on the schematic | schematic | `vcocnt` |
| kvco_spread | `ring.kvco_spread_pct` | 4.031 | 14.84 | 4.891 | ≤ 10 % | **missed on the schematic** | schematic + extracted ring | `ring` |
| range_overlap | `ring.range_overlap_pct` | 37.52 | 43.06 | 44.26 | ≥ 15 % | met on the schematic | schematic + extracted ring | `ring` |
| range_overlap_ff_hot | `overlap.range_overlap_pct` | (ff only) | (ff only) | 40.78 (worst of 2) | ≥ 15 % | met on the schematic | schematic + extracted ring | `overlap` |
| detector_centre | `mssf_pole.centre_offset_mv` | 1.885 | 50.1 | 47.12 | ≤ 15 mV | **missed on the schematic** | schematic | `mssf_pole` |
| refdcc_duty | `refdcc.duty_error_pct` | 0.07288 | 0.1086 | 0.04362 | ≤ 1 % | met on the schematic | schematic | `refdcc` |
| ring_phase_noise | `model.ring_pn_dbc` | -94.15 | -93.89 | -91.9 | ≤ -95 dBc/Hz | **missed on the schematic** | model + extracted ring | `model` |
| shared_source_jitter | `model.shared_jitter_max_ps` | 1.317 | 1.335 | 1.692 | ≤ 1.5 ps | **missed on the schematic** | model + extracted ring | `model` |
| loop_damping | `lock_int.overshoot_pct` | 6.592 | 6.001 | 2.814 | ≤ 20 % | met on the schematic | transistor loop run + extracted ring | `lock_int` |
| model_overshoot_agreement | `lock_int.overshoot_diff_pts` | 1.289 | 1.327 | 0.2839 | ≤ 3 points | met on the schematic | transistor loop run + extracted ring | `lock_int` |
| model_ringing_agreement | `lock_int.ringing_diff_pct` | 1.691 | 2.45 | 2.12 | ≤ 10 % | met on the schematic | transistor loop run + extracted ring | `lock_int` |
| plate_swing_high | `ring.plate_over_vdd_v` | 0.05124 | 0.02229 | -0.07051 | ≤ 0.15 V | met on the schematic | schematic + extracted ring | `ring` |
| plate_swing_low | `ring.plate_low_v` | 0.2859 | 0.2331 | 0.2511 | ≥ 0 V | met on the schematic | schematic + extracted ring | `ring` |

The stretch rows are printed and gate nothing.

| Row | Figure | tt | ss | ff | Limit | Status | Source | Bench |
|---|---|---|---|---|---|---|---|---|
| jitter_typical_stretch | `model.jitter_ps` | 9.987 | (tt only) | (tt only) | ≤ 10 ps | met on the schematic (stretch) | model + extracted ring | `model` |
| jitter_fractions_stretch | `model.jitter_sweep_ps` | 70.06 | 72.71 | 63.84 | ≤ 15 ps | **missed on the schematic (stretch)** | model + extracted ring | `model` |
| fractional_spur_stretch | `model.frac_spur_dbc` | -14.97 | -13.65 | -17.34 | ≤ -35 dBc | **missed on the schematic (stretch)** | model + extracted ring | `model` |

## Power by block

The `power` bench runs the closed transistor loop at ratio 12 (1.2 GHz) at tt, from its lock point, and averages the supply over the last 10 reference periods of a 250 ns run. The `power_blocks` bench repeats that run with each block of synth_core fed through its own 0 V source, and fails if the blocks do not add up to the supply pins within 1 %. The meters make the run about three times dearer, so CI runs only `power`, and the table below comes from a `power_blocks` run of its own. The logic's own power is not included.

| Block | Supply | Power (mW) | Share (%) |
|---|---|---|---|
| ring | vdda | 6.633 | 54.2 |
| xorcomb | vddd | 1.562 | 12.8 |
| outbuf | vddd | 1.169 | 9.6 |
| dline | vddd | 1.116 | 9.1 |
| mmd | vddd | 1.009 | 8.2 |
| rccal | vddd | 0.313 | 2.6 |
| vcocnt | vddd | 0.144 | 1.2 |
| bias | vdda | 0.117 | 1.0 |
| refdcc | vddd | 0.098 | 0.8 |
| nonov | vddd | 0.042 | 0.3 |
| mssf | vddd | 0.038 | 0.3 |
| all on vdda | vdda | 6.750 | 55.1 |
| all on vddd | vddd | 5.490 | 44.9 |
| supply pins (total_mw) | vdda and vddd | 12.239 | 100.0 |

From the `power_blocks` bench at tt (transistor loop run + extracted ring) in signoff sim of power_blocks at tt on 676a7bb.

## Area

The ring is drawn in Magic from the kit's device generators, and its area is the one that the ring's own sign-off gives. synth_ctrl's area and cell count are those of the routed block. The other analog blocks are not drawn yet, so the macro's full area is not known.

| Block | Area (µm²) | Standard cells | Source |
|---|---|---|---|
| ring (drawn) | 17561 | full custom | drawn layout, the ring's own sign-off (verdict OPEN) |
| synth_ctrl (routed) | 43470 | 4252 | routed logic, `flow` bench |

From clean-clone CI run of 676a7bb.

## Plots

The plots are redrawn by `make plots` from the last tt runs of the ring, lock_frac and model benches. The ones committed now come from the clean-clone CI run of commit 676a7bb.

![Ring bands at tt, extracted](plots/ring_tuning.png)

The ring's bands at tt on the extracted ring, over the control window vlo to vhi.

![Lock at 10.25, tt](plots/lock_transient.png)

Lock at 10.25 at tt in a transistor loop run with the extracted ring.

![Ring phase noise by source](plots/phase_noise.png)

The ring's phase noise by source at 10.25 at tt, free-running and through the loop (loop model, device noise estimated).

![Ring layout](plots/ring_layout.png)

The drawn ring and its band bank.

## Known limits

The corners above are those that signoff runs. Each block was also run once at the crossings that the ranges allow (slow and cold, fast and hot at low supply, passives against transistors), outside CI. The drawn ring does not reach 1.2 GHz at ss, 1.71 V and -40 °C, where its cover tops out at 1.0405 GHz (cover bench of the ring's sign-off, extracted, clean-clone CI run of 676a7bb). Its neighbouring cap codes overlap by 31 % or more at all twelve crossings of 1.71 and 1.89 V with -40 and 125 °C at tt, ss and ff (overlap bench, extracted, commit 8f42151). Its K_VCO/f spread misses 10 % at ss_cold and at ff_hot_low (33.4 and 15.3 %, schematic ring, commit 4935ce0). The detector's centre, which the trim cannot follow, misses at ss and ff in the table above and at ff_hot_low. At ss_cold the replica reads slow at every code, so the τ trim ends in calfail and the start-up stops: the synthesizer does not start there. The divider's even moduli stall at ss_cold at the bench's 1.25 GHz check, while 1.2 GHz counts right.
