<!-- doc/datasheet.md is written from doc/datasheet.in.md by make datasheet; edit the template -->
# reissuesynth datasheet

reissuesynth is a fractional-N clock synthesizer for SKY130. It makes 0.8 to 1.2 GHz from a 100 MHz reference with a ratio of 8.0 to 12.0 and a 16-bit fraction, so the output moves in steps of 1.53 kHz. It runs from 1.8 V ±5 % over -40 to 125 °C, except on slow silicon at 1.71 V and -40 °C, where the τ trim ends in calfail and the synthesizer does not start (Known limits). The oscillator is a three-stage current-starved ring with a binary MIM band bank, and the loop is type I.

The loop follows the FIR-embedded ring synthesizer of Kong and Razavi ("A 2.4-GHz RF Fractional-N Synthesizer With BW = 0.25 fREF", IEEE JSSC 2018). A delay line of TSPC flops, clocked by the oscillator, delays the divider output by two units of about one reference period. Three XORs compare the reference with the three taps, and a res_high_po combiner sums them with Kaiser weights (0.274, 0.452, 0.274) into a master-slave sampling filter that drives the ring's control node. Because the oscillator clocks the last flop of every tap, its own phase reaches the detectors undelayed and only the ΣΔ quantization error is filtered. So the loop can stay wide enough to suppress the ring's own noise in fractional mode.

The IP is two parts. synth_core is the analog macro, in which every block is a transistor-level subcircuit and the ring is drawn and extracted. synth_ctrl is the control logic in sky130hd standard cells. It brings the loop up from cold, runs the MASH 1-1 modulator, watches lock and the reference, and holds the APB3 registers.

The tables of results, power and area come from @run@. Each figure's source is given beside it.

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

@corners@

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

These counts are the logic's own. Its directed test at 10.25 reads 8.26 µs from the ENABLE write to the locked pin, with ideal stand-ins for the analog blocks. The cold_start row, the worst of ratios 8.0, 10.25 and 12.0 with the logic closed around the fitted loop model, reads @cold_start@ in the run named under Results.

In lock, the tracker counts the periods with vctrl below vlo against those above vhi over 256-period windows, and steps cap by one code when either side leads by 64. Temperature drift is followed that way without a search. A new ratio within 1/256 of the old one is followed without a search, and a larger change searches the band again with the trim kept. If the reference stops, lor is set within 16 reference periods, the codes and the modulus are frozen, and the hold node keeps the output near its locked frequency.

## Results

Every figure in the tables below is from @run@. Each row is judged at the corners above, and its source says what was simulated:

- model: the C++ loop model around the Verilated synth_ctrl, fitted at that corner from ngspice runs of the blocks;
- schematic: a transistor-level bench of blocks that hold no ring, with estimated wire loads;
- transistor loop run: the whole closed loop in ngspice, every analog block as transistors, with the modulator's words from its RTL;
- "+ extracted ring": the bench simulates the ring's extracted layout (capacitance only), and every other block as schematic;
- RTL: the logic in Icarus, and routed logic: the logic after the OpenROAD flow.

Jitter and phase noise (jitter, ring_phase_noise, shared_source_jitter and the jitter stretch rows) are estimates. ngspice's devices are silent in transient, so the model bench estimates each device's noise from .noise at 24 bias points of the ring's cycle and the ring's impulse sensitivity function, and integrates it through the loop. No figure here is the jitter of a noiseless run.

The Status column is signoff's own word for the row. It reads "on the schematic" whenever the bench holds a block that is not drawn, even where the ring in it is extracted, so the Source column is the one to read for what was simulated. A row given at fewer corners is marked with the corners it is judged at, and a mismatch row gives the worst of its samples.

@rows@

The stretch rows are printed and gate nothing.

@stretch@

## Power by block

The `power` bench runs the closed transistor loop at ratio 12 (1.2 GHz) at tt, from its lock point, and averages the supply over the last 10 reference periods of a 250 ns run. The `power_blocks` bench repeats that run with each block of synth_core fed through its own 0 V source, and fails if the blocks do not add up to the supply pins within 1 %. The meters make the run about three times dearer, so CI runs only `power`, and the table below comes from a `power_blocks` run of its own. The logic's own power is not included.

@power@

## Area

The ring is drawn in Magic from the kit's device generators, and its area is the one that the ring's own sign-off gives. synth_ctrl's area and cell count are those of the routed block. The other analog blocks are not drawn yet, so the macro's full area is not known.

@area@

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

The corners above are those that signoff runs. Each block was also run once at the crossings that the ranges allow (slow and cold, fast and hot at low supply, passives against transistors), outside CI. The drawn ring does not reach 1.2 GHz at ss, 1.71 V and -40 °C, where its cover tops out at 1.0405 GHz (cover bench of the ring's sign-off, extracted, @run@). Its neighbouring cap codes overlap by 31 % or more at all twelve crossings of 1.71 and 1.89 V with -40 and 125 °C at tt, ss and ff (overlap bench, extracted, commit 8f42151). Its K_VCO/f spread misses 10 % at ss_cold and at ff_hot_low (33.4 and 15.3 %, schematic ring, commit 4935ce0). The detector's centre, which the trim cannot follow, misses at ss and ff in the table above and at ff_hot_low. At ss_cold the replica reads slow at every code, so the τ trim ends in calfail and the start-up stops: the synthesizer does not start there. The divider's even moduli stall at ss_cold at the bench's 1.25 GHz check, while 1.2 GHz counts right.
