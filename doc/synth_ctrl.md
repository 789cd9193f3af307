# Control logic (synth_ctrl)

synth_ctrl is the synthesizer's digital part, written in synthesisable SystemVerilog for sky130hd (`rtl/`). It brings the loop up from cold, runs the MASH 1-1 modulator, watches lock and the reference, holds the loop when the reference goes away, keeps the band centred in lock and gives software an APB3 register block. It runs in three clock domains. The sequencer, modulator and lock detector run on ref, the duty-corrected reference out of refdcc. The loss-of-reference monitor runs on fbdiv, the divider output, because it has to work while ref is stopped. The registers run on PCLK.

| File | Contents |
|---|---|
| `rtl/synth_ctrl.sv` | top level, resets, ratio decoding, modulator output and the crossings |
| `rtl/synth_seq.sv` | sequencer: trim, range and cap search, loop closing, lock wait, tracking |
| `rtl/lock_detect.sv` | lock and slip detection from the fbdiv count |
| `rtl/ref_monitor.sv` | loss of reference and the holdover timer (fbdiv domain) |
| `rtl/synth_apb.sv` | APB3 registers (PCLK domain) |
| `rtl/mash11.sv` | MASH 1-1 modulator, used as it stands |
| `rtl/cdc_mirror.sv`, `rtl/sync_bits.sv`, `rtl/reset_sync.sv`, `rtl/gray_counter.sv` | crossing and reset blocks |

## Pins

The reference pin is called `ref_clk` in the RTL because `ref` is a SystemVerilog keyword. It connects to the core's `ref` net, the output of refdcc, and not to `refin`.

| Pin | Direction | Width | Domain | Meaning |
|---|---|---|---|---|
| rst_n | in | 1 | async | chip reset, active low, asserted asynchronously and released synchronously in every domain |
| ref_clk | in | 1 | clock | duty-corrected reference (core net `ref`) |
| fbdiv | in | 1 | clock | divider output |
| pclk, presetn | in | 1 | clock | APB clock and reset |
| psel, penable, pwrite, paddr[7:0], pwdata[31:0] | in | | PCLK | APB3 request |
| prdata[31:0], pready, pslverr | out | | PCLK | APB3 response. pready is always 1, and pslverr is high in the access phase of a refused write |
| rcslow | in | 1 | ref | rccal's comparator, read at the end of ph1 |
| vchi, vclo | in | 1 | ref | mssf's window comparators, high when vctrl is above vhi or below vlo |
| cnt[11:0] | in | 12 | vco | vcocnt's count, read only while the counter is stopped |
| trim[5:0] | out | 6 | ref | τ trim of the combiner and the replica |
| range[1:0], cap[7:0] | out | 10 | ref | band code |
| unit[2:0] | out | 3 | ref | delay-line unit, M − 8 |
| half[2:0] | out | 3 | ref | divider high time in oscillator cycles |
| mod[3:0] | out | 4 | ref, falling edge | divider modulus, N_int + y |
| tapen | out | 1 | ref | outer taps enabled |
| preset | out | 1 | ref | vctrl tied to vmid, loop open |
| hold | out | 1 | fbdiv | keeps S2 open in holdover (nonov) |
| selsyn | out | 1 | ref | outbuf: 1 selects the synthesized clock, 0 the reference |
| pd | out | 1 | ref | turns off I0 in the bias. The ring keeps running from its fixed current. |
| cnten, cntclr | out | 1 each | ref | vcocnt count window and clear |
| locked, lol, lor, calfail | out | 1 each | ref, lor fbdiv | status pins |

After reset every output is known: pd and preset are high, cntclr is high, the band code is range 1 and cap 128, trim is 32, unit 2, half 5 and mod 10, and every flag is low.

## Registers

Addresses are byte offsets. Every access completes in the access phase, and unmapped addresses read as zero.

| Offset | Name | Bits | Access | Reset | Meaning |
|---|---|---|---|---|---|
| 0x00 | CONTROL | 0 ENABLE | rw | 0 | runs the start-up sequence. Clearing it raises pd and clears calfail and lol. pd turns off I0 only, so the ring and the blocks that it clocks keep running and drawing power. |
| | | 1 DITHER | rw | 0 | LSB dither of the modulator |
| | | 2 RESTART_ALLOW | rw | 0 | lets a new search start after holdover while clkout is on the synthesized clock |
| | | 3 CENTRE_ONLY | rw | 0 | keeps the outer taps off |
| | | 4 OUTSEL | rw | 0 | puts clkout on the synthesized clock once locked |
| 0x04 | NINT | 3:0 | rw | 10 | integer ratio N_int, 8 to 12 |
| 0x08 | FRACTION | 15:0 | rw | 0 | fraction α in units of 2^-16, which must be 0 while N_int is 12 |
| 0x0C | STATUS | 0 LOCKED, 1 LOL, 2 LOR, 3 CALFAIL, 4 REF_OK, 11:8 STATE | ro | | REF_OK means the monitor has seen 16 good reference cycles |
| 0x10 | BAND | 7:0 CAP, 9:8 RANGE, 16 OVERRIDE | rw | cap 128 | with OVERRIDE set the search is skipped and this band is used |
| 0x14 | TRIM | 5:0 | ro | | trim code in use |
| 0x18 | BANDCODE | 7:0 CAP, 9:8 RANGE | ro | | band code in use |
| 0x1C | COUNT | 11:0 | ro | | last oscillator count of the search |
| 0x20 | RATIO | 15:0 FRACTION, 19:16 NINT | rw | 10.0 | the same two registers, written in one access |

STATE reads 0 idle, 1 trim, 2 range, 3 cap, 4 centre tap, 5 tap enable, 6 locked, 7 failed and 8 holdover. Every field but LOR and REF_OK comes from the ref domain, so it stops moving while ref is stopped. LOR and REF_OK come straight from the fbdiv domain, and LOCKED reads 0 while LOR is set. A status read therefore always completes and shows the loss.

### Refused writes

The ratio must stay within 8.0 to 12.0, which is both the product's range and the divider's. A write that would take it outside is refused. The access still completes at once with pready high, pslverr is high in its access phase, and no register changes, so the ref domain never sees the value. NINT and FRACTION are each judged against the other's present value, and bits above a field count as part of its value (0x1A written to NINT is 26, not 10).

| Write | Response |
|---|---|
| NINT below 8 or above 12 (7, 13, 0x1A) | pslverr, nothing changes |
| NINT = 12 while FRACTION is not 0 | pslverr, nothing changes |
| NINT = 12 while FRACTION is 0 | accepted |
| FRACTION not 0 while NINT is 12 | pslverr, nothing changes |
| FRACTION above 0xFFFF | pslverr, nothing changes |
| RATIO with bits 19:16 below 8 or above 12, with 12 and a non-zero fraction, or with any of bits 31:20 set | pslverr, nothing changes |
| any other write, and every read | accepted, pslverr low |

So 12.0 is reached from 11.5 by writing FRACTION = 0 first and NINT = 12 after it, or by writing RATIO = 0xC0000 in one access. From 12.0 back to 11.5, NINT goes first.

## Start-up sequence

Setting ENABLE lowers pd and starts the sequence. preset stays high, so vctrl sits at vmid, and clkout stays on the reference (selsyn low) through every search.

1. **τ trim.** The code is set to 0 and then to 63, each for three reference periods, and rcslow is read from the second period of each. If both ends give the same answer the comparator cannot be trimmed and the sequence ends with calfail. Otherwise a successive approximation runs MSB first, three periods a bit, with two periods to settle and the decision on the third edge. The trim is frozen from then on, in lock too.
2. **Range.** With cap at 128 each of the four ranges is counted for 16 reference periods, and the range whose count lies nearest 16·N is kept.
3. **Cap.** A binary search over cap[7:0] counts 64 periods for every bit against 64·N, where N = N_int + α. A count above 64·N means the band is too fast and keeps the bit, since a larger cap is slower. The search ends between two neighbouring codes, and the one whose count lies nearer 64·N is kept. Its count is usually known already, and otherwise one more count is made. If the slowest code is still too fast, or the fastest code too slow, the target lies outside the band and the sequence ends with calfail.
4. **Centre tap.** preset falls and the loop closes with tapen low for 64 periods.
5. **Tap enable and lock.** tapen rises and lock detection starts at the same time. The sequence waits for lock up to 512 periods. A timeout restarts the whole sequence once and then ends with calfail.

Each count takes its length plus two periods. cntclr is high for the period before cnten rises, which arms vcocnt's input gate, cnten is high for exactly 16 or 64 periods, and the count is read one period after cnten falls.

The rccal polarity is one localparam, `TRIM_CLEAR_ON` in `rtl/synth_seq.sv`. With the default of 1 a higher trim code gives a longer τ, rcslow = 1 means the replica is too slow, and the bit under test is cleared when rcslow is 1. If rccal ends up with the opposite sense, only that constant changes. The end test does not depend on it.

### Cold-start time at 100 MHz

| Step | Periods | Time |
|---|---|---|
| τ trim (8 trials of 3 periods) | 24 | 0.24 µs |
| range (4 counts of 16 + 2) | 72 | 0.72 µs |
| cap (8 or 9 counts of 64 + 2) | 528 to 594 | 5.28 to 5.94 µs |
| centre tap | 64 | 0.64 µs |
| tap enable with lock detection (4 windows of 32 and the sampling delay) | about 130 | 1.3 µs |
| the ENABLE write crossing into ref | about 8 | 0.08 µs |
| total | 826 to 892 | 8.26 to 8.92 µs |

The directed test at 10.25 reads 8.26 µs from the ENABLE write to the locked pin, against the specification's 10 µs. That figure is from the logic with ideal stand-ins. The cold-start row itself is judged by the model.

## Modulator, unit and duty

The modulator is `rtl/mash11.sv` as it stands, clocked by ref. It takes the fraction as the crossing delivers it and N_int one edge later, for the reason given under "Changing the ratio". Its output, already registered on the falling edge of ref, is registered once more on the falling edge so that it can be frozen. mod therefore still moves only on falling edges, one period later than mash11's own output, which makes no difference to the loop.

unit = M − 8 with M = N_int if α < 0.5 and N_int + 1 otherwise, which is at most 4 because 12 takes no fraction. half = round((N_int + α)/2), which comes to ⌈N_int/2⌉ for every α below 1. Both are registered on the same falling edge as mod, from the ratio of the word that mod takes there, and all three are frozen with the band.

## Lock detection

The fbdiv domain runs an 8-bit counter with a registered Gray output. The ref domain samples it with two flops on the falling edge of ref, where no fbdiv edge sits in lock, and reads it every 32 periods. Each window's count is compared with 32 and the error is accumulated. An fbdiv edge that straddles a sample gives +1 in one window and −1 in the next, so in lock the accumulated error keeps to two neighbouring values. Lock is declared after four windows in a row whose accumulated errors span at most one count. That rejects a loop off frequency by 1.6 % or more (two counts in 128 periods), and a smaller error shows up later as a slip. Once locked, only an accumulated error of two counts is a slip. A slip sets lol, drops locked and restarts the search. lol stays set until the next lock.

## Loss of reference and holdover

The ref domain runs a 2-bit Gray count of ref. The fbdiv domain samples it with two flops on the falling edge of fbdiv and counts the samples without a change. A fractional divider can put two samples in one reference period and then none, so one repeat in a row is normal. Eight in a row set lor, about ten reference periods after the last ref edge. The directed tests read 9.4 periods with ref stopped low and 9.7 with ref stopped high, against the specification's 16.

lor acts at once, from the fbdiv domain:

- hold is lor itself, so nonov keeps S2 open whichever level ref stopped at.
- lor sets a flag in the ref domain asynchronously, which stops the counter (cnten low, cntclr high), drops the locked pin and freezes band, trim, unit, half, tapen, preset and mod.
- The locked pin and the status register follow without a ref edge.

The freeze flag is released on the second ref edge after lor falls. lor rises only after eight fbdiv cycles without a ref edge, so its asynchronous set never meets a ref edge unless ref runs below an eighth of its rate.

lor falls, and a new search starts, only when three things hold: the holdover has lasted 1024 reference periods, ref has been back for 16 good cycles, and a restart is permitted. In holdover the divider keeps the frozen word, so fbdiv can run up to 28 % fast or 20 % slow against the reference (8.99 with a frozen 7, 8.0 with a frozen 10). The holdover timer therefore counts oscillator cycles rather than fbdiv cycles. It starts from 1024·N, rounded up, and takes mod away on each fbdiv cycle, so it ends after exactly 1024 reference periods of the held oscillator, which are at least 10.04 µs for an oscillator held within 2 %. A restart is permitted once clkout is on the reference (selsyn low) or RESTART_ALLOW is set.

clkout gets onto the reference in two ways. Software can clear OUTSEL, and selsyn then falls on the next ref edge, and outbuf's glitch-free switch moves clkout across once its synchronizers have seen both clocks. The sequencer also drops selsyn by itself at the start of every search, so clkout is never on a searching oscillator. With OUTSEL set, selsyn rises again once the loop has locked. Note that with ref gone, clkout can only stay on the held oscillator, which is why holdover never switches it.

The monitor needs fbdiv running. pd turns off I0 only, so the ring and fbdiv keep running before the first ENABLE and with pd high. fbdiv can run up to about 3.4 times ref during a search (2.4 GHz and modulus 7), which gives at most three repeats in a row, well clear of eight. REF_OK, which needs no two repeats in a row, can read 0 then. It is only used at the end of holdover, where fbdiv runs at most 28 % fast.

## Tracking

In lock the sequencer keeps the band centred against drift with the window comparators vchi and vclo. It counts them over windows of 256 reference periods, the first one starting at lock, adding one for each period with vclo high and taking one away for each period with vchi high. At the end of a window the count decides:

| Count at the end of a window | Action |
|---|---|
| +64 or more | cap + 1 (slower band), then 255 periods without counting |
| −64 or less | cap − 1 (faster band), then 255 periods without counting |
| anything else | nothing, and the next window starts |

The pause lets the loop settle on the new code before the next window, so two steps are at least 511 periods apart. cap stops at 0 and 255.

The count is a net share rather than a run of equal samples because vctrl carries the modulator's ripple. At 8.5 the ripple has period 2 and is about 31 mV peak to peak, so once its trough reaches vlo, vclo is high in every other period and the count reads +128. A tracker that waits for 256 high samples in a row steps only when the ripple's top has also crossed, with vctrl a whole ripple lower. The other extreme is a fraction near 0.1, where vctrl spreads from 0.29 to 0.62 V over both levels with its mean near the middle. In 250 µs holds of the model at the logic bench's hold ratios (tt, schematic fit), a 256-period window held up to 48 vclo periods (at 8.1) and up to 26 vchi periods (at 11.1 with dither), but one never outnumbered the other by more than 33, so these cases hold their code. A ripple that crosses both levels equally cancels in the count, so it never starts a step.

The hysteresis comes from the vlo to vhi window itself. One cap step moves vctrl by 45 to 90 mV at tt near the codes of the 8.5 ramp (0.25 to 0.5 % at 5.6 %/V in range 1), less than the 221 mV window minus the ripple, so the code after a step sits well inside the window and the opposite comparator stays low. The trim never moves in lock, because a single comparator has no dead band and would toggle between two codes. Drift of the detector's centre is left to a restart.

Note that the tracker can only act once vctrl has reached vlo or vhi. In a drift towards a faster ring, vctrl therefore touches vlo before every step, and the XOR margin at low ratios is set by vlo and by how far the detector's centre has drifted, not by the tracker. In the logic bench's ramp from 27 to 125 °C at 8.5 the centre moves from 0.450 to 0.488 V, the trough before each step sits at 0.341 V, and the margin is 81.6 ps (logic bench at tt, schematic).

## Changing the ratio

Software can write a new ratio at any time. The crossing delivers NINT and FRACTION to the ref domain together, on one rising edge of ref. The modulator sees the new fraction on that edge and reseeds its first accumulator with α/2 on the next one, and N_int reaches it on that next edge too. When the fraction changes, the first word with the new N_int is therefore also the first word of the new sequence (N_int + 0). mod, unit and half are then registered on one falling edge from that word, so the divider and the delay line never run a period in which the new N_int meets the old unit or half. A change of N_int alone keeps the modulator's sequence, since its fraction has not moved.

What the sequencer does next depends on its state and on the size of the change.

| State when the new ratio arrives | Change | What follows |
|---|---|---|
| locked | within 1/256 of the old ratio (0.39 %, about one cap step) | No search. The loop follows with locked high, and the tracker steps cap if vctrl leaves the window |
| locked | larger | The band is searched again from the range step with the trim kept. preset and cntclr rise, selsyn and locked fall, and preset is held for three periods before the first range count so that vctrl starts the count at vmid |
| range, cap, centre tap or tap enable | any | The band search restarts in the same way |
| idle, trim, failed or holdover | any | The sequence starts again from the trim, as after ENABLE |

With the band override set, a change that the tracker cannot hold restarts from the trim and goes straight to the centre tap on the given band. No ratio change sets lol. Each change is judged against the ratio just before it, so a ramp of small steps is held, and the band follows it only as fast as the tracker steps cap (one code in 511 periods). A faster ramp can take the loop out of lock, and the slip then sets lol and restarts the sequence, as any slip does.

In the directed test from 10.25 to 8.5 in lock, the search runs the range and cap steps without the trim, and the locked pin rises again 8.0 µs after the write. A change from 10.25 to 10.27 is held.

Writing NINT and then FRACTION passes through an intermediate ratio (8.25 on the way from 10.25 to 8.5), and the two usually cross into ref separately. For a large change that costs nothing, since the second one just restarts the range step a few tens of nanoseconds after the first. A small change across an integer is different. 9.999 to 10.001 written as NINT and then FRACTION passes through 10.999 and forces a search, so such a change should be written to RATIO in one access.

## Clock domains and crossings

| From | To | Signals | How it is made safe |
|---|---|---|---|
| PCLK | ref | ENABLE, DITHER, CENTRE_ONLY, OUTSEL, band override, NINT, FRACTION | `cdc_mirror`. The word is held in a PCLK register and a toggle request crosses through two ref flops. The ref side then takes the whole word and returns the toggle as an acknowledge, and the held word changes only after the acknowledge is back, so the fraction always arrives whole. The sequencer also compares the held word with the present ratio in flops enabled by the take, to test a new ratio. |
| ref | PCLK | state, locked, lol, calfail, trim, range, cap, last count | `cdc_mirror` in the other direction, refreshed whenever the word changes |
| fbdiv | PCLK | lor, REF_OK | two PCLK flops each, as the bits are independent |
| PCLK | fbdiv | RESTART_ALLOW | two flops on the falling edge of fbdiv |
| ref | fbdiv | ref's Gray count, selsyn | two flops on the falling edge of fbdiv, and only one bit changes at a time |
| fbdiv | ref | fbdiv's Gray count | two flops on the falling edge of ref, and only one bit changes at a time |
| fbdiv | ref | lor to the freeze flag | asynchronous set, release through two ref flops |
| ref | fbdiv | mod, N into the holdover timer | read only while lor is set, when ref has stopped for eight cycles or the ref domain is frozen, so both hold still |
| vco | ref | cnt[11:0] | read one period after cnten falls, when the counter has stopped |
| ref phases | ref | rcslow, vchi, vclo | clocked comparators latched near the falling edge of ref, taken by one flop on the next rising edge |

The flow's constraints take the last three rows as follows (Logic flow, Crossings and Ports). mod and N into the holdover timer are false paths, cnt[11:0] is bounded to one reference period without a hold check, and the comparators are timed from ref's falling edge. Every path between two clocks, the held word of `cdc_mirror` among them, is bounded to the shorter of the two periods. The falling-edge flops give half-period paths on ref (5 ns at 100 MHz).

Each clock and each clock edge has its own reset synchronizer (ref, fbdiv rising, fbdiv falling, PCLK). The PCLK domain takes rst_n and presetn together. A domain whose clock is not running stays in reset, with every flop at its reset value.

## Verification

The logic is clean under `verilator --lint-only -Wall`, and Yosys reads it with read_slang and synthesises it with no latch (3580 generic cells, 635 of them flip-flops, before mapping to sky130hd).

`bench/reset` is the reset test (bench `reset`, row logic_reset). It runs the clocks, drives every input to a fixed level, applies rst_n and presetn, reads every register once and prints `unknown_outputs`, the number of output bits that were ever X or Z from the assertion of reset onwards. It reads 0 (`signoff sim signoff/reissuesynth.toml reset --corner tt`, logic simulation in Icarus).

`tests/test_synth_ctrl.py` runs the directed cases of `tests/synth_ctrl_tb.sv` in Icarus, with stand-ins for the oscillator, divider, counter and comparators. The oscillator runs at a band frequency while the loop is open and at exactly N times ref, at a phase the bench chooses, once the loop closes on a band within 2 % of the target. The results are from these stand-ins, not from the circuits.

| Case | Expected | Result |
|---|---|---|
| cold start at 10.25 | lock under 10 µs, trim and cap within one code of the best | 8.26 µs, trim 22 (best 22), cap 108 (best 109) |
| lock held 30000 periods at 8.51, and at 11.1 with dither, fbdiv's edges straddling ref's falling edge | no lol | 0 lol, with 503 and 78 windows off 32 |
| fbdiv's falling edge swept in 20 ps steps over ±1.5 T_osc about ref's rising edge, at 8.505, 10.25 and 10.5, dither on and off | no lor, no lol | 0 and 0 in all six |
| ref stopped high, ref stopped low | lor within 16 periods, codes and mod frozen, hold high | 9.7 and 9.4 periods |
| fraction 0x4000 written after reset | period-4 sequence 1, −1, 2, −1 | as expected |
| 2 µs dropout with RESTART_ALLOW | no search before 10 µs | restart 10.28 µs after lor, then lock |
| 2 µs dropout with clkout on the synthesized clock | no search until OUTSEL is cleared | still in holdover at 15 µs, restart after the write |
| 3 and 6 µs dropouts, ref stopped high and low, in each step from the trim to tap enable | ends locked or with calfail, a status read during the dropout completes and shows LOR | all 20 locked, band within 0.4 % of the target |
| τ out of the trim range either way, comparator stuck either way | calfail | calfail, no loop closing |
| target above or below every band | calfail | calfail |
| loop that never locks | one retry, then calfail | two tap enables, calfail |
| band override with CENTRE_ONLY | no search, lock on the given band with the outer taps off | locked, tapen low |
| oscillator drifting 2 % in lock | cap steps, no lol, trim frozen | 6 steps |
| comparator pattern in lock: vclo in one period of 2, 3 or 5, vchi in one of 3 | a step every 511 periods for one in 2 or 3, none for one in 5 | 4 steps in 1800 periods for each of vclo in 2, vclo in 3 (up) and vchi in 3 (down), 511 periods apart, none for vclo in 5 |
| vclo and vchi alternating, and vclo in one of 3 with vchi in one of 4 | no step | none |
| NINT written as 7, 13 and 0x1A, NINT 12 over a fraction, a fraction over NINT 12, FRACTION 0x14000, RATIO 7.5 and 12.25 | pslverr, no register changes, the ref domain's ratio unchanged | as expected |
| NINT 12 and 11, FRACTION 0x4000 at 11, RATIO 8.5, FRACTION 0 and then NINT 12 | accepted without pslverr | as expected |
| pslverr sampled every nanosecond through those writes, and on every read | high only in a write's access phase, with pready high | never outside it |
| 10.25 to 8.5 and to 8.0 in lock, written to RATIO | the new sequence's first word, unit and half in the same period, relock under 10 µs, no trim | same period, relock 8.01 µs, trim kept |
| 10.25 to 8.5 in lock, written as NINT and then FRACTION | relock under 10 µs, no trim | 8.01 µs |
| 10.25 to 10.27 in lock (0.2 %) | held, no search | held, locked never fell |
| 10.25 to 10.35 in lock (1 %) | search again with the trim kept | relock 8.01 µs |

The whole file runs in about 9 s of CPU time.
