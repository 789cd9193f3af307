# Ring oscillator and bias

The oscillator is a three-stage current-starved ring. Each stage is an inverter pair of switches between two PMOS sources and two NMOS sinks. One source and one sink of every stage form the fixed pair, which carries about 90 % of the current from res_high_po resistors into a large diode. The other two form the vctrl pair, which carries only the share that sets K_VCO and is fed from I0. The band is chosen by range[1:0], which scales both currents together, and by cap[7:0], a binary cap_mim_m3_1 bank on the stage outputs. A two-inverter buffer restores full-swing CMOS on vco and drives the 60 fF of the four vco loads.

The bias block makes I0 (about 20 uA) for the ring's V-to-I and the three window levels vmid, vlo and vhi for the mssf.

## Ports

| Block | Port | Direction | Meaning |
|---|---|---|---|
| ring | vdda, vss | supply | analog supply and ground |
| ring | vctrl | input | control voltage, the mssf hold node, 0.15 to 0.9 V |
| ring | ibias | input | I0 from bias, into an NMOS diode inside the ring |
| ring | range1, range0 | input | coarse current scaling, higher is faster |
| ring | cap7 ... cap0 | input | binary cap bank, higher is slower |
| ring | vco | output | full-swing oscillator output |
| bias | vdda, vss | supply | analog supply and ground |
| bias | pd | input | high powers down I0 (ibias off) |
| bias | ibias | output | I0 sourced out of a PMOS mirror |
| bias | vmid, vlo, vhi | output | 0.25, 0.19 and 0.31 of vdda, for MOS gates and the preset switch only |

## Ring

### Stages

The stage switches are 48/0.15 um and 24/0.15 um. The fixed source and sink are 145/0.3 and 58/0.3 um, at twice the minimum length for flicker, and the vctrl source and sink are 15/0.3 and 6.4/0.3 um. The two pairs of a stage drive the same ptop and nfoot nodes. A fixed 58 fF MIM on every stage output sets the node capacitance so that the cap0 step stays under about 1 % at the fast end of range 0 at ss.

### Fixed bias

Every device that feeds the stages' gates reaches all three stages at once, so its noise moves the three stage currents together, and a relative noise of that current turns almost one for one into a relative frequency noise. The fixed current therefore does not come from I0. Three res_high_po_1p41 resistors, one from vdda and one from each range switch, drive nfixed, where a 133/6 um diode sets the gate of the stage sinks. A resistor's own noise is thermal and small at these currents, and the I0 chain (Mibias, Mref, Mpmirror and the bias block's mirror) now reaches only the vctrl share of the stage current, which cut its noise by about 20 dB. The diodes carry about a quarter of the stage device they drive.

| Device | Size (um) | Current at tt | Role |
|---|---|---|---|
| Rfixedbase | res_high_po_1p41, l = 13.92 (3.5 k) | 0.27 mA | fixed current from vdda, every range |
| Rfixed0 | l = 25.25 (6.1 k) | 0.12 mA | fixed current from slice0 |
| Rfixed1 | l = 16.7 (4.1 k) | 0.18 mA | fixed current from slice1 |
| Mnfixed | 133/6 | 0.27 to 0.55 mA | fixed sink diode |
| Mpcopy | 27/1 | 0.25 to 0.55 mA | copy of nfixed into pfixed |
| Mpfixed | 203/1 | 0.25 to 0.55 mA | fixed source diode |
| Mnvctrl, Mpvcopy | 3/0.9 | 25 to 55 uA | vctrl sink diode, and its copy into pvctrl |
| Mpvctrl | 3.75/0.3 | 25 to 55 uA | vctrl source diode |
| Mibias, Mref | 16/8 | 20 uA | I0 diode and its copy |
| Mpmirror | 32/2 | 20 uA | gate of the slice tails |

nfixed rises with the current (0.85, 0.91, 0.94 and 0.99 V in ranges 0 to 3 at tt), so a resistor gives less current in the higher ranges than its share of a mirror would. The resistor lengths put nfixed near the level of the earlier I0-fed ring in every range. Range 3 needs a little more than its plain share to keep 1.53 GHz at ss, and a shorter range0 resistor gives it, which leaves range 1 with about 12 % more current than before (operating point, tt). The long diodes are weaker per square at equal gate voltage than the 0.3 um stage devices, so their widths are set to the levels of the earlier diodes (27/1 and 1.6/0.3 um) and not to a geometric ratio. At 0.9 um the vctrl diodes also have a lower gm at the same current, which raises the vctrl gain of the NMOS side by about 19 %, and the slices' Rdeg takes that back. There is no filter on nfixed or pfixed, because the sequencer's range and cap counts read the current as it is.

The resistor current follows vdda, since it is (vdda - nfixed)/R. The band at range 2, cap 122 moves by 10.1 % from 1.75 to 1.85 V with vctrl at vmid (tt, by hand with the ring bench's band deck), about 1.0 % per 10 mV of vdda against 0.58 % for the I0-fed ring. A ripple on vdda therefore moves the frequency about 17 times as much as the same ripple on vctrl, and vdda must be kept quiet. The resistor current holds within +4 and -6 % from -40 to 125 °C (range 2, tt). The earlier I0-fed current fell with temperature, which partly offset the ring's own rise (Bias).

### Tuning

Each range slice holds a fixed resistor into nfixed, two tail PMOS mirrored from I0, and an lvt pair degenerated by a res_high_po resistor. The pair compares vctrl with vref, which is 0.25 of vdda from a res_high_po divider inside the ring, so it sits at the same fraction as vmid. As vctrl rises the pair steers more of its tail into nvctrl. The degeneration sets most of the slope (the pair's 2/gm is about a fifth of Rdeg), so K_VCO/f follows res_high_po ratios and I0 more than the pair's gm. The range bits switch whole slices (fixed current 1, 1.45, 1.65 and 2.0 times that of range 0 at tt), and the pair's transconductance scales with the tail. The range0 and range1 slices get more transconductance for their share of the current than the base slice, because the ring's frequency follows its current less steeply at higher current.

| Slice | Tail (units of 17/1 um) | Rdeg | Pair (lvt) |
|---|---|---|---|
| base | 2 | 43.7 k | 12/0.5 |
| range0 | 1 | 58.1 k | 6/0.5 |
| range1 | 2 | 33.0 k | 12/0.5 |

K_VCO/f still falls by about 20 % from cap 200 to cap 20 at every corner and range, because at small load the switches, and not the sources, set more of each edge. That dependence on the cap code is why the spread misses ±10 % at ss (see Results).

nvctrl and pvctrl are light (diodes of 3/0.9 and 3.75/0.3 um and three small stage devices each, 25 to 55 uA), so the tuning port is fast. The ring bench fits its response to a small vctrl step as a delay and a pole (tune_delay_ns, tune_pole_mhz), which the loop model takes at its corner. With the 0.9 um vctrl diodes the fit reads 0.32 ns and 245 MHz at tt, against 0.23 ns and 231 MHz with the earlier 1.6/0.3 um diodes (ring bench, schematic). A 20 mV step of vctrl applied with a 20 ps edge to the cell before that change (ring and bias only, schematic, by hand) moved the frequency as follows:

| Corner, band | 63 % | 90 % | Note |
|---|---|---|---|
| tt, range 2, cap 125 | 1.2 ns | 4.2 ns | 95 % after 14 periods, the rest within tens of ns |
| ss, range 3, cap 86 | 2.0 ns | 4.0 ns | 96 % after 14 periods |
| ff, range 1, cap 162 | 1.1 ns | 3.1 ns | 97 % after 14 periods |
| tt, earlier cell, range 2, cap 82 | 8.0 ns | 15.0 ns | starve gates driven by 30 uA |

### Band bank

The bank is binary and placed as follows. cap0 is two MIMs in series, and its switch shorts the lower one, because 2 x 2 um is the smallest MIM. The upper bits are split evenly over the three stages. cap5 to cap7 are 2, 4 and 8 equal units on each stage, about the size of cap4's unit, so that every upper bit has the same MIM edge for its area and moves with the capacitor corner as cap4 does (note on the hot carries). The unit sizes are trimmed on the extracted ring so that the 63 to 64 and 127 to 128 carries are flat at tt.

| Bit | MIM | Stage output | Switch | Hold resistor |
|---|---|---|---|---|
| cap0 | 2.17 x 2.17 in series with 2 x 2 um (5.9 fF step) | phase1 | 1/0.15 | 79 k |
| cap1 | 2 x 2 um (9.5 fF) | phase2 | 1/0.15 | 158 k |
| cap2 | 2.77 x 2.77 um (17 fF) | phase3 | 1.5/0.15 | 94 k |
| cap3 | 4 x 4 um (35 fF) | phase1 | 2.5/0.15 | 47 k |
| cap4 | three of 3.215 x 3.215 um (3 x 23 fF) | all three | 1.5/0.15 | 71 k |
| cap5 | 2 units of 3.1 x 3.1 um on each stage (3 x 2 x 21 fF) | all three | 3/0.15 | 38 k |
| cap6 | 4 units of 3.04 x 3.04 um on each stage (3 x 4 x 20 fF) | all three | 6/0.15 | 19 k |
| cap7 | 8 units of 3.02 x 3.02 um on each stage (3 x 8 x 20 fF) | all three | 12/0.15 | 9.7 k |

Every bit switch is an NMOS to vss with W in proportion to its capacitance. An open switch must not conduct when its drain swings below ground, so every lower plate is tied to vhold through an NMOS (gate high while the bit is open) and a res_high_po resistor, for an R x C of about 1.5 ns. The plate then swings about 0.4 V above vhold and stays above ground. The hold has to be nearly linear and vhold stiff, and vhold comes from an lvt PMOS with its gate at ground, one Vsg above it (0.75 V at tt), with 1 pF on it. An open plate at the fastest band swings from about 0.26 to 1.91 V at tt, which keeps the switch's drain within 0.15 V of vdda at every corner (see the note on the open-plate hold). A bit that opens with the ring running needs a few ns for its plate to settle onto vhold.

The carries still drift a little with the corner, because bits on one stage and bits on three weigh slightly differently at each corner. Over the four ranges the 63 to 64, 127 to 128 and 191 to 192 carries lower the frequency by -0.20 to +0.36 % at tt, -0.25 to +0.46 % at ss and -0.06 to +0.43 % at ff (a negative step is a rise; ring bench, extracted, clean-clone CI of 676a7bb), against bands about 1.0 to 1.5 % wide (K_VCO/f times the window). Fast silicon at 125 °C, where the carries grow most, keeps 40.8 % at 1.71 V and 46.1 % at 1.89 V (overlap bench), and the twelve crossings of supply and temperature keep 31 % or more (doc crossings). The carries that still rise are in the note on the bank carries.

## Bias

I0 is Vgs/R. Msense holds its own Vgs across Rset (res_high_po, 38.6 k), and the lvt PMOS mirror copies the current into Msense, into the core and out of ibias. Msense is wide, so its Vgs falls with temperature and I0 drops from 21.3 uA at -40 °C to 20.1 uA at 27 °C and 18.2 uA at 125 °C (tt, ring as load). I0 now feeds only the slice tails, so its temperature coefficient sets K_VCO and no longer the fixed current. The fixed current from the resistors changes little with temperature (Fixed bias), and the ring's own rise with temperature is then no longer offset. The band frequencies at vmid move as follows (tt, 1.8 V, schematic, by hand with the ring bench's band deck):

| Band | Cell | -40 °C | 27 °C | 125 °C |
|---|---|---|---|---|
| range 0, cap 128 | I0-fed fixed current | 0.585 GHz (-7.8 %) | 0.635 GHz | 0.646 GHz (+1.8 %) |
| range 0, cap 128 | resistor-fed fixed current | 0.523 GHz (-16.4 %) | 0.625 GHz | 0.712 GHz (+13.9 %) |
| range 2, cap 122 | I0-fed fixed current | 0.947 GHz (-6.3 %) | 1.011 GHz | 1.042 GHz (+3.1 %) |
| range 2, cap 122 | resistor-fed fixed current | 0.887 GHz (-11.3 %) | 1.000 GHz | 1.095 GHz (+9.5 %) |
| range 3, cap 64 | I0-fed fixed current | 1.388 GHz (-4.9 %) | 1.460 GHz | 1.493 GHz (+2.3 %) |
| range 3, cap 64 | resistor-fed fixed current | 1.352 GHz (-8.3 %) | 1.475 GHz | 1.567 GHz (+6.3 %) |

The band search runs at every enable, so this shows as a different band at each temperature. A drift after lock must be followed by the tracker's cap steps, about 0.12 %/K in range 2 against 0.06 %/K before.

A weak pull-up drives the start-up device while the core is off and is pulled low once drive rises. pd high shuts the mirror, the core and the start-up, and ibias then falls to about 70 mV at the ring's diode. The window divider (240 k in total) stays on.

The window is 0.12 of vdda wide (vlo 0.19, vhi 0.31 of vdda). A band is K_VCO/f x (vhi - vlo) wide, and 15 % overlap needs it to be at least 1/0.85 of the largest cap step. At 10 % under the typical K_VCO/f of 5.84 %/V and at 1.71 V a band is 1.07 % wide, so steps up to 0.91 % are allowed. The largest steps inside a range between 0.8 and 1.2 GHz are the cap0 and cap1 steps at the fast end of range 0, about 0.95 % at ss, so the rule holds there only because range 0 has about 5.7 %/V at ss and its bands are about 1.2 % wide. The earlier window of 0.10 of vdda left the top of range 0 at tt with steps as wide as its bands.

vmid has a 3 pF MIM, because the mssf's T-switch dumps about 1 fC into it at every ph2 edge. With the divider's 45 k source resistance vmid settles with a 135 ns time constant.

## Layout

The ring and its bank are drawn by one Magic script, layout/ring.tcl, from the kit's own device generators, with every placement and wire at a hand-written coordinate. `make layout` runs it in batch and writes build/layout/ring.gds, then layout/extract.tcl extracts the flat cell in a fresh Magic session (capacitance only) into build/layout/ring.spice. Nothing built is committed. doc/plots/ring_layout.png is drawn from the GDS by bench/ring/layout_plot.py with KLayout's Python module.

![Ring layout](plots/ring_layout.png)

The cell is 17561 um² in its bounding box (ring.area_um2, clean-clone CI of 676a7bb). The bias part (71 x 62 um) sits at the upper left, the three stages (43 x 35 um) to its right, and the bank (60 x 74 um) under the stages.

- **Stages.** Three identical 11.8 um columns, each from the top: the vdda rail, Mps (12 fingers) with Mpc beside it, Mp, a band for the phase wiring, Mn, Mns (12 fingers) with Mnc, and the vss rail. A stage's 58 fF load MIM sits over its own NMOS rows. Phase k leaves column k on metal2 straight into the gates of column k + 1, and phase3 returns to column 1 on metal4 over the band. Each phase also runs down through its load's top plate to a metal4 riser that meets the bank's trunk for that phase. The output buffer is a small fourth column.
- **Bank.** One column for each phase, rows from the bottom: cap3, then cap0 to cap2, then cap4 to cap7. The units of cap5 to cap7 stand in two mirrored columns of the generator's array, joined by metal3 under each row of bottom plates and by metal4 over the top plates. In a bit the hold resistor sits at the left under the MIM, then the hold, the bank node's via and the switch, so the bank node is a short metal2 run. The code lines capN and capNn and vhold run on metal2 along each row, and the code inverters sit at the right end of their row.
- **Bias.** The matched pairs (Mctrl and Mcentre, the two halves of every slice tail, Mibias and Mref) are side by side with the same orientation. Mnfixed is four fingers of 33.25 um at l = 6 under the 22 x 22 um decoupling MIM. Mfollow has its own nwell tied to vhold. Every tie strip that carries a source or a resistor end is joined to its supply on metal1 (note on ties joined through wells).

Resistors are snaked with the generator and extract within 0.1 % of the schematic's length. The MIMs extract at the generator's 10 nm grid (3.215 um as 3.22 um, within LVS's 1 %).

We simulate our own extraction rather than the kit's. The kit's extraction gives every finger a device of its own (362 against 144) and made the ring bench about three times slower. Ours folds parallel fingers of one size into one instance with m, so the models still bin by the drawn finger, and keeps every wire capacitor. The sign-off matches it against the schematic and against Magic's capacitance (pex, 1328 fF of wiring in the clean-clone CI of 676a7bb). On the first drawn bank the cover bench read 1.6654 and 1.6631 GHz at tt on the two netlists (note on extracted fingers).

| Net | Wiring to vss (fF) | All wiring (fF) | Note |
|---|---|---|---|
| phase1, phase2, phase3 | 10.4, 9.6, 11.3 | 53.7, 50.2, 55.5 | about 8.5 fF of each total is to ptopN and 4.4 fF to nfootN, from the switches' own finger stripes, and about 8 fF to bank7x along the trunk |
| bank nodes | 1.1 (bank1) to 5.8 (bank7a) | 2.7 to 17 | mostly bottom plate to substrate, against the 1 fF estimate |
| nfixed, nvctrl | 80.6, 17.6 | 108, 44 | quiet bias nodes, under the decoupling MIM |

Magic also extracts a plate-to-plate capacitance beside every MIM, from its edge and the wires over it: 1.4 fF on cap4's unit on phase1 (+6 %), 12.5 fF on the eight units of cap7 there, their bridges included (+7.7 %), and 0.9 fF on Cbank0a (+7.8 %) (extracted netlist of commit 8f42151). The kit's MIM model has its own perimeter term, so this may count the edge twice. We simulate what the extraction gives, which makes the small bits slightly heavier (see the carries under Results).

The cell is signed off alone in signoff/ring.toml (kind analog): zero DRC errors in the kit's KLayout deck and in Magic's full rules, an LVS match of 144 devices and 15 ports, and range_high at tt, ss and ff, each at -40 and 125 °C, on the extracted netlist from the cover bench (Testbench). range_high misses at ss and -40 °C (Results), so the cell's sign-off ends SIGNOFF OPEN with that one failure on the pending list. Its layout fault, a bank switch's source drop drawn without its via onto the vss tie (tests/faults/bank_switch_source_open.patch), is caught by LVS.

## Testbench

The `ring` bench (bench/ring/run.py) drives the ring from the bias block with pd low, vctrl from a source through 1 kohm, every code input through 1 kohm and vco loaded with 60 fF. It reads vlo and vhi from the bias block at the corner and then measures every band (4 ranges x 256 cap codes) at both levels, vlo and vhi in two ngspice processes side by side. The cap code is stepped with the ring running, so the bias nodes settle once for each chunk of codes and not once for each band. A chunk starts the ring off its metastable point at its first code, skips 48 edges and measures 2 periods. Every later code arrives with a 100 ps edge, and the bench skips one edge, or four where the code opens cap2 or a higher bit, and measures the next 2 periods. One transient has one time step, a fiftieth of the period of the chunk's fastest code with trap, so a chunk ends where the frequency has fallen by 40 % or after 128 codes. The lengths of the steps come from a coarse probe of cap 0, 64, 128, 192 and 255 in every range, interpolated by period.

| Figure | Meaning |
|---|---|
| cover_low_ghz, cover_high_ghz | ends of the connected cover of all bands that holds 1.0 GHz |
| overlap_pct | least overlap of neighbouring bands (by centre frequency) that reach into 0.8 to 1.2 GHz, as a share of the narrower width |
| range_overlap_pct | least overlap of neighbouring cap codes inside one range, for the pairs that reach into 0.8 to 1.2 GHz, as a share of the narrower width; range_overlap_range and range_overlap_cap name the faster code of the worst pair |
| kvco_pct_per_v | K_VCO/f of the band whose centre is nearest 1.0 GHz |
| kvco_span_min_pct_per_v, kvco_span_max_pct_per_v | least and greatest K_VCO/f of the bands that reach into 0.8 to 1.2 GHz |
| search_0g8_range, search_0g8_cap, search_0g8_kvco_pct_per_v | the band the sequencer's search picks for 0.8 GHz and its K_VCO/f, likewise for 1g0 and 1g2 |
| kvco_spread_pct | largest deviation of those three K_VCO/f from the typical value at 1.0 GHz |
| power_mw | ring plus bias from vdda over whole cycles, band nearest 1.2 GHz, vctrl at vmid |
| vmid_v, vlo_v, vhi_v | bias outputs at the corner |
| sweep_s | wall time of the bias point and the sweep |
| plate_over_vdd_v, plate_low_v | highest open plate over vdda and lowest open plate, every bit open (cap 0), in range 3 at vhi and range 0 at vlo, 20 to 60 ns after the start |
| tune_delay_ns, tune_pole_mhz, tune_kvco_pct_per_v | the tuning port's fit to a small vctrl step at the band nearest 1.0 GHz |

The search figures emulate synth_ctrl's sequencer on the measured table, with the band's frequency at vmid taken as the mean of its f_lo and f_hi. The range with the least 16-period count error at cap 128 wins (the lower range on a tie), then the cap code is found bit by bit with 64-period counts (a fast count keeps the bit) and the nearer of the two bracketing codes is taken. A count is the whole number of cycles in the window at a 100 MHz reference. A bench at ss or ff cannot see the tt run, so the typical K_VCO/f at 1.0 GHz (5.66 %/V, range 3, cap 124 in a tt run on the extracted ring) is a constant in the bench. At tt the spread therefore also shows the tt band's own deviation from it.

bands.csv in the run folder lists range, cap, f_lo_hz and f_hi_hz for every band. `python3 bench/ring/plot.py RUN/bands.csv` draws doc/plots/ring_tuning.png from it.

The ring's own sign-off (signoff/ring.toml) runs a shorter bench, bench/ring/cover.py, on the ring alone with the bias block as its fixture. It sweeps range 3 from cap 0 to a few codes past the probes' estimate of 1.2 GHz, and on to cap 255 or into the lower ranges only if those bands never reach below 1.2 GHz. It prints cover_high_ghz as the top of the connected cover that holds 1.2 GHz. Leaving bands out can only shorten a cover, so this is a lower bound of the whole sweep's figure, at about a fifth of its cost (80 CPU seconds at tt).

The `overlap` bench (bench/ring/overlap.py) reads range_overlap_pct alone, and the row range_overlap_ff_hot runs it on fast silicon at 125 °C and both supply ends, where the carries are widest against a band. After the same coarse probes it sweeps, in every range, only the codes whose estimate lies within 5 % of 0.8 to 1.2 GHz, and extends a run by 16 codes on a side until its end band lies 3 % or more outside the span, more than any carry rises, for at most six rounds. A run that is still open then fails the bench. It prints range_overlap_pct, range_overlap_range and range_overlap_cap as the ring bench does.

`python3 bench/ring/compare.py A/bands.csv B/bands.csv` prints, for every range, the median change of the band centre and of K_VCO/f from run A to run B.

The loop bench gets its preset from `find_preset(folder, target_hz)` in bench/ring/preset.py, with header.spice and cells.spice already staged in folder. It picks the range that holds the target most centrally, bisects the cap code at vmid, measures that band at vlo, vmid and vhi, interpolates vctrl and checks the frequency there. It returns range, cap, vctrl, kvco_hz_per_v and f_at_vctrl_hz.

## Results

All figures are from the extracted ring (with the bias block's schematic), from the `ring` bench of the clean-clone CI run of 676a7bb (stepped sweep, two periods a code).

| Figure | tt | ss | ff |
|---|---|---|---|
| cover_low_ghz | 0.372 | 0.279 | 0.517 |
| cover_high_ghz (1.2 or more) | 1.625 | 1.249 | 2.235 |
| overlap_pct (15 or more) | 63.2 | 49.9 | 74.5 |
| range_overlap_pct (15 or more) | 37.5 (range 0, cap 6) | 43.1 (range 1, cap 0) | 44.3 (range 0, cap 6) |
| search for 0.8 GHz: band, K_VCO/f (%/V) | 1, 112: 5.64 | 3, 105: 5.49 | 0, 104: 5.56 |
| search for 1.0 GHz: band, K_VCO/f (%/V) | 3, 124: 5.67 | 3, 48: 5.15 | 1, 148: 5.57 |
| search for 1.2 GHz: band, K_VCO/f (%/V) | 3, 72: 5.43 | 3, 7: 4.82 | 2, 128: 5.94 |
| kvco_spread_pct (10 or less) | 4.0 | **14.8, missed** | 4.9 |
| K_VCO/f in 0.8 to 1.2 GHz, %/V | 5.06 to 6.26 | 4.72 to 6.11 | 5.05 to 6.34 |
| power_mw | **6.89 (range 3, cap 72), over 4.5** | **5.26 (range 3, cap 7), over 4.5** | **9.24 (range 3, cap 186), over 4.5** |
| plate_over_vdd_v (0.15 or less), plate_low_v (0 or more) | 0.051, 0.286 | 0.022, 0.233 | -0.071, 0.251 |
| vmid, vlo, vhi (V) | 0.454, 0.343, 0.564 | 0.431, 0.326, 0.536 | 0.477, 0.360, 0.593 |
| tune_delay_ns, tune_pole_mhz | 0.19, 141 | 0.18, 92 | 0.24, 223 |

The overlap bench of the row range_overlap_ff_hot reads 40.8 % at ff, 1.71 V and 125 °C (range 2, cap 127) and 46.1 % at 1.89 V (range 0, cap 63) in the same run. The cover bench of signoff/ring.toml reads cover_high_ghz 1.511 and 1.690 GHz at tt, 1.0405 and 1.249 GHz at ss and 2.235 and 2.283 GHz at ff, at -40 and 125 °C, in the same run. ss at -40 °C misses 1.2 GHz (pending); ss at 125 °C keeps 4.1 % over it, with 1.2 GHz at cap 7 of range 3.

The spread is taken against 5.66 %/V, the tt value at 1.0 GHz of an earlier extracted run; this run reads 5.67 %/V for the same band. At ss the search puts 1.0 and 1.2 GHz in range 3 at cap 48 and 7, where the ring follows vctrl least steeply, and the spread misses as it did on the schematic. power_mw is taken in the band whose centre is nearest 1.2 GHz, which at ff is now range 3 at cap 186, with more stage current than range 0 at cap 11 in the runs before the bank of units (5.45 mW there); the band search itself picks range 2 at cap 128 for 1.2 GHz at ff.

power_mw misses the 4.5 mW of the plan at every corner. The loop's power row at ratio 12 is met at 12.2 mW against 18 (power bench, same CI run).

### Extracted against schematic

The drawn ring is slower than the schematic with estimated wires by about 13 % over most of each range and by about 19 to 21 % at its top end, close to the 20 % that the ss margin was set for. K_VCO/f rises a little at tt and ss, because the ring's own capacitance grew more than the bands' steps. The table gives the median change over the 256 codes of each range, from the clean-clone CI run of e91bca9, with the first drawn bank, against the schematic runs of the same benches (signoff sim at each corner on c39e988, with vhold at 1.12 V), with `bench/ring/compare.py`.

| Corner | Band centre, ranges 0 to 3 | K_VCO/f, ranges 0 to 3 | Range 3, cap 0 |
|---|---|---|---|
| tt | -13.4, -13.4, -13.1, -12.8 % | +0.3, +2.8, +3.8, +4.3 % | 1.642 against 2.032 GHz (-19.2 %) |
| ss | -13.6, -13.3, -13.0, -12.5 % | +4.2, +6.4, +6.7, +6.4 % | 1.262 against 1.555 GHz (-18.8 %) |
| ff | -12.4, -13.3, -13.4, -13.6 % | -2.7, -0.5, +1.0, +2.0 % | 2.257 against 2.854 GHz (-20.9 %) |

The schematic runs also differ from this ring in vhold and cap7. On the extracted ring those two changes moved the band centres by +0.2 to +1.5 % and K_VCO/f by -1.8 to -2.8 % at tt and ss (the first extracted run, signoff run on 45ab479, against the CI run of e91bca9), so most of each difference in the table is the layout.

### Noise

The loop model's device-noise estimate (model bench on the extracted ring, band nearest 1.025 GHz, same CI run) gives the following. In the extracted netlist of that run the largest shared sources are named x12 (Mnfixed, the fixed sink diode), x48 (Mnvctrl, the vctrl sink diode) and x26 (Mpcopy); Magic's numbering changes with the layout.

| Figure | tt | ss | ff |
|---|---|---|---|
| jitter_ps, 10.25, 10 kHz to 50 MHz (15 or less, estimate) | 9.99 | 10.45 | 9.52 |
| noiseless residue (ps) | 9.50 | 9.95 | 8.76 |
| ring_pn_dbc, L(1 MHz) at 1 GHz (-95 or less) | **-94.15, missed** | **-93.89, missed** | **-91.90, missed** |
| shared_jitter_max_ps (1.5 or less) | 1.32 (Mpcopy) | 1.34 (Mpcopy) | **1.69 (Mnfixed), missed** |
| bandwidth (MHz) | 5.23 to 6.32 | 5.67 to 6.44 | 5.67 to 6.04 |

On the schematic (CI run of afa74d7) the same figures were -91.7, -94.1 and -88.5 dBc/Hz and 1.85, 1.35 and 2.92 ps.
