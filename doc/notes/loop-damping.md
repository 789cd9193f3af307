# Loop rang after a phase step

With C2 at 3.2 pF the lock_int runs overshot their 1 ns phase step by 32 % at tt, 27 % at ss and 37 % at ff and rang near 5 MHz, which is about ζ = 0.4 and close to the 3 dB peaking limit. The loop is type I with one pole, the share of C1 into C2, so the damping is set by that pole against the loop gain K_PD·K_VCO/f. C2 is now 1.2 pF (24.3 x 24.3 µm MIM), which moves the sharing pole from z = 0.66 to about 0.47 per period at tt (6.6 to about 12 MHz). C1 stays at 2.4 pF because the RC calibration replicates τ = R_eq(C0 + C1).

## Calculation

`bench/loop/damping.py` steps the loop period by period. The detector is sampled as ph1 ends, with the exponential characteristic of the combiner's RC (τ of 2.24 ns at tt, 1.39 times that at ss and 0.67 at ff) scaled to the mssf_pole bench's K_PD at quadrature. The part of C1's old charge that survives ph1 comes from the bench's pole_z with the drawn C2. C1 then shares into C2 from 5.2 ns with a 0.6 ns time constant, and the ring integrates vctrl continuously with K_VCO/f of the ring bench's band near 1 GHz, so the tap edge at 2.5 ns sees the shares of two periods.

Those parts alone give 18 % at tt. We fitted one free parameter, a first-order lag from vctrl to the ring's frequency, to the 32 % measured at tt, which needs 6.9 ns. That lag is a fit standing in for whatever the model lacks (the V-to-I's tail and gate nodes are estimated at 2 to 3 ns), not a measured delay. The fitted model then gives 27.7 % at ss, against 27 % measured, and 50 % at ff, against 37 %, so it overstates ff. The bandwidth and peaking come from the same model linearized in z, and the gain at fREF/4 is the closed loop's gain for the modulator's pattern, which enters where the reference phase does.

| C2 | Corner | Pole z (calculation) | Overshoot, calculation | Overshoot, transistor run | Settling to 5 %, calculation | Bandwidth, calculation | Peaking, calculation | Closed loop at fREF/4, calculation |
|---|---|---|---|---|---|---|---|---|
| 3.2 pF | tt | 0.659 | 32.0 % (fitted) | 32 % | 240 ns | 7.1 MHz | 2.6 dB | -30.0 dB |
| 3.2 pF | ss | 0.740 | 27.7 % | 27 % | 300 ns | 5.5 MHz | 2.3 dB | -34.6 dB |
| 3.2 pF | ff | 0.608 | 50.3 % | 37 % | 260 ns | 9.4 MHz | 4.6 dB | -25.5 dB |
| 1.2 pF | tt | 0.470 | 20.6 % | 18.8 % | 130 ns | 8.2 MHz | 0.9 dB | -25.3 dB |
| 1.2 pF | ss | 0.596 | 17.0 % | 17.1 % | 170 ns | 6.3 MHz | 0.8 dB | -30.1 dB |
| 1.2 pF | ff | 0.390 | 39.1 % | 23.9 % | 150 ns | 11.3 MHz | 2.5 dB | -20.6 dB |

The 3.2 pF transistor figures are those of the earlier lock_int runs. Run `python3 bench/loop/damping.py --c2 3.2 1.2` for the calculation's rows.

## Transistor runs

Every figure here is from the schematic, from `signoff sim signoff/reissuesynth.toml lock_int` (or `lock_frac`) at the corner named, with C2 at 1.2 pF and the trim code at 32. The combiner gained its τ trim network while these runs were made, so the table names the combiner each run had. The overshoot is the largest excursion of the centre tap's lag past its settled value (the mean of the last 200 ns), as a share of the lag step at the first reference edge after closing. The settling time runs from closing until the lag stays within 5 % of that step.

In lock_frac the lag is first averaged over the modulator's period of four reference periods, and the response is read from the fifth edge after closing, once the modulator's words have reached the centre tap. Until then the divider counts the reset modulus of 10 at the preset frequency for 10.25, so the lag also ramps by a quarter of an oscillator cycle a period for about four periods. The lock_frac overshoot is therefore not a measure of damping, and the lock_int runs are.

The bandwidth and peaking estimates read lock_int's lag as the step response of a second-order loop, ζ from the overshoot and the ringing frequency from the first minimum to the next maximum. They are estimates from the transistor run, not the model's rows.

| Figure | lock_int tt | lock_int ss | lock_int ff | lock_frac tt |
|---|---|---|---|---|
| combiner | before the trim network | trim network, first version | before the trim network | before the trim network |
| overshoot_pct | 18.8 | 17.1 | 23.9 | 24.1 (see above) |
| settle_ns | 124 | 154 | 134 | 98 |
| ζ, ringing frequency (estimate) | 0.47, 5.9 MHz | 0.49, 4.7 MHz | 0.41, 8.0 MHz | |
| bandwidth, peaking (estimate) | 8.8 MHz, 1.6 dB | 6.9 MHz, 1.4 dB | 12.0 MHz, 2.5 dB | |
| freq_error_ppm | 9.3 | 14.5 | 1.4 | 7.0 |
| ref_spur_dbc (3.2 pF in the last CI run) | -72.0 (-69.3) | -74.4 (-62.2) | -68.5 (-77.1) | |
| fref4_spur_dbc (3.2 pF) | | | | -29.8 (-34.8) |
| lock_lag_ns | 2.484 | 2.270 | 2.836 | 2.366 |
| lag_offset_ns | -0.015 | -0.230 | 0.336 | -0.134 |

Three more runs used the combiner with its present trim network, still at code 32, where the τ trim is not yet found per corner. At tt the loop then locks 0.24 ns late and at ff 0.74 ns late, so the 1 ns step placed at quadrature left only 0.69 and 0.19 ns against the real lock point, on a steeper part of the sampled characteristic. The fREF/4 line of lock_frac rises by another 2.6 dB there:

| Figure | lock_int tt, code 32 | lock_int ff, code 32 | lock_frac tt, code 32 |
|---|---|---|---|
| phase_step_ns | 0.686 | 0.190 | 0.759 |
| overshoot_pct | 21.6 | 33.2 | 33.1 (not a damping measure) |
| settle_ns | 114 | 124 | 138 |
| bandwidth, peaking (estimate) | 10.1 MHz, 2.1 dB | 15.2 MHz, 4.2 dB | |
| lock_lag_ns, lag_offset_ns | 2.743, 0.243 | 3.239, 0.739 | 2.676, 0.176 |
| freq_error_ppm, ref_spur_dbc | 3.6, -72.6 | 1.3, -76.1 | 4.2, not printed |
| fref4_spur_dbc | | | -27.2 |

These show how strongly the damping depends on where the loop locks. They are not the trimmed design's figures, which need the trim found at each corner in the loop deck.

The first lock_frac run's overshoot and settling time were taken from that run's phase.csv with the present measurement, since the run itself printed an overshoot from the first four edges, before the modulator's onset was skipped. The mssf_pole bench (`signoff sim signoff/reissuesynth.toml mssf_pole --corner tt`, schematic, trimmed to code 48) now gives pole_z = 0.455 (12.5 MHz) and K_PD = 0.416 V/ns, against 0.470 from the calculation.

## Trimmed runs with the duty corrector

The loop deck now holds refdcc and rccal. refin is the pin, and refdcc's output `ref` clocks the XORs, nonov, outbuf and the modulator. Each run first finds the τ trim with the sequencer's search on the replica (`bench/rccal/search.py`) and holds that code. refdcc starts from its settled state, so its duty is within 0.1 % of its final value from the first period (50.07 % at tt). The pre-run starts it from `bench/refdcc/settle.py` with refin first rising at 2 ns, and the closed run takes every refdcc node, latch and ramp included, from the pre-run at the phase where it starts. refin then runs in phase from t = 0. A first version held refin low until its first rise at 7.4 to 9.1 ns and preset only the integrator, carried on along its low-half trajectory, and the corrected duty then started at 45.1 % and came back over about 100 ns (power at tt), so those runs were stopped. The phase step and the lag are taken from the corrected reference's rising edge, which follows refin by the delay measured in the pre-run. lock_frac now feeds refin at 45 % duty.

Every figure below is from the schematic, from `signoff sim signoff/reissuesynth.toml BENCH --corner NAME` with the trim bank as re-centred in the tree when the runs were made (code 50 at tt). The bandwidth and peaking are estimates from the transistor run, as above.

| Figure | lock_int tt | lock_int ss | lock_int ff | lock_frac tt |
|---|---|---|---|---|
| trim_code | 50 | 16 | 58 | 50 |
| refdcc_delay_ns, ref_duty_pct | 0.428, 50.06 | 0.541, 50.10 | 0.350, 50.03 | 0.428, 50.06 (45 % in) |
| phase_step_ns | 0.929 | 1.087 | 0.801 | 1.056 |
| overshoot_pct | 21.3 | 19.5 | 25.6 | 24.0 (not a damping measure) |
| settle_ns | 114 | 134 | 134 | 138 |
| ζ, ringing frequency (estimate) | 0.44, 6.7 MHz | 0.46, 6.2 MHz | 0.40, 7.7 MHz | |
| bandwidth, peaking (estimate) | 9.9 MHz, 2.0 dB | 9.3 MHz, 1.7 dB | 11.5 MHz, 2.7 dB | |
| freq_error_ppm | 1.5 | 21.0 | 1.2 | 3.8 |
| ref_spur_dbc | -73.1 | -73.8 | -70.1 | |
| fref4_spur_dbc | | | | -27.0 |
| lock_lag_ns, lag_offset_ns | 2.560, 0.057 | 2.417, -0.088 | 2.646, 0.144 | 2.442, -0.061 |
| vctrl_v | 0.468 | 0.422 | 0.477 | 0.450 |
| total_mw | 9.14 | 8.26 | 9.33 | 10.16 |
| points_per_cycle, CPU minutes | 51.2, 17.7 | 51.2, 17.1 | 51.8, 21.9 | 50.4, 17.8 |

At ff the overshoot is 25.6 %, so it is still over 20 %, and more than the 23.9 % of the untrimmed run. At ss it is 19.5 %, with the loop locking 0.09 ns early and 21 ppm off at the end of the run. At tt the trim brings the lock lag to 0.06 ns of the corrected reference's quarter period, and the overshoot of 21.3 % sits between the untrimmed 18.8 % and the 21.6 % at code 32. At ff the combiner still locks 0.14 ns late. The mssf_pole bench at ss and ff (not rerun for this note) puts the detector's centre 50 mV above vmid at code 16 and 47 mV below at code 58, because the XOR path's delay moves against ph1 and the trim follows τ only. The fREF/4 line of lock_frac is -27.0 dBc at tt, 2.8 dB above the run before the trim network, so the jitter row at ff still rests on the lower loop gain there.

## What is left

At ff the overshoot is still over 20 % (25.6 % with the trim) and the estimated bandwidth is past 10 MHz. The cause is the loop gain there, not the pole. K_VCO/f of the band near 1 GHz is 9.95 %/V at ff against 7.37 %/V at tt, and the loop locked 0.34 ns late before the trim, on the steeper part of the sampled characteristic. A faster pole cannot fix both, because it damps the loop and widens it at once. The τ trim brought ff's lock lag to 0.14 ns late but cannot touch K_VCO/f. The calculation with tt's K_PD and pole and ff's K_VCO/f still gives 35 % and 10.4 MHz at 1.2 pF (it overstated ff by 13 points at 3.2 pF). The spread of K_VCO/f over the corners has to come down in the ring, by about a quarter at ff, before every corner can meet both the overshoot and the 4 to 10 MHz rows with margin.

We did not lower K_PD in the filter instead. A capacitor reset to vmid every period and shared with C1 and C2 would cut the loop gain, but it would load vmid with switched charge every period (vmid is a resistor divider with 3 pF) and widen the static phase offset that the XOR window must hold (design review, finding 19).

The faster pole filters the modulator's pattern less. The fREF/4 line of lock_frac at tt rose from -34.8 to -29.8 dBc, against 4.7 dB from the calculation, which is about 7.1 ps rms of deterministic jitter at 1.025 GHz against 4.0 ps before. The calculation puts ff 4.9 dB higher, which would take its -27.8 dBc to about -23 dBc, or 16 ps rms on its own, above the 15 ps jitter limit. The jitter row at ff therefore depends on the trim and on the lower loop gain at ff. The hold-node droop scales with 1/C2, so the mssf_droop rates of 0.0022 mV/µs (tt) and 0.0051 mV/µs (ss) become about 0.006 and 0.014 mV/µs (scaled, not simulated), against the 29 mV/µs that holdover allows. The reference spur stays more than 33 dB inside its limit.

## With the modulator's words from PWL sources and rshunt

In the clean-clone CI run of 3e47806 (loop decks without XSPICE, rshunt = 1e12 ohm) lock_int
overshoots by 21.4 % at tt, 19.5 % at ss and 27.1 % at ff, settling in 114, 134 and 139 ns. tt and
ss are within 0.1 point of the figures above; ff moved from 25.6 to 27.1 %, with the same lock lag
(2.65 ns) and vctrl (0.477 V). The fREF/4 line of lock_frac is -27.1, -29.8 and -22.7 dBc at tt,
ss and ff.

## The loop model at ff

The loop model fitted at each corner (`signoff sim signoff/reissuesynth.toml model`, schematic
fits) puts the closed-loop bandwidth at ratio 8.0 at 8.45 MHz at tt and 10.54 MHz at ff, against
the row's 10 MHz. At ff the band search puts 0.8 GHz in range 0, whose K_VCO/f is 9.5 %/V (the
fit's k1), while tt puts it in range 2 at 7.4 %/V. So bandwidth_high misses for the same reason
as the overshoot, and the fix is the same: the spread of K_VCO/f over the corners must come down
in the ring. The model's peaking stays at 0.2 dB or less at every corner, and its response to the
1 ns step of lock_int at tt overshoots by about 12 % against the transistors' 21 %, an agreement of
13.3 % of the step.

## The model's tuning port

The model overshot the 1 ns step by about 12 % while the transistor loop overshot by 19.5 to
27.1 %, and its peaking row read 0.01 to 0.22 dB. The calculation above needed a 6.9 ns lag from
vctrl to the ring's frequency, which the model did not have. The ring bench and both fits now
measure that port (`bench/ring/tuning_port.py`, doc "Loop model", section "Ring"): ±20 mV steps of
vctrl at one band, fitted as a delay and one pole. In the lock_int fits it reads 2.20 ns and
35.2 MHz at tt (4.5 ns), 2.89 ns and 25.0 MHz at ss and 1.71 ns and 61.4 MHz at ff, so about
6.7 ns in all at tt, close to the calculation's 6.9 ns.

With the port alone the model overshot by 34.9 % at tt against 20.8 % (first lock_int run of this
change, `signoff sim`, schematic). The step drives vctrl from 0.46 to 0.93 V, far past vhi, where
the vctrl pair has steered all of its tail current and the ring's gain falls from 7.6 %/V at vmid
to about 1 %/V. Band runs of the preset band at tt (range 3, cap 119) from 0.1 to 1.2 V:

| vctrl (V) | 0.3 | 0.4 | 0.5 | 0.6 | 0.7 | 0.8 | 0.9 | 1.0 | 1.1 |
|---|---|---|---|---|---|---|---|---|---|
| f over f at vmid | 0.9883 | 0.9959 | 1.0036 | 1.0109 | 1.0171 | 1.0219 | 1.0248 | 1.0259 | 1.0263 |

The model's quadratic, fitted from vlo to vhi, put 0.93 V 3.6 % above vmid's frequency against the
ring's 2.5 %. The fit therefore carries this static curve as well, and outside vlo to vhi the model
follows its shape. The model then overshoots by 23.1 % at tt.

The lag's response is now read from the last reference edge before closing. The first share after
closing passes on the detector's sample from that edge's ph1, and it is the model's first period.
The first edge after closing already carries part of the correction, up to a whole period when the
loop closes in ph1: at ff the step read there was 0.88 ns and the overshoot 24.8 %, while the
same deck read from the edge before gives 0.99 ns and 22.0 %. The loop_damping row's figure therefore
moved with the definition at ff, not with the loop. The step is also placed from the measured lock
point now, not from the quarter period, so it is 0.98 to 0.99 ns at every corner.

Final runs (`signoff sim signoff/reissuesynth.toml lock_int --corner tt`, ss and ff at commit
4d529aa, schematic, 0.5 us):

| Figure | tt | ss | ff |
|---|---|---|---|
| overshoot, transistors and model (%) | 20.6, 23.0 | 20.2, 23.0 | 22.0, 24.2 |
| ringing, transistors and model (MHz) | 6.86, 6.50 | 6.03, 5.22 | 8.07, 7.70 |
| implied peaking, transistors and model (dB) | 1.91, 2.30 | 1.84, 2.29 | 2.14, 2.50 |
| agreement_pct | 8.96 | 13.45 | 2.36 |

loop_damping misses at every corner by 0.2 to 2.0 points, and the loop gain still has to come down
with the ring's repair. model_overshoot_agreement holds at every corner (2.2 to 2.8 points), and
model_ringing_agreement misses at ss, where the model rings at 5.22 MHz against 6.03.

We checked the port against the loop itself. Fitting a delay and a pole, with the static curve, to
the lock_int runs' own vctrl and cycle frequencies over the first 250 ns gives 2.0 ns and 4.0 ns
at tt (2.20 and 4.5 ns from the bench) and 2.75 and 5.5 ns at ss (2.89 and 6.4 ns), so the small
step reads about 10 % more lag than the loop's large swing sees. Rerunning the ss model with the
loop's own port gives an overshoot of 20.8 % but a ringing of 5.24 MHz, so the ringing miss at ss
does not come from the port. The step's first shares differ instead: at ss vctrl reaches 0.71 V
after the first share on transistors and 0.84 V in the model, and 0.83 against 1.02 V one period
later, while at tt the first share gives 0.81 against 0.88 V. The model's detector and share are
fitted to the mssf_pole deck's small step, and at ss they overstate the response to a lag 0.9 ns
past quadrature. We have not taken that apart further.

With the port and the curve the model bench's peaking row reads 1.21, 1.42 and 1.58 dB at tt, ss
and ff (`signoff sim signoff/reissuesynth.toml model`, commit 04d5294, schematic), against 0.01 to
0.22 dB before, still under the transistor steps' implied 1.8 to 2.1 dB. bandwidth_high at ff rose
from 10.54 to 11.68 MHz with it.

## The rebuilt ring: ringing from a second-order fit

With the rebuilt ring (two starve pairs a stage, K_VCO/f 22 % lower, a tuning port of 0.2 to
0.25 ns and 150 to 360 MHz) lock_int overshoots by 3.3 to 8.9 %. At ff the lag passes its settled
value by 3.3 % and comes back along a slow tail, so its second crossing of the settled value came
from the tail, and the two crossings read 1.26 MHz on transistors against 3.8 to 4.0 MHz in the
model. The implied bandwidth of 1.79 MHz at ff followed from that and meant nothing.

ringing_mhz and model_ringing_mhz are now the damped frequency of a second-order fit over the first
300 ns from the step. The lag less its settled value, as a share of the step, is fitted as
c + exp(−r ω t)(a cos ω t + b sin ω t), with the settled value c, a and b solved by least squares
at each ω and decay ratio r, over a grid and then a local search. Transistors and model are read
the same way. The fit raises when the lag never passes its settled value, when the best ω or r
sits at the edge of what the window can tell (half a ringing period in 300 ns, four samples a
period, r from 0.02 to 3), and when its rms misfit exceeds 5 % of the step. On synthetic
second-order responses at 3, 10 and 25 % overshoot and 3 to 6 MHz it returns the frequency within
0.1 %, within 4 % with a tail of 3 % of the step on 400 ns, a 25 MHz ripple of 2 % of the step, or
both, and a factor of 2 in frequency within 1 %. On the runs below the misfit is 0.2 to 0.5 % of
the step.

Both methods on the same runs (`signoff sim signoff/reissuesynth.toml lock_int --corner tt`, ss
and ff, commit 894dbc3 with the model changes of the next section, schematic):

| Figure | tt | ss | ff |
|---|---|---|---|
| overshoot_pct, model_overshoot_pct | 7.37, 6.53 | 8.90, 6.42 | 3.32, 3.06 |
| ringing, first two crossings, transistors and model (MHz) | 4.62, 4.18 | 4.70, 4.53 | 1.26, 3.99 |
| implied bandwidth from the crossings, transistors and model (MHz) | 6.58, 5.93 | 6.74, 6.44 | 1.79, 5.66 |
| ringing_mhz, model_ringing_mhz, second-order fit (MHz) | 5.66, 5.49 | 4.95, 5.15 | 5.65, 5.53 |
| implied_bandwidth_mhz, model's, from the fit (MHz) | 8.06, 7.80 | 7.09, 7.32 | 8.01, 7.85 |
| ringing_diff_pct, crossings and fit | 9.5, 3.0 | 3.6, 4.1 | 217, 2.2 |

Before the model changes (the lock_int runs of main at 466dab0, of which we reran ss) the
crossings gave 4.62 against 4.31 MHz at tt, 4.70 against 4.47 at ss and 1.26 against 3.84 at ff,
a ringing_diff_pct of 6.7, 4.9 and 203.5. On the ss run of main the fit gives 4.95 MHz on transistors against 5.77 in main's model,
16.6 %, so the new measure would have failed main's model at ss.

## The rebuilt ring: the model's first periods

On main, model_agreement missed at ss (21.8 % against 20, lock_int at ss, schematic). Period by
period, the model's first share took vctrl to 0.95 V against 0.75 V on transistors, and 1.08
against 0.87 V one period later, so its lag came back too fast and undershot its settled value
least. Two things in the model were behind it.

The detector answered a large lag too strongly. Its τ, XOR delay and share are fitted to the
mssf_pole run's 100 ps step, and any drive swing with a matching delay fits that step equally
well. A hand run of the same deck at ss with the taps stepped 1 ns past quadrature moved vctrl to
0.766 V after the first share, where the twin fitted rail to rail gave 0.954 V. The fit's pole run
now goes on with such a step, and the fit takes the drive swing (the new key drive_v) whose twin
best follows vctrl over the first four periods after it (doc "Loop model", section "Detector
characteristic"). The centre, K_PD and pole stay within 1 % of the small step's.

The tuning port had a slow part that one pole could not carry. The loop's own cycle frequencies at
ss, against the static curve at each period's mean vctrl, ran 1.1e-3 above it as vctrl fell
(period 7) and 1.7e-3 below it as vctrl rose (period 1), which a port of 0.2 ns and 1.07 ns does
not give. The ring bench's own ±20 mV steps show the same: a delay and two poles fit them with
1.1 % rms misfit against 2.6 % for one pole, with 12 % of the step through a pole near 12 MHz. The
model's port now has that slow part (tune_slow_pole_hz, tune_slow_share), fitted to the same runs
(doc "Loop model", section "Ring").

| Fit, lock_int | tt | ss | ff |
|---|---|---|---|
| drive_v (vdd) | 1.047 V (1.80) | 1.062 V (1.71) | 1.89 V (1.89) |
| vctrl after the large step, pole run (mV) | +309, +413, +467, +500 | +252, +377, +457, +506 | +311, +434, +484, +505 |
| the same, twin at drive_v (mV) | +298, +422, +473, +494 | +278, +399, +452, +476 | +327, +456, +507, +527 |
| tune_delay_ns, tune_pole_mhz | 0.34, 419 | 0.38, 245 | 0.29, 514 |
| tune_slow_pole_mhz, tune_slow_share_pct | 7.8, 11.6 | 12.2, 12.3 | 18.1, 8.3 |
| one pole: delay (ns), pole (MHz), misfit (%) | 0.26, 272, 2.8 | 0.20, 148, 2.6 | 0.24, 361, 2.0 |
| two poles: misfit (%) | 1.0 | 1.1 | 1.2 |

At ff the search ends at vdd, since the rail-to-rail twin already follows the large step best
there.

| Figure, lock_int | tt | ss | ff |
|---|---|---|---|
| agreement_pct, main | 10.9 | **21.8** | 1.3 |
| agreement_pct, now | 2.15 | 7.89 | 0.81 |
| overshoot_diff_pts, main | 2.67 | 2.95 | 1.04 |
| overshoot_diff_pts, now | 0.84 | 2.48 | 0.26 |
| lock_lag_ns, model_settled_lag_ns | 2.520, 2.499 | 2.536, 2.515 | 2.575, 2.572 |

The figures of "now" are from the runs at commit 894dbc3 named above.

We reran the model alone on the preset and first lag of the ss run at commit b4a820f, with each
change taken out of that run's fit. Main's fit (rail-to-rail twin, one pole) gives 21.8 % again. The swing alone gives
9.9 % and an overshoot of 4.84 % against 8.90 (4.1 points apart), and the slow part alone gives
20.3 % and 7.76 % (1.1 points), since it leaves the first share at 0.95 V. Both give 7.9 % and
6.40 %, with the first share at 0.79 V against 0.75 V. The rest of the overshoot gap at ss is the
model's settled lag, 21 ps earlier than the transistors', which counts that much less of the same
trough as overshoot. The detector's centre in the loop sits below the pole deck's, whose taps are
ideal sources, and that static offset is not in the model.

lock_frac read its response from the first edge after closing, where the transistors' vctrl had
already taken the first share (0.81 V at tt), while the model's first period was still at the
preset (0.42 V), so the model ran one share behind. With the changes above lock_frac's agreement
at tt rose from 20.0 % on main to 21.5 % for that reason (`signoff sim ... lock_frac --corner
tt`, commit b4a820f, schematic). It now reads the response from the last edge before closing, as
lock_int does, and the model's modulator is held in reset past that period's falling edge, as the
deck's is until the loop closes, so the words of both reach the centre tap on the same edges. The
modulator's onset moves to the sixth edge with it. The same lock_frac run then gives an agreement
of 8.58 % (commit 6ae718e), and 8.59 % at commit 894dbc3, with a vctrl ripple of 78.3 mV on
transistors against 76.9 mV in the model. Its phase_step_ns now reads 1.37 ns and its overshoot 11.3 %, from the earlier edge, which
still carries the reset modulus's ramp of a quarter cycle a period. Neither is a damping measure.
The lag's own offset is larger in fractional mode. The model settles 136 ps earlier than the
transistors at tt (2.242 against 2.378 ns), against 21 ps in lock_int, and that offset accounts for
much of what is left of the 8.58 %.

The two models part in fractional mode. On the lock_frac run of commit 6ae718e, the model with main's
rail-to-rail detector and the slow part of the port gives 2.0 %, and with drive_v at 1.15, 1.3
and 1.5 V it gives 6.4, 4.3 and 2.0 %, while lock_int at ss needs a swing near the fitted one
(13.2 % at 1.15 V, 19.2 % at 1.3 V). A lower swing with a longer XOR delay leaves the sampled
characteristic the same exponential up to a lag where the XOR edges fall past ph1, and flat from
there, while the transistors' characteristic bends over more gradually. We kept the swing that
the large step gives, since it meets both with margin. The model bench at tt (`signoff sim
signoff/reissuesynth.toml model --corner tt`, commit 894dbc3, schematic) gives bw_low_mhz 5.67,
bw_high_mhz 6.63, peaking_db 0 and jitter_ps 17.0 (estimate). Its own fit, turned back into main's
detector and port and run on the model binary alone, gives 5.61, 6.80, 0 and 17.2, so the
bandwidth at 10.25 moves from 6.80 to 5.73 MHz with the change.
