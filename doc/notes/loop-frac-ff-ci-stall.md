# lock_frac at ff stalled in the clean-clone run

In the clean-clone CI runs of commits 8982f0d and 9a9848e, every loop bench finished in 18 to 27
CPU minutes except lock_frac at ff. In the first its closed-loop deck was still running after 70
CPU minutes and was stopped by hand; in the second signoff stopped it at its 110-minute time-out.
Both runs ended SIGNOFF FAIL on that item.

## What misled

The deck, run by hand from the first run's folder (`ngspice -b loop.sp`), took 15.5 CPU minutes
and locked with 2.3 ppm, also with an empty HOME and OMP_NUM_THREADS=1. That pointed at the
machine's load and the Icarus thread of d_cosim. It was not the cause: with the modulator moved out
of the deck (finding B5 of the design review), the same bench under `signoff sim` at ff had spent 73 CPU
minutes in its closed-loop deck when it was stopped, while lock_int at ff had finished in 31.

## Cause

signoff starts ngspice with its own start-up file (SPICE_USERINIT_DIR, which sets
`ngbehavior=hsa`, `ng_nomodcheck` and others); the runs by hand had none. Under that file, for
this deck, Newton's method, dynamic and true gmin stepping and source stepping all failed on the
closed loop's operating point, and ngspice fell back to a transient operating point
("Transient op started"). That ramp drops every .ic: the run started with vctrl at 0.12 V
instead of the preset 0.51 V, refdcc's output low and the ring in no defined phase, and then ran
from there. Without the file, true gmin stepping converged, which is why the runs by hand were
normal. The same deck with the start-up file, cut into 50 ns segments, had not reached 50 ns
after 13 CPU minutes, against 2.8 without it.

The hard part is refdcc's state, which the closed loop takes from the pre-run in the middle of a
period: without refdcc's .ic, true gmin stepping converged; with only its slow nodes (vctl, avg,
half) source stepping was needed; with all of them every method failed. lock_int at ff had
needed source stepping as well, so the closed loop's operating point was fragile everywhere.

## Fix

Three ways were tried on the failing deck's operating point alone (`tran` of 4 ps, by hand, with
signoff's start-up file):

| Deck | Operating point |
|---|---|
| as it was | every method failed, transient fallback |
| the pre-run's initial solution as a .nodeset on every node of the core | true gmin stepping converged |
| the same .nodeset on the deck of a later run at ff | every method failed, transient fallback |
| rshunt = 1e12 ohm, with or without the .nodeset | dynamic gmin stepping converged |
| rshunt = 1e10 ohm | dynamic gmin stepping converged |

A start from the pre-run's whole state with `uic` was also tried. It ran slowly from the start and
vctrl moved 4 mV in its first nanosecond, so it was not kept.

The loop deck now sets rshunt = 1e12 ohm, which gives every floating node (the TSPC flops' dynamic
nodes, the stacks' inner nodes) a DC path to ground. It draws at most 1.9 pA, which moves a 1 fF
node by under 2 mV/ns and the 1.2 pF of C2 by under 2 mV/ms. The bench now also fails a run whose
log shows the transient fallback, and a run whose vctrl does not start within 1 mV of its preset,
so a run from a wrong start can no longer pass or run on unseen.

## The operating point with power_blocks' meters

With the band bank of units (note on the hot carries) the same fragility came back in the
power_blocks bench at tt, whose deck adds a zero-volt meter in each block's supply: Newton's
method, dynamic and true gmin stepping and source stepping all failed, and the bench stopped on its
transient-fallback check. The power bench, without the meters, converged at the same preset. Run
by hand under signoff's start-up file, the prerun deck converged by Newton's method alone once it
was allowed 500 iterations (`itl1=500`); with 100 more gmin and source steps instead, it still
fell back. The loop deck now sets itl1=500. lock_int at tt, whose operating point had converged
without it, gave the same lock within 0.001 ppm with it (signoff sim on 676a7bb).
