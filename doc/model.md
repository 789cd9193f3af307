# Loop model

The loop model is an event-driven simulator of the whole synthesizer loop, written in C++17 around
synth_ctrl as Verilator builds it from `rtl/`. The analog blocks are replaced by their fitted
behaviour: the ring integrates its phase from vctrl, the divider and the delay line count
oscillator edges, the XORs and the combiner drive the sum node, and the sampling filter is solved
as the piecewise-exponential circuit that it is. Every parameter comes from a fit file that the
model bench writes at each corner from ngspice runs of the blocks, so a figure of the model is a
model figure at that corner, never a transistor one. The model covers what a transistor run cannot
afford, such as cold starts, long jitter records, loss of reference and holdover.

`make model` builds `build/model/synth_model` and the block tests `build/model/test_loop`. The
sources are in `model/`, and `model/measure.*` holds the measurements (PSD, jitter, response,
spur, XOR margin) that the cases call.

    build/model/synth_model --fit FILE [--fit2 FILE --ramp-us T] [--seed N] [--trace CSV] CASE [key=value ...]

The binary prints `name = value` lines and `#` comments, and it exits non-zero with a message on
any error. It never prints a figure that it could not measure.

## Events

Time is a double in seconds. The simulator keeps one queue of timed events (refin and ref edges,
ph1 and ph2 edges, fbdiv edges, XOR input changes, PCLK edges and probes), ordered by time and then
by the order in which they were scheduled. The oscillator's next rising edge is not queued. It is
computed from the ring's phase whenever it is needed, because every change of vctrl or of the band
moves it. Between events nothing changes except the ring's phase and the sampling filter's nodes,
and both are solved exactly over each interval.

synth_ctrl is evaluated at every edge of its clocks (ref, fbdiv and PCLK) and whenever rst_n
changes. The slow inputs (rcslow, vchi, vclo and cnt) are written when they change and are seen at
the next evaluation, which is what their flops do. Each evaluation's outputs are compared with the
last ones, and a change of pd, preset, hold, trim, range or cap acts at that instant.

Verilator starts every flop at zero, reset synchronizers included, so their outputs would never
fall and the asynchronous resets would never fire. We therefore clock every domain three times
with rst_n high before asserting it. Reset is released at t = 0, which is the time origin of every
case.

## Blocks

### Reference and refdcc

refin has period T = 1/fref_hz and its own duty (the `duty` key, 0.5 by default). refdcc
regenerates ref from refin's rising edge alone. ref rises refdcc_delay_s after refin and stays
high for the corrected duty times T, interpolated linearly in the refdcc table. An input duty
outside the table is an error. Since refin's falling edge is never used, a refin that stops high
or low leaves ref low in both cases once its last high phase ends.

### Ring

The ring's frequency at band (r, c) and control voltage v is

    f = band_hz[r][c] · (1 + k1[r] (v − vmid) + k2[r] (v − vmid)²)

with k1 = kvco_rel and k2 = kvco_curv, for v from vlo to vhi. The phase φ (in cycles) grows at f
between events, and a rising edge comes each time φ reaches a whole cycle. A change of f keeps the
phase reached. vctrl is constant between the filter's events, except while hold is set, when it
droops at droop_v_per_s. The droop is applied once per oscillator cycle, which at 5.6 V/s moves
vctrl by a few nanovolts a cycle. pd high stops the ring, and when pd falls it starts at the band's
frequency with φ = 0.

The v that sets f is not vctrl itself but the output of the tuning port, a pure delay
tune_delay_s followed by two poles in parallel. The share tune_slow_share of the step passes
through a slow pole at tune_slow_pole_hz and the rest through a fast one at tune_pole_hz:

    v(t) = (1 − a) · P_fast[vctrl(t − t_d)] + a · P_slow[vctrl(t − t_d)]

with a = tune_slow_share and P a first-order lag. The fast part follows vctrl within about a
nanosecond. The slow part settles over 9 to 20 ns (7.8 to 18 MHz) and carries 8 to 12 % of the
step in the lock_int fits at tt, ss and ff. We have not traced it to a node of the ring. The
model keeps the history of vctrl's changes and reads the port's output
halfway through each cycle. The frequency is set again at every rising edge and at every change
of vctrl, so between those points it holds, and the error is of second order in the cycle over
the fast pole's time constant (about 1 ns against 0.7 ns). When the ring starts, the port starts
settled at vctrl. A fit without the slow keys has a port of one pole.

A phase step drives v well past the window (a 1 ns step at tt takes it from 0.46 to 0.93 V),
where the V-to-I pair runs out of tail current and the ring's gain falls from 7.6 %/V at vmid to
about 1 %/V at 0.95 V. Outside the window the frequency at the window's nearer edge is therefore
scaled by the measured static curve C(v) of tune_curve_v and tune_curve_rel, interpolated linearly
and held flat past its ends:

    f(v) = f(vhi) · C(v)/C(vhi) above vhi, and f(vlo) · C(v)/C(vlo) below vlo

The ring bench and both fits measure the port with the same function (`bench/ring/tuning_port.py`).
The ring runs at one band and vctrl, and after 60 ns the vctrl source steps by +20 mV in one run
and by −20 mV in a second, each for 50 ns with a 10 ps step. The frequency of every whole cycle is
taken from the rising edges, and half the difference of the two runs, cycle by cycle, is the
response. The difference removes the ring's own drift after its start and the even part of its
tuning curve. The ring bench fits a delay and one pole, averaged over each cycle as the cycle
frequency averages it, by a grid search over the delay and the time constant with the gain solved
at each point. It fails when the frequency moves against the step, when the rms misfit exceeds 8 %
of the step, when the time constant is too long for the run, or when the runs differ before the
step. The model's fits fit the same response again with a delay and two poles
(`fit_two_poles` in `bench/model/fit.py`). The delay is searched up to the one-pole fit's delay
and time constant together, the fast time constant from 20 ps to twice the one pole's (0.5 ns at
least) and the slow one from 2 ns to half the run, on grids with both shares solved at each
point. The slow part is the smaller share, so a port of one slow pole stays whole. The fit fails
when either share would move the frequency against the step, and when two poles leave more than
0.5 % of the step above the one-pole fit's misfit. At ss (lock_int's fit, range 3, cap 87,
0.482 V) one pole leaves 2.6 % of the step as misfit with 0.20 ns and 148 MHz, and two poles
leave 1.1 % with 0.38 ns, 245 MHz and 12 % at 12.2 MHz.
The band runs of the static curve are the preset finder's, at 0.1 to 1.2 V in 0.1 V steps, and
the curve must not fall by more than 2e-4 between neighbours. In the tt fit of lock_int (range 1,
cap 82, 0.447 V) one pole gives 0.26 ns and 272 MHz with 2.8 % misfit, and two poles give
0.34 ns, 419 MHz and 11.6 % at 7.8 MHz with 1.0 %. In a run of the ring alone
at tt (range 2, cap 128, vmid) the cycle right after the step moved 11 % of the way against it, a
feedthrough too short to matter to the loop, which the fit leaves as misfit. The two step runs
took 3.3 CPU seconds and the curve's band runs 3.6 there, on the machine where the lock runs of
the README took 1.3 to 1.6 CPU minutes for their closed-loop decks.

Ring noise acts per cycle. The fit gives it as the one-sided spectrum S_y of the ring's
fractional frequency on a grid from 10 kHz to 10 MHz (ring_fm_hz), in two parts: the stages' own
devices (ring_fm_local_sy) and the devices whose noise reaches all three stages together
(ring_fm_shared_sy). Since L(f) = f0² S_y(f)/(2 f²), S_y is the same at every carrier, and the
model injects the sum of the two parts as it stands.

The sum is fitted with non-negative weights on a white part and on first-order processes, two
per decade with corners from 1 kHz to 100 MHz, every grid point weighed by its relative error. A
process of variance s² and corner f_c has S_y = 4 s² ω_c/(ω_c² + (2πf)²). A spectrum that the
fit misses by more than 1 dB at any grid point stops the run.

| Part | In the model |
|---|---|
| white FM | each edge is delayed by an independent normal amount with variance S_y/(2f), f the cycle's nominal frequency |
| first-order processes | the frequency is multiplied by 1 + y, y the sum of the processes, each updated every cycle |

Above 10 MHz the spectrum follows the fitted sum, which the grid no longer pins down. The loop
passes the ring's noise there almost unchanged, but S_y/f² is small by then. Each noise source
has its own stream, seeded from `--seed`, so turning one source off leaves the others' draws
unchanged.

### Ring noise estimate

bench/model/noise.py takes the ring's impulse sensitivity from 40 charge kicks in one transient
and runs .noise from 10 kHz to 10 MHz, five points a decade, at 24 bias points of the cycle. A
stage's own devices are found by nets. From each stage output the netlist is walked through the
channels of the devices on it (a transistor's drain and source, both ends of a capacitor or
resistor), and every stage advances one device at a time. The walk stops at the ring's ports and
at any net that two stages reach in the same step, so each stage keeps its output and the nodes
between its starve devices and its switches, while a rail or bias that the stages share stays
shared. A device with any terminal on a stage's own nets is that stage's. Every other device of
the ring and of the bias cell is shared, and it reaches the stages through the gates of their
devices and through the channels of those devices that no stage drives. The bench injects into
each such net in turn to find its gain, so a ring with other bias nets needs no change to the
bench.

| Part | How its frequency noise is found |
|---|---|
| stages' own | noise current into the held stage output, flicker weighted by the ISF's mean and the rest, read at 100 MHz, by its rms, times three |
| shared | noise on the nets outside the stages that the stage devices hang on (today the starve gates), times each net's frequency gain from the ISF, scaled to the band runs' K_VCO |

The model bench judges the ring by two rows. ring_pn_dbc is the free-running ring's L(1 MHz),
scaled to a 1 GHz carrier. shared_jitter_max_ps is the largest jitter of a single shared device
through the closed loop at 10.25, integrated from 10 kHz to 50 MHz as the jitter row is. It is
computed from the device's S_y times |1 − H(f)|², where H comes from the model's own step
response at 10.25, the run behind the bandwidth rows, and S_y is held at its 10 MHz level above
the grid. The bench's log names the largest shared devices, and ring_jitter.csv lists them all.

### Divider

The divider counts oscillator rising edges. A cycle of length L ends on its L-th edge, which
launches fbdiv's rising edge mmd_delay_s later and starts the next cycle. fbdiv falls
mmd_delay_s after the half-th edge of the cycle, with half[2:0] read on the launching edge.

mod[3:0] is sampled once a cycle, on the edge that mmd_load_edge names, and the sampled word sets
the length of the cycle that the next launching edge starts. A positive mmd_load_edge k counts
from fbdiv's rise (k = 1 is the first edge after the launching edge). Zero or a negative k counts
back from the edge that ends the cycle, so k = 0 is that edge and k = −1 the edge before it. The
divider in `spice/mmd.spice` retimes mod on the edge before its load edge, which is k = −1 (as in
the mmd_retime bench, whose retiming edge is the clock edge just before each load edge). A load
edge that falls outside a cycle, a word outside 7 to 15 and a high time that does not fit its
cycle are errors.

### Delay line

On every oscillator rising edge the line samples fbdiv as it was dline_setup_s before the edge.
A negative setup time reads fbdiv after the edge. The fitted one is negative, because the line's
flops capture on the oscillator's falling edge and the fit counts from the rising edge before it.
The sample then waits for its own event, by which time any change of fbdiv up to it is known, and a
tap that would move before its own sample is an error. With s_n the sample at edge n and M = unit + 8,

| Tap | tapen high | tapen low |
|---|---|---|
| tap0 | s_n | s_(n−M) |
| tap1 | s_(n−M) | s_(n−M) |
| tap2 | s_(n−2M) | s_(n−M) |

so tap0 retimes fbdiv, the centre follows by M cycles and the outer tap by 2M, and with tapen low
the outer XORs take the centre tap, as the muxes in front of the tap flops do. A tap that changes
at edge n moves dline_rise_s (rising) or dline_fall_s (falling) later, plus a normal error of
edge_jitter_s rms when the edge noise is on.

### Clock phases

nonov makes ph1 and ph2 from ref:

| Phase | Rises | Falls |
|---|---|---|
| ph1 | ref rise + nonov_delay_s + nonov_gap_s | ref fall + nonov_delay_s |
| ph2 | ref fall + nonov_delay_s + nonov_gap_s | next ref rise + nonov_delay_s |

ph2 stays low while hold is set. If hold falls while ref is low, ph2 rises nonov_delay_s later.

### XORs, combiner and sampling filter

Each XOR sees ref and its tap xor_delay_s late, and the combiner's drive is

    D(t) = V_D · Σ_k w_k · (ref(t − d) ⊕ tap_k(t − d))

with d = xor_delay_s, w_k the weights and V_D = drive_v, the drive's swing. D is piecewise
constant, and the three capacitor nodes follow it exactly:

| Interval or event | C0 (sum) | C1 (V1) | C2 (vctrl) |
|---|---|---|---|
| S1 open | V0 → D with τ0 = c τ | holds | holds |
| ph1 rises | V0, V1 ← c V0 + (1 − c) V1 | (shared) | holds |
| during ph1 | V0 = V1 → D with τ | (together) | holds |
| ph1 falls | follows D alone again | holds V1, plus detector_noise_v | holds |
| ph2 rises | | V1 ← vctrl | vctrl ← z vctrl + (1 − z) V1, plus hold_noise_v |
| preset high | | vmid | vmid |
| hold high | | | droops |

Here c = c0_share, z = share_z and τ = tau_s · trim_law[trim]. The sharing in ph2 is taken as
complete at the start of ph2, which is where vctrl and the ring's frequency change. While preset
is high S1 stays open and C1 and C2 are tied to vmid, so the loop is open. "→ D with τ" means
V ← D + (V − D) exp(−Δt/τ) over each interval.

### Comparators, replica and counter

The window comparators decide at ph1's rising edge, where the mssf's clocked comparators are:
vchi = vctrl > vhi and vclo = vctrl < vlo. rccal decides at ph2's rising edge, from the trim code
in use during the ph1 just ended: rcslow = 1 when trim_law[trim] > rccal_threshold. The
sequencer takes all three on the next rising edge of ref. vcocnt passes cnten through two
oscillator flops and counts the edges while the second one is high, so the count equals the edges
between the two cnten edges. cntclr high holds it at zero, and the count wraps at 12 bits.

### Logic

The full cases run synth_ctrl from `rtl/` with its APB port on a 50 MHz PCLK. A write takes three
PCLK cycles (setup, access and idle), with the bus changed on PCLK's falling edges. A cold start
writes NINT, FRACTION and then CONTROL (ENABLE, and DITHER if asked). Writing NINT first restarts
the search once more, which costs nothing since ENABLE comes last.

The preset case mirrors the transistor loop run (`bench/loop/run.py`), so it drives the codes
directly and takes mod from `rtl/mash11.sv` alone, Verilated a second time under its own prefix
(`Vmash11`). mash11 is held in reset until t = 0, and for `release_falls` falling edges of ref
after it (0 by default), and mod is its falling-edge register, with no second register as
synth_ctrl adds. S2 is held open until t = 0 alone. The lock benches compare the model from the
deck's last reference edge before the loop closes, whose sample the first share passes on, and
the deck's modulator leaves reset as the loop closes, after that period's falling edge, so they
pass release_falls = 1.

## Detector characteristic

With every tap at one lag the sampled detector has a closed form, which the block tests check.
Take ref high for T/2 and every tap high for T/2 from its lag ℓ_k, ph1 from s = n + g to
e = T/2 + n (n = nonov_delay_s, g = nonov_gap_s, P = e − s), c = c0_share and τ0 = c τ. Then

    γ = exp(−P/τ),  α = exp(−(T/2 + g)/τ0),  u = exp(−(s − d)/τ0)
    δ = V_D Σ w_k [exp(−(e − ℓ_k − d)/τ) − γ]
    β = V_D Σ w_k [(1 − exp(−ℓ_k/τ0)) exp(−(T/2 − ℓ_k)/τ0) u + 1 − u]
    V1 = (γ c β + δ) / (1 − γ (1 − c + c α))

where δ is what ph1 adds from zero, β is what C0 collects while S1 is open, and the denominator is
the memory that C1 and C0 carry from one ph1 to the next. It holds for n ≤ d ≤ s and
s < ℓ_k + d < e, which keeps every XOR edge of the sampled half inside ph1. The slope is
positive, so a later tap raises V1 and vctrl, the ring speeds up and the tap comes earlier again.
Once S2 shares, the per-period pole of vctrl is

    z_eff = z + (1 − z)(1 − c) γ

since C1 starts each ph1 at the shared value. α is below 1e-13 for the usual τ0, so the second
pole is negligible.

For example, with T = 10 ns, V_D = 1.8 V, τ = 1 ns, d = 0.3 ns, n = 0.15 ns, g = 0.2 ns,
c = 1/7, z = 0.4 and the Kaiser weights (the block tests' fit), V1 is 49.3 mV at ℓ = 1.5 ns,
158.6 mV at 2.5 ns and 455.7 mV at 3.5 ns, the slope at 2.5 ns is 0.174 V/ns, and z_eff is
0.40423.

Every run first checks the detector against the fit. It replays the mssf_pole bench's schedule on
the model (ref at 50 %, every tap a quarter period behind, preset released at 39 ns, a 100 ps tap
step at period 30, vctrl read 4.5 ns into each period, the pole regressed on 15 samples after the
step) at tau_s, and it fails unless the centre is within 1 mV of centre_v, K_PD within 2 % of
kpd_v_per_s and the pole within 0.01 of pole_z. A detector that disagrees with the fit that made
it would make every loop figure wrong, so it is never run.

The fit (`fit_detector` in `bench/model/fit.py`) finds τ, d and z so that the same schedule gives
the pole run's centre, K_PD and pole within 1 %. Those three figures come from a 100 ps step, and
they leave the drive's swing free: a lower V_D with a longer d gives the same small step. A lock
run's 1 ns step does not, because the later the XOR edges fall in ph1, the less the exponential
after them can grow. So the pole run goes on after the small step with a step of the taps to 1 ns
past quadrature, and drive_v is the swing, searched from 0.3 vdd to vdd by golden section with τ,
d and z fitted again at each swing, whose twin follows vctrl over the first four periods after
that step with the least squared misfit. At ss (lock_int's fit, trim code 16) the pole run moves
vctrl by +252, +377, +457 and +506 mV in those periods. Driven rail to rail the twin gave about
+470 mV in the first, and the lock run's first share was 0.95 V in the model against 0.75 V on
transistors. With drive_v = 1.06 V (d = 1.95 ns) the twin gives +278, +399, +452 and +476 mV.
The centre, K_PD and pole are unchanged, so the small-signal loop is the same.

## Parameters

Every key is one line of the fit file. bench/model/fit.py writes every key but the noise keys and
bench/model/noise.py writes those. The model fails on an unknown key, a repeated key, a value that
does not parse, a list of the wrong length and on any missing key, with three exceptions. A
missing noise key fails only a run whose noise needs it. The lock benches fit the gain of their
preset's range alone and no droop, so a range without kvco_rel and kvco_curv fails only when the
ring enters it, and a missing droop_v_per_s fails only when hold is set.

| Key | Unit | Meaning | Fitted from |
|---|---|---|---|
| corner | word | corner name | the corner run |
| vdd | V | supply | the corner run |
| temp_c | °C | temperature | the corner run |
| fref_hz | Hz | reference frequency | bench setting |
| vmid, vlo, vhi | V | preset level and comparator thresholds | bias levels in the ring band runs |
| band_hz.0 to band_hz.3 | Hz | 256 band frequencies per range at vmid | ring sweep at vmid |
| kvco_rel.0 to kvco_rel.3 | 1/V | k1 per range | ring band runs at vlo, vmid and vhi |
| kvco_curv.0 to kvco_curv.3 | 1/V² | k2 per range | ring band runs at vlo, vmid and vhi |
| tune_delay_s | s | delay of the tuning port | ±20 mV vctrl steps at one band (the preset's, or the one nearest 1 GHz at vmid) |
| tune_pole_hz | Hz | fast pole of the tuning port | the same runs, a delay and two poles |
| tune_slow_pole_hz, tune_slow_share | Hz, | slow pole of the tuning port and its share of the step (both optional, 0 by default) | the same runs, a delay and two poles |
| tune_curve_v, tune_curve_rel | V, | 12 points of the static curve, f over f at the steps' vctrl, not falling | band runs of the same band |
| mmd_delay_s | s | launching edge to fbdiv's edges | delay runs |
| mmd_load_edge | integer | edge that samples mod (see Divider) | delay runs |
| dline_setup_s | s | fbdiv lead that a tap takes on that edge | delay runs |
| dline_rise_s, dline_fall_s | s | oscillator edge to a tap's rising or falling edge | delay runs |
| xor_delay_s | s | effective XOR path delay | mssf_pole run |
| weights | | combiner weights of tap0, tap1, tap2, summing to 1 | mssf_pole run |
| drive_v | V | swing of the combiner's drive, at most vdd (optional, vdd by default) | mssf_pole run, first periods after a step to 1 ns past quadrature |
| tau_s | s | R_eq (C0 + C1) at trim_code | mssf_pole run |
| c0_share | | C0/(C0 + C1) | mssf_pole run |
| share_z | | C2/(C1 + C2) | mssf_pole run |
| nonov_delay_s, nonov_gap_s | s | phase delay and non-overlap | delay runs |
| kpd_v_per_s, centre_v, pole_z | V/s, V, | the figures the detector fit matched | mssf_pole run |
| trim_code | integer | trim found by the replica's search | rccal search |
| trim_law | | 64 values of τ(code)/τ(trim_code), rising | rccal search |
| rccal_threshold | | rcslow = 1 above this trim_law value | rccal search |
| refdcc_delay_s | s | refin rise to ref rise | refdcc runs |
| refdcc_duty_in, refdcc_duty_out | | corrected duty for five input duties | refdcc runs |
| droop_v_per_s | V/s | vctrl slope while hold is set | droop run |
| ring_fm_hz | Hz | rising grid of the ring's noise spectrum, 13 points or more | noise runs |
| ring_fm_local_sy, ring_fm_shared_sy | 1/Hz | S_y of the stages' own and of the shared devices, one value per grid point | noise runs |
| detector_noise_v | V | rms added to V1 at each ph1 end | noise runs |
| hold_noise_v | V | rms added to vctrl at each share | noise runs |
| edge_jitter_s | s | rms jitter of each tap edge | noise runs |

With `--fit2` and `--ramp-us` every numeric parameter moves linearly from the first fit to the
second over the ramp, updated at each rising edge of ref, except the ring's noise spectrum,
which stays the first fit's. τ is blended per trim code in seconds
(tau_s · trim_law), so two fits with different trim codes still agree on the τ that a frozen
code gives. mmd_load_edge must be the same in both.

`tests/cases/model/fit_tt_design.txt` is a fit written by hand from the design values and the
recorded tt figures, for the tests only. It is not a corner fit, and no figure made with it
describes the circuit.

## Cases

Every case takes `ratio=` (rounded to the nearest 2^-16) or `n_int=` and `frac=`, and `duty=`
(refin's duty), `dither=` and `noise=` (all, none, or a list of ring, detector, hold and edges).
noise is none by default except in the jitter case, where it is all. A lock is the rise of
synth_ctrl's locked pin, and every case that needs one fails when calfail comes first, when no
lock comes within `timeout_us` (20 µs), or when locked falls or lol rises during its record.

| Case | What it runs | Prints |
|---|---|---|
| coldstart | reset release at t = 0, the APB writes, the whole sequence until locked or calfail | lock_us (reset release to locked, only when locked), calfail, trim, range, cap |
| bandwidth | cold start, `settle_us` (3 µs), then refin later by `step_s` (50 ps) from one edge on, for `response_periods` (1000) periods | bw_mhz, peaking_db |
| jitter | cold start, `settle_us` (5 µs), then `record_periods` (100000) periods | jitter_ps, frac_spur_dbc, xor_margin_ps |
| lor | cold start, `settle_us` (2 µs), refin stopped at `level` (high or low) | lor_periods |
| holdover | as lor, then 10 µs (`hold_us`) from the stop | holdover_pct |
| preset | fixed codes and vctrl, mod from mash11, loop released at t = 0, for `periods` | settled_lag_s, freq_error_ppm |

bandwidth and jitter also take four keys for the porting report, which runs them with the 45 nm
design's filter, modulator and bandwidth. Each key's default is the product, and a run given the
defaults prints exactly what a run without the keys prints.

| Key | Values | Default | Effect |
|---|---|---|---|
| taps | odd, 3 to 35 | 3 | taps of the delay line; a longer line takes Kaiser-Bessel weights with β = 5.724 in place of the fit's three |
| spacing | cycles, thirds | cycles | cycles gives every unit the logic's M cycles, thirds gives N_int, N_int + 1/3, N_int + 2/3 or N_int + 1 cycles for α below 1/6, 1/2, 5/6 and above |
| modulator | mash11, mash111 | mash11 | mash111 replaces synth_ctrl's word by N_int plus a MASH 1-1-1 written in the model |
| loop_gain | above 0 | 1 | multiplies the ring's offset from its band's frequency at vmid, and with it the loop gain |

The β of the longer lines is the one whose outer weight is 1/52.3 of the centre one, which gives
the 35-tap weights printed in "A 2.4-GHz RF Fractional-N Synthesizer With BW = 0.25 fREF" (Kong and
Razavi, IEEE JSSC 2018), Section III-C. The units in thirds follow its Section V-C, where the
units are clocked on the three phases of the ring. A tap whose delay is not a whole number of
cycles moves that many thirds of the present cycle after its edge, so a change of frequency inside
that third is not seen. Each tap keeps one unit from the next, and with tapen low every tap takes
the centre tap. The combiner keeps the fit's R_eq, capacitors and drive, so only the split of the
drive among the taps changes.

The MASH 1-1-1 has three 16-bit accumulators, the first seeded with α/2 as mash11's is, and gives
y = c1 + (c2 − c2[n−1]) + (c3 − 2 c3[n−1] + c3[n−2]) from −3 to +4. It steps on ref's rising
edges from reset release and reaches the divider through two falling-edge registers, as mash11's
word does. It takes the case's ratio from the start, refuses dither and is not frozen on loss of
reference. Its words leave the divider's 7 to 15 below a ratio of 10, and such a run stops with
the divider's error.

The output's time error is taken at every rising edge of the corrected reference, t_j. With φ the
ring's phase in cycles and N the mean ratio (n_int + frac/65536, and half an LSB more with
dither), it is

    x_j = −(φ(t_j) − φ(t_0) − N j) / (N fref)

in seconds, with its mean removed. A positive x_j is an output edge later than the ideal grid.

**bandwidth.** The run with the step and the same run without it are made side by side and are
identical up to the step. Each is sampled at its own corrected-reference edges, and the unit step
response is

    h_j = 1 − (φ_step(t_j + Δ) − φ_plain(t_j)) / (N fref Δ)

which is 0 before the loop acts and 1 once the output has moved by Δ. Sampling both runs on one
grid would leave the modulator's ripple times Δ in the difference, a line at fREF/4 that the
response measurement would read as peaking. bw_mhz and peaking_db are the −3 dB frequency and the
largest gain of the response's spectrum (measure::closed_loop).

**jitter.** jitter_ps is the integral of x's PSD from 10 kHz to 50 MHz (measure::jitter_rms_s),
so the record must hold at least 40000 periods. frac_spur_dbc is the largest line in the same band
as a sideband of N fref (measure::spur_dbc). xor_margin_ps is the least, over every period, tap
and edge pair (ref rise to tap rise, ref fall to tap fall), of min(lag, T/2 − lag), from the edges
as the XORs see them (measure::xor_margin_s). With noise=none the figures are the modulator's
residue alone and carry no random jitter. With noise on they are an estimate from the fitted
device noise and are labelled so.

**lor.** refin stops at its next edge of the given level and stays there. lor_periods runs from
that last refin edge to lor's rise, in reference periods. The case fails when lor has not risen
within `limit_periods` (64).

**holdover.** holdover_pct is the largest deviation, over every reference period of the 10 µs
after the stop, of the ring's mean frequency in that period from its mean over the 100 periods
before the stop. The case fails when lor was never flagged.

**preset.** An open run with no reference first finds the centre tap's first rising edge at or
after 0.5 ns + refdcc_delay_s + lag_s, and the closed run then puts the corrected reference's
first rising edge lag_s before it. Up to the first share nothing depends on ref, so the closed run
checks that its first centre-tap edge is the open run's to 1 fs. settled_lag_s is the mean lag of
the next centre-tap edge behind each ref edge over the last `settled_periods` (20), cut to whole
periods of the modulator's pattern, and freq_error_ppm is the size of the ring's frequency error
over the same periods. unit and half default to the logic's choice for the ratio, and a negative
release_falls is an error.

With `--trace` a case writes a CSV. preset writes period, ref_rise_s, tap1_lag_s and vctrl_v,
bandwidth the step response, jitter the PSD by frequency, and the others one row per reference
period with vctrl, V1, the codes and the flags.

## Tests

`tests/test_model_loop.py` runs `build/model/test_loop` and a few cases of the binary with the
design-value fit. The block tests check known answers:

| Case | Known answer |
|---|---|
| oscillator_band_and_gain | a free-running ring at vmid + 0.2 and − 0.15 V gives band (1 + k1 dv + k2 dv²) to 1e-10, alone and in the loop with S2 open, and past vhi a curve that flattens above 0.7 V caps the frequency |
| divider_period_and_high_time | fbdiv and tap0 repeat every mod cycles and stay high half cycles (tap0 plus the fall delay less the rise delay), and the word that sets each cycle is the one on the load edge, for k = −1 and k = 3 |
| taps_lag_m_and_2m | tap1 and tap2 follow tap0 by M and 2M cycles for unit 0 to 4, all three are the centre with tapen low, and tap0 comes 0, 1 or 2 cycles after the launching edge as the setup time asks |
| long_line_units | in a line of 35 taps, tap k follows tap0 by 10 k cycles at unit 2, and by k (10 + 1/3) cycles in thirds whatever the unit, every tap is the centre with tapen low, and an even line, a missing weight and a line longer than its history fail |
| tuning_gain_scales_offset | with the tuning gain at 1, 2 and 0.5 the ring at vmid + 0.2 V runs at band (1 + g (k1 dv + k2 dv²)) to 1e-10, and a gain of 0 fails |
| mash_noise_shaping | the order-2 MASH gives mash11's seeded pattern 0, 1, −1, 2, −1, 1, −1, 2 at 0x4000; for five fractions the m-fold running sum of 65536 y − frac, less the seed, is exactly minus the last accumulator (m = 2 and 3), one more sum grows, the mean is the fraction and the output stays within −1 to +2 or −3 to +4, both reached at 12345 |
| detector_characteristic | V1 matches the closed form to 1 nV at three lags and with uneven taps, the slope is positive, the mssf_pole schedule gives the closed form's centre, K_PD and z_eff, and the loop's own event timing gives the same V1 |
| ring_noise_spectrum | a spectrum of white FM, flicker FM and a bias filtered at 30 kHz is fitted within 1 dB on and between its grid points, and a free-running ring at 250 MHz synthesizes it within 1 dB from 10 kHz to 10 MHz, while a spectrum 3 dB higher is told apart; too few points, falling frequencies, a negative level and a zigzag that no sum of processes follows fail |
| tuning_port_step | a vctrl step reaches the port's output after the delay and 1 − 1/e of the way one time constant later, a second change waits for its own delay, the output settles at the last value, and a change out of time order or a read before the committed time fails |
| fit_reader | the design fit reads, and a missing key, an unknown key, a repeated key, a garbled number, a nan, a fractional integer, a short list and unequal weights fail, as do a ring spectrum key left out, one value short, garbled or negative, and a grid that does not rise; a fit with one range's gain and no droop reads, and the ring in another range fails |
| counter_and_duty | the counter counts the edges of its window and wraps at 12 bits, and the duty table interpolates and refuses an input outside it |

Each known answer is tight enough that a doubled τ, a swapped XOR sense, a mirrored slope, swapped
weights or an off-by-one tap fails it. The binary's checks cover the trim and band that a cold
start must find with the design fit, calfail with a replica stuck slow, a jitter of zero at an
integer ratio, the preset's placed lag, and the failures of bad arguments and bad fits.

## Limits of the model

The delay line's flops capture on the oscillator's falling edge, while the model times every tap
from the rising edge with fitted delays. The half period in between is therefore folded into
dline_rise_s, dline_fall_s and dline_setup_s at the fit's frequency, and at other frequencies
every tap moves by the change of half a period. All three taps move together, so the lags and the
loop are unchanged, and only the taps' delay behind the ring edges is off.

The jitter case's 1 ms record holds only about four Welch segments at 10 kHz. With a flicker ring
spectrum (S_y = 1e-7/f) in a tt fit, seeds 1, 2 and 3 put the PSD between 8 and 12 kHz 6.5, 1.6
and 2.6 dB under that spectrum through |1 − H|², and from 100 kHz to 1 MHz within 2.3 dB of it.
In-band flicker of one source is therefore judged by shared_jitter_max_ps, which integrates the
spectrum itself.

The model has no comparator offset, no switch charge injection, no supply or substrate coupling
and no mismatch beyond what the fit's weights hold. Leakage acts only while hold is set, and the
bias levels do not start up but are there when pd falls.
