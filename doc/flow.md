# Logic flow (synth_ctrl on sky130hd)

synth_ctrl goes from `rtl/*.sv` to a routed sky130hd block through the stock OpenROAD flow scripts in `$FLOW_HOME`, unchanged. Our part is three files in `flow/`: `run.sh` calls the flow's Makefile, `config.mk` holds the design's settings, and `synth_ctrl.sdc` the constraints. A fourth, `post_cts.tcl`, repairs timing after the clock tree. Nothing is written into `$FLOW_HOME`. The flow's work folders (logs, objects, reports, results) go under the folder that `run.sh` is given, `build/flow` by default, and every run starts them afresh, because the flow's make does not see a change of `config.mk`.

    make flow                                          # flow/run.sh build/flow
    signoff sim signoff/reissuesynth.toml flow --corner tt

The second line is the bench `flow` (`bench/flow/run.py`). It runs the flow in its own folder, then times the routed block with OpenSTA and prints the figures that the logic rows read.

## Clocks

| Clock | Port | Period | Why |
|---|---|---|---|
| ref_clk | ref_clk | 10 ns | the 100 MHz reference out of refdcc |
| fbdiv | fbdiv | 7.5 ns | the divider output, 100 MHz on average, but as short as 7/8.99 of a reference period in lock and holdover (modulus 7 at 8.99), and 2 % shorter again for a held oscillator |
| pclk | pclk | 20 ns | a 50 MHz APB bus, the usual half of a 100 MHz SoC fabric |

Each clock has 0.2 ns of setup and 0.05 ns of hold uncertainty. The setup figure also covers refdcc's 1 % duty error, which takes 0.1 ns off the half-period paths of ref's falling-edge flops. A 5 % derate is applied early and late, to cells and nets alike (`set_timing_derate -early 0.95` and `-late 1.05`). Clocks are ideal until the tree is built and propagated after it.

## fbdiv during a band search

During a band search the loop is open, and fbdiv runs at the trial band's frequency divided by the modulus. The loss-of-reference monitor is not held then. ref_monitor has no enable, and lor freezes the sequencer in the search just as in lock (the directed tests and the logic bench drop ref in the range and cap steps). So the stall count, the good count and lor must work at the search rate. After a loss in the search the holdover timer counts at it too, because hold keeps the trial band.

The ring that sets this rate shares the logic's process and temperature, so its fastest band goes with the fast Liberty corner. The ring's cover reaches 2.28 GHz at ff and 125 °C, 3.1 ns at modulus 7, and 1.25 GHz at ss and 125 °C, 5.6 ns (cover bench of the ring's sign-off on the extracted ring, clean-clone CI of 676a7bb, as given in Ring oscillator and bias, Results); the timing below was run with the first drawn bank, whose cover reached 2.27 and 1.27 GHz. These are the tops of the covers, at cap 0 and vhi, and the search's trials sit at vmid and at cap 128 or near the target, so they run slower. We timed the routed block of the run under Figures with a copy of the SDC whose only change is fbdiv's period (OpenSTA on the flow's extracted parasitics, scratch runs outside the bench).

| fbdiv period | Corner | Worst setup slack | Where |
|---|---|---|---|
| 2.9 ns | fast | 0.461 ns | lor and hold ports, with 0.85 ns left in the holdover timer |
| 2.9 ns | slow | -4.009 ns | holdover timer, and the good count misses by 0.55 ns |
| 5.5 ns | slow | -1.409 ns | holdover timer, with 1.74 ns or more left everywhere else (the lor port) |

At the fast corner the whole block meets 2.9 ns outright. The SDC keeps fbdiv at 7.5 ns all the same, because one SDC serves both corners and the flow repairs them together, so a 2.9 ns clock would also time the slow logic against a fast ring that cannot occur with it. At the slow corner the holdover timer's subtraction misses the slow ring's top rate by 1.41 ns. That matters only in a holdover that starts during a search, and only if a trial band runs near the top of the cover, which we have not measured. It is left open.

## Ports

Inputs are driven by a sky130_fd_sc_hd__buf_4 and every output carries 10 fF. Budgets are a fifth of the period at each side, taken against the edge that launches or captures the signal.

| Ports | Clock | Input or output delay (max, min) | Notes |
|---|---|---|---|
| psel, penable, pwrite, paddr, pwdata | pclk | 4.0, 0 ns | APB request |
| prdata, pready, pslverr | pclk | 4.0, 0 ns | APB response |
| rcslow, vchi, vclo | ref_clk falling | 2.0, 0 ns | latched near ref's fall, read on the next rise |
| cnt[11:0] | ref_clk | bounded to 10 ns, no hold check | the count has stopped by the time it is read |
| trim, range, cap, tapen, preset, selsyn, pd, cnten, cntclr, locked, lol, calfail | ref_clk | 2.0, 0 ns | |
| mod, unit, half | ref_clk | 2.0, 0 ns | launched on ref's falling edge, so they have 3 ns to the divider's retiming point near the next rise |
| hold, lor | fbdiv falling | 1.5, 0 ns | launched on fbdiv's falling edge and read without a clock |
| rst_n, presetn | none | false path | asserted asynchronously, released through reset_sync in each domain |

The bound on cnt is a whole reference period from the edge that reads it. vcocnt stops some time after cnten falls, one period before that edge. Its stop time is not taken off the bound, because the vcocnt bench reads the count 20 ns after cnten falls and does not measure when the last bit settles.

## Crossings

Every path between two of the clocks ends on one of the RTL's crossing blocks. sync_bits is a two-flop synchronizer, gray_counter gives a Gray word that changes one bit at a time, reset_sync releases a reset on the second edge of its own clock, and cdc_mirror holds a word still behind a toggle handshake until the reader has taken it. So no crossing is timed as a synchronous path, and none is left unbounded either. The sequencer tests a new ratio on config_mirror's held word, in flops enabled by the mirror's take strobe, so that path is a crossing from pclk like the mirrored word itself. Each direction between two clocks gets `set_max_delay -ignore_clock_latency` of the shorter of the two periods, which keeps the skew across a Gray word under one sample and a mirrored word settled long before it is taken, and `set_false_path -hold`.

Two paths are false as well. The holdover timer reads mod and the held ratio (ratio_out) only while lor is set, when ref has stopped or the ref domain is frozen, so neither moves then. Both are named by their registers (`mod[*]`, `ratio_out[*]`) into the fbdiv clock. The resets are the other (see Ports).

The falling-edge flops give half-period paths inside the ref and fbdiv domains. mod, unit and half are registered on ref's falling edge from mash11's falling-edge output and leave the block from there, and the Gray count of fbdiv is sampled on ref's falling edge. Their reset release from the rising-edge reset_sync is also a half-period recovery path.

## Flow settings

| Setting | Value | Reason |
|---|---|---|
| SYNTH_HDL_FRONTEND | slang | the RTL is SystemVerilog |
| ADDER_MAP_FILE | empty | the kit's full adders ripple at about 0.85 ns a bit at the slow corner, so adders are left to Yosys and abc |
| CORNERS | slow fast | repair at both corners, with the Liberty of the kit (`sky130_fd_sc_hd__ss_100C_1v60`, `sky130_fd_sc_hd__ff_n40C_1v95`) |
| SETUP_SLACK_MARGIN, HOLD_SLACK_MARGIN | 0.05 ns | the flow repairs on estimated parasitics, and the bench times the extracted ones |
| SKIP_CTS_REPAIR_TIMING | 1 | `post_cts.tcl` sets `::clock_tree_built`, sources the SDC again (passed as SYNTH_CTRL_SDC, since SDC_FILE is unset by then), repairs and legalises |
| CORE_UTILIZATION, PLACE_DENSITY | 40 %, 0.55 | |
| NUM_CORES | 1 | one thread, as the machine is shared |

The slow Liberty corner is at 1.60 V and 100 °C, below the specification's 1.71 V, and the fast one at 1.95 V and -40 °C, so both lie outside the supply range on the safe side. The flow's `make lvs` fails as installed and is not used. The flow's GDS is written, but no DRC deck is run on it here.

## Figures

The bench reads route_violations from the detailed router's log (the count of its last iteration, checked against its DRC report). For each corner it then runs `bench/flow/sta.tcl` in a fresh openroad session with that corner's Liberty alone, the final database (`6_final.odb`), the SDC with the tree built and the SPEF that the flow extracts from the routed wires, and prints the worst setup and hold slack. cell_count and area_um2 are the routed cells that drive a signal, which leaves out taps, fill, decaps and antenna diodes.

The figures below are from `signoff sim signoff/reissuesynth.toml flow --corner tt` on the files of commit 54435a2 (extracted layout, OpenRCX parasitics of the routed wires). The run was made in a copy of the tree just before the commit, with the RTL, flow and bench files byte for byte the same. The rows hold each slack to at least 0 and the violations to 0.

| Figure | Value | Row |
|---|---|---|
| route_violations | 0 | logic_route, met |
| setup_slack_slow_ns | 0.011 | logic_setup_slow, met |
| hold_slack_slow_ns | 0.188 | logic_hold_slow, met |
| setup_slack_fast_ns | 1.821 | logic_setup_fast, met |
| hold_slack_fast_ns | 0.071 | logic_hold_fast, met |
| cell_count | 4252 | |
| area_um2 | 43470 | |

The die is 307.9 µm square, and the flow reports 45026 µm² of placed cells, 49 % of the core. The router needed five iterations to reach no violations. The flow took about 12.5 CPU minutes, most of it in global routing (2.9 minutes) and detailed routing (8.3 minutes).

The slow corner now meets setup by only 0.011 ns, and the worst paths are no longer in the band search. They are the half and mod ports, launched on ref's falling edge by set flops with 1.2 ns from clock to output, against a budget of 3 ns to the divider's retiming point. The band search keeps 0.47 ns on the test of the tracker's reach, from config_mirror's held word, and 0.54 ns from cnt into cap. The note on the slow-corner setup paths gives the changes and the attempt that was not kept. The slow Liberty is at 1.60 V, below the product's lowest supply of 1.71 V.

## Not run

The logic bench (`signoff sim signoff/reissuesynth.toml logic --corner tt`, loop model with the schematic fit) ran on the RTL of commit fdb7671 and again on that of 54435a2, and passed all 44 cases both times. Every case printed the same line in both runs. The cold starts locked in 8.38 to 8.43 µs, and the 2 µs dropout in lock held lor from 10.53 to 20.76 µs, a holdover of 10.23 µs, before the search restarted. The directed Icarus tests, the reset test and `make test` pass. No gate-level simulation of the routed netlist, DRC or LVS of the GDS was run, and signoff's block checks (equivalence, crossings, timing with its own extraction) do not apply to this configuration, which is of kind models.
