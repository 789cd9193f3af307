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
 ref ──┬──────────────────────────────────────────────┐
       │              ┌─► XOR0 ─ R0 ─┐                  │ nonov ─► ph1 ph2
       │ mmd ─► dline ─┼─► XOR1 ─ R1 ─┼─ sum (C0) ─ S1 ─ C1 ─ S2 ─ C2 = vctrl ─► ring ─► vco
       │  ▲  ▲         └─► XOR2 ─ R2 ─┘                                         ▲          │
       │  │  └─────────────────── vco ◄───────────────────────────────── bias   ├─► outbuf ─► clkout
       │  └── vcocnt ◄── vco                                                              │
       └─► MASH 1-1 (rtl/mash11.sv) ─► mod[3:0] ─► mmd
```

Every block is a hand-written transistor-level SPICE subcircuit in `spice/`, one block per file,
with the reason for each size beside the device. `spice/synth_core.spice` holds only the
instances. The MASH 1-1 modulator is SystemVerilog and runs inside the transistor decks through
ngspice's d_cosim and Icarus. The sequencer, lock detection, loss-of-reference logic, registers,
the loop model and the drawn ring are not built yet (see `signoff/pending`).

## Results

Every figure below is from the schematic (transistor-level SPICE with junction areas and estimated
wire loads, no layout yet) unless it says otherwise, and names the bench and corner that made it.
Every figure in the table below is from the last CI run (`.ci/run` on a clean clone of commit
6bf0f16, started 20:16 on 2026-12-20), which prints them in its sign-off table, except
combiner_matching at ss and ff: the row's ten samples are at typical, so those two figures come
from `signoff sim signoff/reissuesynth.toml combiner --corner ss` (and `ff`) while designing.

| Row | Figure | tt | ss | ff | Limit | Source, run |
|---|---|---|---|---|---|---|
| lock_integer_typical, lock_integer_corners | lock_int.freq_error_ppm | 4.4 | 40.9 | 5.6 | ≤ 100 ppm | transistor loop run, `lock_int` (ratio 10) |
| lock_fractional_typical, lock_fractional_corners | lock_frac.freq_error_ppm | 23.1 | 15.2 | 8.2 | ≤ 100 ppm | transistor loop run, `lock_frac` (ratio 10.25) |
| reference_spur | lock_int.ref_spur_dbc | -69.3 | -62.2 | -77.1 | ≤ -35 dBc | transistor loop run, `lock_int` |
| power | power.total_mw | 8.47 | not run (tt only) | not run (tt only) | ≤ 18 mW (tt) | transistor loop run, `power` (ratio 12) |
| range_low | ring.cover_low_ghz | 0.326 | 0.252 | 0.435 | ≤ 0.8 GHz | schematic, `ring` bench |
| range_high | ring.cover_high_ghz | 1.724 | 1.258 | 2.386 | ≥ 1.2 GHz | schematic, `ring` bench |
| band_overlap | ring.overlap_pct | 61.2 | **4.2 (missed)** | 80.9 | ≥ 15 % | schematic, `ring` bench |
| output_switch | outsw.min_pulse_pct | 48.8 | 49.1 | 47.8 | ≥ 40 % | schematic, `outsw` bench |
| combiner_matching | combiner.weight_error_pct | 0.74 | 0.67 | 0.88 | ≤ 5 % (10 seeds) | schematic, `combiner` bench |

The model rows (bandwidth, peaking, cold start, jitter, XOR slope, loss of reference, holdover),
the model agreement and the logic rows are not met yet and stand in `signoff/pending` with their
reasons.

The configuration adds three rows of the project's own, which CI's sign-off runs:
`mmd_retime_loads` (mmd_retime.wrong_loads = 0 at ss and ff), `dline_delays`
(dline.wrong_delays = 0) and `vcocnt_counts` (vcocnt.count_error_abs = 0). The mssf benches are
run with `signoff sim` only, until the model rows that use their figures exist.

Figures of the project's own design benches (schematic), from `signoff sim` runs at each corner
while designing; the last CI run gave the same mmd_retime figures at ss and ff and the same dline
and vcocnt figures at every corner:

| Bench | Figure | tt | ss | ff |
|---|---|---|---|---|
| mssf_pole | pole_z, pole_mhz | 0.659, 6.65 | 0.740, 4.79 | 0.608, 7.93 |
| mssf_pole | kpd_v_per_ns | 0.401 | 0.428 | 0.333 |
| mssf_pole | centre_v against vmid_v (V) | 0.466 / 0.449 | 0.535 / 0.432 | 0.350 / 0.464 |
| mssf_droop | droop_mv_per_us | 0.0022 | 0.0051 | 0.0027 |
| mmd_retime | wrong_loads (of 60 periods) | 0 | 0 | 0 |
| mmd_retime | setup / hold margin in lock (ns) | 3.93 / 3.36 | 3.83 / 3.47 | 3.99 / 3.30 |
| dline | wrong_delays, tap_skew_ps | 0, 1.02 | 0, 1.20 | 0, 1.03 |
| vcocnt | count_error | 0 | 0 | 0 |

The hold-node droop at ss and 125 °C is 0.05 mV in 10 us against the 0.29 V that holdover allows.
The sampled detector's centre does not follow vmid over the corners (see the design review), so
the loop locks off quadrature at ss and ff until vmid comes from a replica of the combiner.

## Transistor loop run

The lock benches (`bench/loop/run.py`, benches `lock_int`, `lock_frac` and `power`) run the whole
transistor deck: `spice/synth_core.spice` with every block, the MASH 1-1 in d_cosim, ref through
100 ohm with 100 ps edges and clkout loaded with 200 fF. Each run first measures, at its own
corner through the netlist that signoff hands it, the band code and vctrl that give the target
frequency (`bench/ring/preset.py`). A pre-run of 45 ns with the loop held open finds the centre
tap's edges, and ref is then placed so that the centre tap starts 1 ns later than its expected
lock point. The loop closes at 35 ns (the clock generator's hold input is released and the
modulator leaves reset), and the run goes on to 0.6 us. The frequency error is taken over the last
20 reference periods from the oscillator's edges, and the reference spur from the modulation of
those edges at 100 MHz over the last 200 ns.

The deck runs ngspice's KLU solver at the analog truncation tolerance (xtrtol = 7) with a 20 ps
step ceiling. ngspice would otherwise tighten trtol to 1 for the XSPICE bridges, and the runs then
took 40 to 69 CPU minutes at 57 to 85 points per cycle, which stopped a CI run at the bench
time-out. A comparison run at tt follows the earlier setting's phase within 11 ps in every
reference period, and at ff the lock point moves by 26 ps and vctrl by 11 mV (see the note "Loop
decks ran past the bench time-out").

The table records each loop run of the last CI sign-off (`.ci/run` on a clean clone of commit
6bf0f16, started 20:16 on 2026-12-20), with every bench of the configuration sharing the eight
cores, so the wall times are longer than a lone run's. CPU and wall minutes are those of the
closed-loop deck; each bench also spends its first minutes on the preset and the pre-run.

| Run | Points per oscillator cycle | CPU minutes | Wall minutes | Lock lag of the centre tap (ns) | vctrl in lock (V) | Phase step at closing (ns) |
|---|---|---|---|---|---|---|
| lock_int tt | 51 | 19.1 | 33.6 | 2.49 | 0.468 | 0.95 |
| lock_frac tt | 50 | 19.5 | 33.9 | 2.37 | 0.448 | 1.07 |
| power tt | 43 | 19.6 | 34.1 | 2.58 | 0.503 | -0.80 |
| lock_int ss | 51 | 18.9 | 33.2 | 2.16 | 0.420 | 1.29 |
| lock_int ff | 52 | 21.3 | 35.6 | 2.84 | 0.477 | 0.58 |
| lock_frac ss | 50 | 18.6 | 33.4 | 2.24 | 0.470 | 1.20 |
| lock_frac ff | 51 | 22.0 | 35.9 | 2.81 | 0.503 | 0.61 |

Alone on a core a run takes 19 to 22 minutes, so no corner needs the plan's two-run substitute.
That CI run took 44 minutes against the 30-minute aim, with the three ring sweeps (36 to 38
minutes) and the loop benches (39 to 43 minutes, preset and pre-run included) sharing the cores.

At ff the centre tap lags ref by 2.8 ns in lock, 0.3 ns more than quadrature (2.5 ns at tt), as the sampled
detector's centre sits 114 mV below vmid there (see the design review); the loop still locks
with 5.6 and 8.2 ppm.

## Tools and set-up

The project needs `signoff`, the sign-off command of this machine: only `SIGNOFF PASS` on its
last line is signed off, and `SIGNOFF OPEN` means that every failure is on the pending list. It
also uses ngspice (with d_cosim and the Icarus co-simulation library), Icarus Verilog, Python 3
with numpy, pytest and matplotlib, and the SKY130 PDK under `$PDK_ROOT`.

On a fresh machine two commands do all of the set-up:

| Command | What it does |
|---|---|
| `make lock` | installs the Python packages and runs the locked loop at typical (`lock_int` and `lock_frac` at tt), printing their figures |
| `make test` | installs the Python packages and runs the tests (`python3 -m pytest -q tests`) |

`make signoff` runs `signoff run signoff/reissuesynth.toml` whole, as CI does, and `make plots`
redraws the plots in `doc/plots/` from the last tt runs of the ring and lock_frac benches. The
committed lock transient is that of lock_frac at tt in the CI run named under Results, and the
tuning curves come from a `signoff sim signoff/reissuesynth.toml ring --corner tt` run of the
present ring cell.
CI (`.ci/run`) installs what it uses, runs the tests, prints `signoff/pending` and runs
`signoff run` on each configuration in `signoff/`.

## Tree

| Path | Contents |
|---|---|
| `spice/` | one subcircuit per block, and `synth_core.spice` with the instances |
| `rtl/` | the MASH 1-1 modulator and its co-simulation wrapper |
| `bench/` | the benches, one folder each; `bench/bringup/` holds the behavioural bring-up decks, which CI does not run |
| `measure/` | the measurements the benches use, each with tests in `tests/` |
| `signoff/` | the sign-off configuration, the locked limits and the pending list |
| `doc/` | the design review table, the ring's description, design notes and plots |

## Bring-up

The loop was first closed on behavioural blocks and then moved to transistors a step at a time.
All runs are at tt.

| Step | Transistor blocks | Result |
|---|---|---|
| `bench/bringup/behavioural.sp` | none | locks at 10 and 10.25, vctrl 0.450 V |
| `bench/bringup/step1.sp` | xorcomb, nonov, mssf, bias | locks at 10 within 0.3 us, vctrl 0.450 V, 0.99999 GHz |
| `bench/bringup/step2.sp` | also ring | locks at 10 within 0.3 us, vctrl 0.60 V, 0.99963 GHz at 0.6 us |
| lock benches | every block, MASH in d_cosim | see the results above |

The divider and the delay line were not swapped in one at a time. They went in together with
vcocnt and outbuf, in the lock benches. Each failure met on the way is a short note in
`doc/notes/`.
