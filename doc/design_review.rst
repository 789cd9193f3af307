Design review
=============

The plan was broken before any circuit was drawn, again after the first transistor loop ran, and
once more after the calibrated loop and its model ran.
Each line below is a fault that could be shown with a concrete case, the fix we took, and the
test or run that guards it. "Now" means the test exists in this tree and has been run: the
Python and Icarus tests run in CI, and so does every bench that a sign-off row uses. "Later"
means the test comes with the part it guards (the detector's centring), and that part stands in
the pending list until then.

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
       11.0 MHz); model bandwidth and peaking rows (peaking 0 dB, bandwidth 5.0 to 6.7 MHz over
       the corners in the CI run of e5a9007).
     - now
   * - 2
     - At 10.25 with LSB dither the residue is 17 to 22 ps, and from a zero state the modulator
       falls into period 8 with a line at 12.5 MHz (11 to 16 ps), against 15 ps.
     - blocker
     - No dither by default. The first accumulator is seeded with alpha/2 at reset and whenever
       a new fraction takes effect, which gives period 4 at 0x4000.
     - Icarus known-answer test of ``mash11`` (period 4 with the seed, period 8 from zero,
       output only -1 to +2, reseed on a new fraction); model jitter row, whose noiseless
       residue at 10.25 is 9.6, 9.1 and 8.0 ps at tt, ss and ff (CI run of e5a9007).
     - now
   * - 3
     - The ring is high-passed at f_K, not at the loop bandwidth, so L(1 MHz) = -92 dBc/Hz gives
       5.6 to 6.2 ps instead of 4 ps.
     - serious
     - Ring target L(1 MHz) <= -95 dBc/Hz at 1 GHz, f_K raised to 3.3 MHz.
     - Ring noise estimate from the impulse sensitivity function and .noise from 10 kHz to
       10 MHz in the model bench, with rows on the ring's L(1 MHz) (ring_phase_noise) and on the
       largest shared device's jitter through the loop (shared_source_jitter): -91.7 dBc/Hz and
       1.85 ps at tt with the rebuilt ring (CI run of e5a9007), against -70.5 dBc/Hz and 23.7 ps
       before; the jitter row is met (note on the ring's phase noise).
     - now (estimate); ring rows missed (pending)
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
     - Model cold starts at 8.0, 10.25 and 12.0 at every corner (cold_start row, 8.40 us), and
       at 8.0, 8.5, 9.5, 9.53, 10.25, 10.5 and 12.0 with a random count-gate phase in the logic
       bench (each cap the best code of its range).
     - now
   * - 6
     - A rising-edge modulator changes mod while the divider loads, so the step 1001 to 1100 can
       load as 8 or 13.
     - serious
     - mod is registered on the falling edge of ref, the divider retimes it with its own TSPC
       flop at a fixed point of its cycle and loads at its output edge.
     - ``mmd_retime`` bench sweeps the ref-to-fbdiv offset over 0 to 4 ns with 9, 11, 9, 12 and
       counts wrong loads, held to 0 at ss and ff by the project row ``mmd_retime_loads``; the
       model's divider takes the retiming edge that the fit finds in a run with a new word every
       period (edge -1 at every corner), and its block test checks the counts.
     - now
   * - 7
     - In fractional lock the fbdiv edges straddle the ref-domain toggle, so a naive monitor reads
       no change for many cycles, flags loss of reference and freezes mod.
     - blocker
     - A 2-bit Gray count of ref sampled on fbdiv's falling edge; lock detection counts fbdiv in
       its own domain with a Gray readout.
     - Directed Icarus test of ``synth_ctrl`` sweeping the fbdiv-to-ref offset in 20 ps steps
       over +-1.5 oscillator periods at 8.505, 10.25 and 10.5, dither on and off (no lor), and
       with ref stopped high and low (lor within 16 periods); model lor row (11.6 to 11.7
       periods); logic bench holding lock 250 us at nine ratios, two with dither (no lor).
     - now
   * - 8
     - A fixed high time of floor(N_int/2) cycles puts each edge pair up to 0.375 T_osc off centre.
     - minor
     - half = round((N_int + alpha)/2), set by ``synth_ctrl``; the loop benches apply it.
     - Icarus tests of the unit and half choice; XOR slope sweep at 9.5 and 11.5 in the model
       (xor_slope row, least margin 38 ps at ss).
     - now
   * - 9
     - At ss and 125 C with ref stopped high, 90 nA on 2 pF droops 2.07% in 10 us.
     - serious
     - S2 and the preset switch are T-switches and the hold input keeps S2 open. C2 was 3.2 pF
       and is now 1.2 pF for damping (finding 20); the droop stays far inside the budget.
     - ``mssf_droop`` bench with ref stopped high and low; the model bench measures its own
       droop at each corner for the holdover row (0.34 to 0.47 %).
     - now
   * - 10
     - A 17 C rise moves the ring 0.87% past the slope boundary and nothing re-centres it.
     - serious
     - I0's tempco set against the ring's, clocked window comparators on vctrl, and a tracker
       that steps cap by one code.
     - Logic bench: a 1 ms ramp at 8.5 and 9.5 from the tt fit to a fit of the same netlist at
       125 C (no lol, XOR margin 378 and 738 ps). The bench runs at tt alone, so the ramp does
       not reach the ss corner's process and supply (pending).
     - now (at tt); ss ramp open
   * - 11
     - ref stops during the band search, the count reaches 2860 and the search ends 9% low with
       calfail clear.
     - serious
     - lor aborts and restarts the search, a lock timeout retries once and then sets calfail.
     - Directed Icarus test of ``synth_ctrl`` dropping ref for 3 and 6 us, high and low, in each
       step from trim to tap enable (each relocks), and a loop that never locks (one retry,
       then calfail); logic bench on the model, the same 20 dropouts with a STATUS read in each
       (all relock).
     - now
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

Review of the first transistor loop
-----------------------------------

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
     - The sampled detector's centre does not follow vmid. ``mssf_pole`` put it 17, 103 and
       -114 mV from vmid at tt, ss and ff, and the loops locked 2.16 to 2.84 ns behind ref
       instead of 2.5 ns.
     - blocker
     - The sequencer trims tau = R_eq(C0 + C1) against the replica rccal before the band search.
       vmid, vlo and vhi stay ratiometric. The trim follows tau (both passives crossings within
       2.3 mV), but the delay of the XOR path against ph1's fall also moves the centre, so after
       the trim it is +50 mV at ss and -47 mV at ff. A faster xnor stage, or a ph1 fall that
       tracks the XOR path, comes next.
     - ``mssf_pole`` finds the trim by the sequencer's successive approximation and prints
       centre_offset_mv, held to 15 mV at every corner by the project row ``detector_centre``;
       the loop benches print lag_offset_ns.
     - now (bench); missed at ss and ff (pending)
   * - 14
     - The ring's top end has no room for layout. The ss schematic reaches 1.258 GHz, and a drawn
       ring runs 20% or more slower.
     - serious
     - Ring retrimmed with the ss overlap fix to at least 1.53 GHz at ss in schematic. This comes
       with the ring's layout.
     - ``ring`` bench at ss before drawing (1.562 GHz on the rebuilt ring, CI run of e5a9007);
       range rows on the extracted ring in both configurations (range_high in ``signoff/ring.toml``).
     - now
   * - 15
     - The tau trim cannot reach the corners. ff passives at -40 C need x1.54 against a 1.45 top.
     - blocker
     - trim[5:0] spans the corners with code 0 the fastest. The trim sits after the junction of
       the three legs, so the Kaiser weights do not move. A parallel bank reaches the fast end
       only with the typical part at code 50, where a step is about 2.6% of tau, not 1.7%.
     - ``mssf_pole`` at every corner and crossing prints the code and the residue.
     - now (bench); calfail at ss_cold (pending)
   * - 16
     - Tracking the trim in lock toggles between two codes, a +-14 ps square wave near 200 kHz.
     - serious
     - The trim is frozen in lock, and a restart retrims.
     - Directed Icarus test (drift in lock steps cap, trim unchanged); model jitter row with the
       sequencer running; the logic bench's temperature ramp keeps the trim frozen.
     - now
   * - 17
     - A resistor-only replica misses the 235 ohm of XOR driver and S1 in R_eq.
     - serious
     - rccal carries scaled copies of the XOR driver and S1 in its charging path, and its tap
       level was set with ``mssf_pole`` at tt.
     - ``mssf_pole`` centre offset after the trim at every corner and crossing.
     - now (bench)
   * - 18
     - With 45% reference duty ph1 is 4.5 ns and the static window at 0.8 GHz falls to +-0.06 ns.
     - blocker
     - refdcc holds the reference at 50 +- 1% for 40 to 60% in and feeds xorcomb, nonov, outbuf
       and the logic. lock_frac now runs with refin at 45%.
     - ``refdcc`` bench at 40, 45, 50, 55 and 60% at every corner (project row ``refdcc_duty``)
       and at the four crossings; model xor_margin over the fraction sweep with refin at 45, 50
       and 55%.
     - now
   * - 19
     - At N = 8.5 the static window is about +-0.44 ns, and the tracker's span alone is +-0.22 ns.
     - serious
     - The model's xor_margin row over the fraction sweep judges it.
     - Model xor_margin row at every corner with the tracker running (378, 224 and 463 ps at tt,
       ss and ff, CI run of e5a9007), and the logic bench's ramp (66 ps at 8.5).
     - now
   * - 20
     - The loop rings. A 1 ns step overshot by 32, 27 and 37% at tt, ss and ff, about zeta = 0.4.
     - serious
     - C2 is 1.2 pF instead of 3.2 pF, which moves the sharing pole from about 6.6 to 12.5 MHz
       at tt. With the trim, a 1 ns step overshoots by 21.4, 19.5 and 27.1% at tt, ss and ff
       (CI run of 3e47806), so the aim is not met. The loop gain must come down, mostly at ff,
       where K_VCO/f is 9.95 %/V against 7.46 at tt. The rebuilt ring cut K_VCO/f to 5.8 %/V and
       its tuning port's lag, and the step now overshoots by 4.5, 5.2 and 2.8 % (CI run of
       e5a9007).
     - The lock benches print overshoot_pct and settle_ns; the project row ``loop_damping``;
       model peaking and bandwidth rows; lock_int compares the model's response to the same step.
     - now
   * - 21
     - The ΣΔ residue at 10.25 is larger than budgeted at ff (fREF/4 line -27.8 dBc, 9.1 ps).
     - serious
     - The loop gain came down by about 22 % with the ring's K_VCO/f (finding 23). The fREF/4
       line of lock_frac is -28.2, -29.0 and -28.0 dBc at tt, ss and ff (CI run of e5a9007).
     - Model jitter row by source at every corner (residue 9.6, 9.1 and 8.0 ps); lock_frac
       prints the fREF/4 line and compares its vctrl ripple with the model's.
     - now

Review of the calibrated loop and its model
-------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 22 6

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run
     - Status
   * - 22
     - The ring's noise is 25 dB over its budget. With estimated device noise at 10.25 the ring
       was at -70.5, -71.5 and -68.9 dBc/Hz at 1 MHz from 1 GHz and the jitter 37.7, 36.4 and
       38.3 ps, because the starve-gate diode (1.35/0.3 um) was mirrored 47 times into all
       three stages.
     - blocker
     - Each stage has a fixed starve pair that carries about 90% of its current and a vctrl pair
       for K_VCO alone. The fixed current comes from res_high_po resistors into a 133/6 um diode,
       so I0's mirror reaches only the vctrl share, and every diode carries a quarter of the
       current of the stage device it drives, so no shared device is mirrored up by more than
       four. Nothing on the fixed bias is filtered. Jitter 10.4, 9.7 and 9.9 ps (CI run of
       e5a9007); the ring is still 1 to 6.5 dB over -95 dBc/Hz and Mnfixed over 1.5 ps at tt
       and ff.
     - The model bench prints ``ring_pn_dbc`` and ``shared_jitter_max_ps`` at every corner
       (project rows ``ring_phase_noise`` and ``shared_source_jitter``) and the jitter row.
     - now; ring_phase_noise and shared_source_jitter missed (pending)
   * - 23
     - The loop gain is centred too high. The bandwidth spread 6.3 to 10.5 MHz over corners and
       ratios, the 1 ns step overshot by 21.4, 19.5 and 27.1%, and the fREF/4 residue was
       14.8 ps at ff, all from K_VCO/f of 7.4 to 9.95 %/V.
     - serious
     - K_VCO/f at tt and 1.0 GHz is 5.85 %/V (CI run of e5a9007), 22% under 7.46. The range slices scale the vctrl
       share with the fixed current, and the two upper slices get 20 and 25% more
       transconductance per unit, so K_VCO/f holds across ranges at one cap code.
     - Bandwidth rows on the model; ``lock_int`` prints the overshoot (project row
       ``loop_damping``); the ring bench prints ``kvco_spread_pct`` (project row
       ``kvco_spread``).
     - now; kvco_spread missed at ss (pending)
   * - 24
     - The model's peaking contradicts the transistor step, and the agreement row cannot see it.
       The model read 0.01 to 0.22 dB and about 12% overshoot, while the transistor steps
       overshot by 19.5 to 27.1%.
     - serious
     - The ring bench measures the tuning port (a delay and one pole from up and down vctrl
       steps, and the static curve from 0.1 to 1.2 V), and the model's fit takes the same
       measurement at its corner. lock_int places its step from the measured lock point and
       reads both responses from the last reference edge before closing.
     - ``lock_int`` at every corner prints both overshoots, both ringing frequencies and the
       implied peaking (project rows ``model_overshoot_agreement`` and
       ``model_ringing_agreement``); the ring bench prints the tuning port.
     - now
   * - 25
     - CI's CPU was counted in minutes, which vary tenfold between machines. The same clean-clone
       run took 533.8 CPU minutes on one machine and 51.8 on another.
     - serious
     - CI's cost is counted in lock-deck units, its own CPU over the ``lock_int`` bench's CPU at
       tt in the same run, held at 20 or less. lock_int keeps its 0.6 us, because a shorter unit raises the count.
     - ``.ci/run`` prints both figures and their ratio, and fails past 20 units or when either
       figure cannot be read; ``tests/test_ci_cost.py``.
     - now
   * - 26
     - Out-of-range register writes were taken silently. NINT written as 7 or 13 ran at 8 or 12,
       12 with a non-zero fraction asked for up to 1.3 GHz, and pslverr was tied low.
     - serious
     - Such a write answers pslverr and changes nothing. A ratio written in lock takes effect at
       one reference edge with unit, half and the modulator's seed together, and the band is
       searched again only when the new ratio is more than 1/256 away.
     - Directed Icarus tests of every refused write and of the ratio change; logic-bench case
       writing 10.25 and then 8.5 in lock.
     - now
   * - 27
     - A filter on the ring's fixed bias breaks cold start. A 100 kHz filter leaves the range
       counts at 15 to 48% of the final current, and the cap search ends 1.7% off.
     - blocker
     - No filter on the fixed bias. The shared devices are made quiet by gate area, so the range
       counts read the final current and no bypass is needed.
     - Model cold start at every corner.
     - now
   * - 28
     - A lower K_VCO/f opens gaps inside the ranges. A band's width falls from 1.38% to 1.07%
       while steps up to 1.1% remain, and a binary search that ends beside a gap makes the
       tracker hunt between two codes.
     - serious
     - Every open lower plate is held at vhold through an NMOS and a resistor, so an open
       switch no longer conducts below ground. The bank was retrimmed for the new gain, and the
       window widened from 0.10 to 0.12 of vdda (vlo, vmid and vhi at 0.19, 0.25 and 0.31).
     - The ring bench prints ``range_overlap_pct`` (project row ``range_overlap``) and the
       band_overlap row at every corner.
     - now
   * - 29
     - Clocking nonov through a copy of the XOR path lets S1 and the XORs overlap. S1 opens
       150 ps before the XORs rise again at tt, and 0.52 to 0.81 ns more on the S1 side leaves
       0 +- 50 ps.
     - serious
     - The copy follows the tap's path and xorcomb's ref buffer gains a stage. This comes with
       the detector's centring.
     - ``mssf_pole`` will print the S1-to-XOR margin at every corner and crossing, held at
       100 ps by a project row.
     - later
   * - 30
     - Ring noise judged at 1 MHz misses in-band flicker. A filtered bias 20 dB noisier below
       its corner adds 6.5 to 15 ps integrated from 10 kHz in a type-I loop, while the model
       extended L(1 MHz) as 1/f.
     - serious
     - The noise estimate gives every device's frequency noise as a spectrum from 10 kHz to
       10 MHz, the model synthesizes the ring's noise from that spectrum, and each shared device
       is integrated alone through the loop's error transfer from 10 kHz to 50 MHz.
     - Model jitter by source at every corner; ``shared_source_jitter`` row.
     - now

Found while building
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
   * - B1
     - In fractional lock at 8.51 the fbdiv edges spread from -0.43 to +1.92 ns around ref, so a
       window ending on ref counts 33 then 31 and a lock detector that drops lock on any slip
       restarts the search.
     - serious
     - The Gray count is sampled on ref's falling edge and lol is flagged only at an accumulated
       error of two.
     - Directed Icarus test holding lock for 30000 periods at 8.51 and 11.1 with dither (no lol);
       fraction sweep in the logic bench on the model (no lol).
     - now
   * - B2
     - The modulator seed is taken at reset, before the fraction is written, so 0x4000 written
       afterwards gives period 8 and 11 to 16 ps.
     - serious
     - The modulator reseeds its first accumulator with alpha/2 whenever a new fraction takes
       effect.
     - Icarus tests of ``mash11`` and of ``synth_ctrl`` with the fraction written over APB after
       reset (period 4); the model's cold starts write the fraction over APB after reset.
     - now
   * - B3
     - ref returns 2 us after stopping, the first ph2 shares C1 onto C2 and moves the output 3.6%,
       then the sequencer starts a band search under a live clock.
     - serious
     - nonov's hold input keeps S2 open while loss of reference is set, and the sequencer
       starts a new search only after 10 us of holdover and once clkout is on ref or software
       allows it.
     - ``mssf_droop`` runs with hold set; directed Icarus test of a 2 us dropout (restart at
       10.28 us when allowed, none while clkout stays on the synthesized clock).
     - now
   * - B4
     - In two clean-clone CI runs lock_frac at ff ran for over 70 CPU minutes and then past the
       110-minute time-out, while the same deck run by hand locked in 15.5. Under signoff's
       ngspice start-up file, Newton's method, gmin stepping and source stepping all failed on the
       closed loop's operating point, whose refdcc state is set in the middle of a period, and
       ngspice fell back to a transient operating point that drops every .ic: vctrl started at
       0.12 V instead of 0.51 V and the ring in no defined phase. Run by hand, without that file,
       true gmin stepping converged.
     - blocker
     - The loop deck puts 1e12 ohm from every node to ground (rshunt), which gives the floating
       nodes a DC path: the failing operating point then converged by dynamic gmin stepping. A
       run whose operating point fell back to a transient one, or whose vctrl does not start at
       its .ic, fails.
     - ``tests/test_ngspice.py`` (the fallback caught in a log); lock benches at every corner in
       CI.
     - now
   * - B5
     - The plan runs the MASH in d_cosim inside the transistor loop. Icarus then runs in a second
       thread of every loop run, and the XSPICE bridges make ngspice lower trtol from 7 to 1.
     - minor
     - The modulator is clocked by the corrected reference alone and nothing in the loop feeds
       back into it, so its RTL runs in Icarus ahead of the deck on the reference's edges from
       the pre-run, and PWL sources drive the word 40 ps after each falling edge, as the bridges
       did. The deck holds one thread and no XSPICE device.
     - ``tests/test_modulator.py`` (period 4 at 0x4000, reset word, changes on the falling edges,
       bit order, garbled output); lock benches at every corner in CI.
     - now
   * - B6
     - ngspice's notes on stderr shared one pipe with its printed values, and a noise deck's log
       held ``vp_vctrl_02 = -1.7Note: Starting dynamic gmin stepping``, which the log reader took
       as -1.7 instead of -0.017.
     - serious
     - ngspice's two streams are read apart and written to the log one after the other, and a
       value must end at a space or the line's end.
     - ``tests/test_ngspice.py`` (a value cut by a note fails); every bench that reads values
       from its logs.
     - now
   * - B7
     - Open bank plates ride well above vhold, because the hold pulls harder below it than above.
       With vhold at 1.12 V the plates at range 3, cap 0 and vhi swung up to 2.66 V at tt and
       2.68 V at ff, 0.8 V over vdda on the switch's drain.
     - serious
     - vhold is one lvt Vsg above ground (the follower's gate at vss, 0.69 to 0.78 V), which
       puts the highest plate within 0.11 V of vdda and the lowest 0.24 V above ground.
     - ``ring`` bench prints the highest open plate over vdda and the lowest, fastest band at vhi
       and slowest at vlo, held by the project rows plate_swing_high (0.15 V) and
       plate_swing_low (0 V) at every corner on the extracted ring.
     - now
   * - B8
     - The kit's extraction gives every finger its own device (362 against 144), and the ring
       bench's sweep ran about three times slower on it, which the CI budget cannot hold.
     - serious
     - We extract the drawn ring ourselves with parallel fingers merged into one instance with
       m (each keeps its drawn width and every wire capacitor stays), and both configurations
       simulate that netlist. The cover bench read 1.6654 GHz on the fingered netlist and
       1.6631 GHz on ours at tt.
     - signoff's lvs and pex checks match our netlist against the schematic and Magic's
       capacitance in ``signoff/ring.toml``.
     - now
   * - B9
     - Four tie strips of the bias part met their supply only through the well or the
       substrate. The part's own netgen test took that as a connection, and sign-off LVS called
       the devices on them open.
     - serious
     - The strips are joined to their supplies on metal1, and the whole ring was checked with
       every tap contact erased (nothing splits).
     - signoff's lvs in ``signoff/ring.toml``; the layout fault (a bank switch's source drop
       drawn without its via onto the vss tie) is caught by the same check.
     - now
   * - B10
     - The top end was set for the layout at ss (hot), but ss at -40 °C is slower by about 17 %,
       because the resistor-fed fixed current no longer follows the ring at cold. The drawn ring
       tops out at 1.058 GHz at the ss_cold crossing.
     - serious
     - None in this tree. Range 3 needs about 15 % more speed at ss_cold (more fixed current or
       less fixed load), with its margin taken at ss_cold on the extracted ring.
     - ``ring`` bench at the ss_cold crossing on the extracted ring (outside CI); listed in
       ``signoff/pending``.
     - open
   * - B11
     - Fast silicon at 125 °C left gaps between neighbouring cap codes (-12.5 % at 1.89 V): the
       MIM's edge term made the large top bits heavier.
     - serious
     - cap5 to cap7 are cap4-sized units, trimmed flat at tt.
     - ``overlap`` bench, range_overlap_ff_hot.
     - now
