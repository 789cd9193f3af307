Design review
=============

The plan was broken before any circuit was drawn. Each line below is a fault that could be shown
with a concrete case, the fix we took, and the test or run that guards it. "Now" means the test
exists in this tree and has been run: the Python and Icarus tests run in CI, and so does every
bench that a sign-off row uses (the ``mmd_retime`` bench through the project row
``mmd_retime_loads``, the loop benches through the locked rows). The ``mssf_pole`` and
``mssf_droop`` benches are run with ``signoff sim``; their figures are for the model, which is
not built yet, and CI's sign-off runs them once the model rows that use them exist. "Later" means the test comes with the part it guards
(the model, the logic or the layout), and that part stands in the pending list until then.

Findings on the plan
--------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 22 6

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run
     - Status
   * - 1
     - With R_eq 10 kohm and C1 = C2 = 2 pF, C1 moves only 21% per ph1, so the filter has a slow
       pole near 2 MHz and the bandwidth and peaking rows fail at every corner.
     - blocker
     - C0 + C1 settle within ph1 (R_eq 0.8 kohm, C0 0.4 pF, C1 2.4 pF, C2 3.2 pF). The only pole
       is the C1/C2 share, and K_PD is the slope of the sampled characteristic.
     - ``mssf_pole`` bench fits the per-period pole (its fit has the known answer z = 0.5 at
       11.0 MHz); model bandwidth and peaking rows.
     - now (bench); later (model)
   * - 2
     - At 10.25 with LSB dither the residue is 17 to 22 ps, and from a zero state the modulator
       falls into period 8 with a line at 12.5 MHz (11 to 16 ps), against 15 ps.
     - blocker
     - No dither by default. The first accumulator is seeded with alpha/2 at reset and whenever
       a new fraction takes effect, which gives period 4 at 0x4000.
     - Icarus known-answer test of ``mash11`` (period 4 with the seed, period 8 from zero,
       output only -1 to +2, reseed on a new fraction); model jitter row.
     - now (test); later (model)
   * - 3
     - The ring is high-passed at f_K, not at the loop bandwidth, so L(1 MHz) = -92 dBc/Hz gives
       5.6 to 6.2 ps instead of 4 ps.
     - serious
     - Ring target L(1 MHz) <= -95 dBc/Hz at 1 GHz, f_K raised to 3.3 MHz.
     - Ring noise estimate from the impulse sensitivity function and .noise in the model bench.
     - later
   * - 4
     - At ff the bare ring runs 35% fast and 0.65 GHz becomes 0.88 GHz. An 8-bit bank sized to the
       smallest MIM costs 27 mW.
     - blocker
     - Band code is range[1:0] (coarse current that scales the V-to-I with it) plus cap[7:0], with
       the low bits on one stage as a series pair.
     - ``ring`` bench at every corner in CI (cover_low, cover_high, overlap); ``power`` run.
     - now
   * - 5
     - 16-period counts leave 1.0 to 1.1% of band error against a window of 0.8 to 0.9%, and four
       32-period lock windows take 1.28 us, not 0.6 us.
     - serious
     - 64-period counts per cap bit, then the nearer of the two bracketing codes. Lock detection
       overlaps the tap-enable wait, for 8.2 us in all.
     - Model cold starts at 8.5, 9.5, 9.53 and 10.5 with a random count-gate phase.
     - later
   * - 6
     - A rising-edge modulator changes mod while the divider loads, so the step 1001 to 1100 can
       load as 8 or 13.
     - serious
     - mod is registered on the falling edge of ref, the divider retimes it with its own TSPC
       flop at a fixed point of its cycle and loads at its output edge.
     - ``mmd_retime`` bench sweeps the ref-to-fbdiv offset over 0 to 4 ns with 9, 11, 9, 12 and
       counts wrong loads, held to 0 at ss and ff by the project row ``mmd_retime_loads``; model
       check of the divider's counts.
     - now (bench); later (model)
   * - 7
     - In fractional lock the fbdiv edges straddle the ref-domain toggle, so a naive monitor reads
       no change for many cycles, flags loss of reference and freezes mod.
     - blocker
     - A 2-bit Gray count of ref sampled on fbdiv's falling edge; lock detection counts fbdiv in
       its own domain with a Gray readout.
     - Logic bench sweeping the fbdiv-to-ref offset at 8.505, 10.25 and 10.5.
     - later
   * - 8
     - A fixed high time of floor(N_int/2) cycles puts each edge pair up to 0.375 T_osc off centre.
     - minor
     - half = round((N_int + alpha)/2), set by the logic; the loop benches apply it.
     - XOR slope sweep at 9.5 and 11.5 in the model (xor_slope row).
     - now (loop benches); later (model)
   * - 9
     - At ss and 125 C with ref stopped high, 90 nA on 2 pF droops 2.07% in 10 us.
     - serious
     - S2 and the preset switch are T-switches, C2 is 3.2 pF, and the hold input keeps S2 open.
     - ``mssf_droop`` bench with ref stopped high and low, feeding the holdover row.
     - now (bench); later (model)
   * - 10
     - A 17 C rise moves the ring 0.87% past the slope boundary and nothing re-centres it.
     - serious
     - I0's tempco set against the ring's, clocked window comparators on vctrl, and a tracker
       that steps cap by one code.
     - Model run with the ring ramped from the tt to the ss fit.
     - later
   * - 11
     - ref stops during the band search, the count reaches 2860 and the search ends 9% low with
       calfail clear.
     - serious
     - lor aborts and restarts the search, a lock timeout retries once and then sets calfail.
     - Logic bench dropping ref in each search step.
     - later
   * - 12
     - A ring loop needs 100 to 200 points per cycle, so one bench running both ratios takes 48 to
       96 minutes.
     - serious
     - lock_int and lock_frac are separate benches of 0.6 us. The deck runs KLU at ngspice's analog
       truncation tolerance, about 20 CPU minutes a run at 50 to 52 points per cycle at ratio 10
       (43 at ratio 12). Each run prints its
       points per cycle and CPU minutes.
     - ``lock_int`` and ``lock_frac`` figures in the CI log and the README.
     - now

Second reading of the plan
--------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 22 6

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run
     - Status
   * - 13
     - vmid is a fixed fraction of the supply, while the sampled detector's centre follows
       R_eq(C0 + C1). At ff the centre drops to about 0.30 V and the loop locks near 3.0 ns
       instead of 2.5 ns, past the static window.
     - serious
     - Held, and not fixed yet. The ``mssf_pole`` runs put the settled centre 17 mV above vmid
       at tt (42 ps), 103 mV above at ss (241 ps) and 114 mV below at ff (342 ps, past the
       0.31 ns window at 0.8 GHz). The ff loop runs lock with the centre tap 2.8 ns behind ref
       against 2.5 ns at tt. vmid, vlo and vhi must come from a ref-clocked replica of the
       sampled combiner, or from a trim against ref before the search.
     - ``mssf_pole`` prints centre_v and vmid_v at each corner; the loop benches print
       lock_lag_ns.
     - open (pending)
   * - 14
     - In fractional lock at 8.51 the fbdiv edges spread from -0.43 to +1.92 ns around ref, so a
       window ending on ref counts 33 then 31 and a lock detector that drops lock on any slip
       restarts the search.
     - serious
     - Sample the Gray count on ref's falling edge and flag lol only at an accumulated error of
       two. Long lock-hold runs over the fraction sweep in the logic bench.
     - Logic bench.
     - later
   * - 15
     - The modulator seed is taken at reset, before the fraction is written, so 0x4000 written
       afterwards gives period 8 and 11 to 16 ps.
     - serious
     - The modulator reseeds its first accumulator with alpha/2 whenever a new fraction takes
       effect. The jitter bench must write the fraction after reset.
     - Icarus test of ``mash11`` (reseed after a new fraction); model jitter bench.
     - now (test); later (model)
   * - 16
     - ref returns 2 us after stopping, the first ph2 shares C1 onto C2 and moves the output 3.6%,
       then the sequencer starts a band search under a live clock.
     - serious
     - nonov has a hold input that keeps S2 open while loss of reference is set. The sequencer
       starts a new search only after holdover and once clkout is on ref or software allows it.
     - ``mssf_droop`` runs with hold set; logic bench short-dropout case.
     - now (circuit); later (logic)
