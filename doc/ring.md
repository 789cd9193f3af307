# Ring oscillator and bias

The oscillator is a three-stage current-starved ring. Each stage is an inverter pair of switches between a PMOS current source and an NMOS current sink, and every source and sink mirrors one control current, so the frequency follows that current. The current comes from a V-to-I that reads vctrl at MOS gates only. The band is chosen by range[1:0], which scales the current, and by cap[7:0], a binary cap_mim_m3_1 bank on the stage outputs. A two-inverter buffer restores full-swing CMOS on vco and drives the 60 fF of the four vco loads.

The bias block makes I0 (about 20 uA) and the three window levels vmid, vlo and vhi for the mssf.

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
| bias | vmid, vlo, vhi | output | 0.25, 0.20 and 0.30 of vdda, for MOS gates and the preset switch only |

## Ring

The stage sources and sinks are 160/0.3 um and 64/0.3 um, at twice the minimum length because their flicker noise is the ring's phase noise. The switches are 48/0.15 um and 24/0.15 um. At 0.3 um the switches, and not the sources, set the stage current while the input ramps through mid-swing, and the frequency then barely follows the control current. A fixed 82 fF MIM on every stage output sets the node capacitance so that the smallest cap step is near 0.5 %.

The control current into the ngate diode is the sum of up to three V-to-I slices. A slice holds a fixed PMOS source and a small lvt PMOS pair whose tail is 4.3 % of the fixed current. The pair compares vctrl with vref, which is 0.25 of vdda from a res_high_po divider inside the ring, so it sits at the same fraction as vmid. As vctrl rises the pair steers more of its tail into ngate. The lvt pair still works with vctrl at 0.15 V. The frequency rises monotonically from 0.15 to 0.9 V, and its slope about halves towards both ends as the pair runs out of linear range.

The range bits switch whole slices (weights 2, 1 and 2, so the current is 1, 1.5, 2 and 2.5 times), and the pair's transconductance therefore scales with the current. At tt the four ranges give 1.06, 1.34, 1.55 and 1.75 GHz at cap 0.

The cap bank is binary and placed as follows. cap0 is two 2 x 2 um MIMs in series, and its switch shorts the lower one, because 2 x 2 um is the smallest MIM. The upper bits are split evenly over the three stages and trimmed 5 to 10 % below binary, which keeps every step between neighbouring codes positive and at most 1.06 % at tt.

| Bit | MIM | Stage output |
|---|---|---|
| cap0 | 2 x 2 um pair in series (4.7 fF step) | phase1 |
| cap1 | 2 x 2 um (9.5 fF) | phase2 |
| cap2 | 2.86 x 2.86 um (19 fF) | phase3 |
| cap3 | 4.12 x 4.12 um (37 fF) | phase1 |
| cap4 | three of 3.24 x 3.24 um (3 x 23.4 fF) | all three |
| cap5 | three of 4.58 x 4.58 um (3 x 45.4 fF) | all three |
| cap6 | three of 6.5 x 6.5 um (3 x 89.5 fF) | all three |
| cap7 | three of 9.23 x 9.23 um (3 x 178 fF) | all three |

Every bit switch is an NMOS to vss with W in proportion to its capacitance (Ron x C under 10 ps).

## Bias

I0 is Vgs/R. Msense holds its own Vgs across Rset (res_high_po, 38.6 k), and the lvt PMOS mirror copies the current into Msense, into the core and out of ibias. With constant I0 the ring runs about 7 % slower at -40 °C and 5 % faster at 125 °C than at 27 °C. Msense is wide, so its Vgs falls with temperature and I0 drops from 21.2 uA at -40 °C to 18.1 uA at 125 °C. With this bias the ring's frequency (range 1, cap 64, vctrl at vmid, tt) is 2.6 % lower at -40 °C and 0.9 % lower at 125 °C than at 27 °C.

A weak pull-up drives the start-up device while the core is off and is pulled low once drive rises. pd high shuts the mirror, the core and the start-up, and ibias then falls to about 70 mV at the ring's diode. The window divider (240 k in total) stays on.

vmid has a 3 pF MIM, because the mssf's T-switch dumps about 1 fC into it at every ph2 edge. With the divider's 45 k source resistance vmid settles with a 135 ns time constant.

## Testbench

The `ring` bench (bench/ring/run.py) drives the ring from the bias block with pd low, vctrl from a source through 1 kohm, every code input through 1 kohm and vco loaded with 60 fF. It reads vlo and vhi from the bias block at the corner and then measures every band (4 ranges x 256 cap codes) at both levels, vlo and vhi in two ngspice processes side by side. The cap code is stepped with the ring running, so the bias nodes settle once for each chunk of codes and not once for each band. A chunk starts the ring off its metastable point at its first code, skips 48 edges and measures 4 periods. Every later code arrives with a 100 ps edge, and the bench skips one edge and measures the next 4 periods. One transient has one time step, a fiftieth of the period of the chunk's fastest code with trap, so a chunk ends where the frequency has fallen by 15 % or after 64 codes. The lengths of the steps come from a coarse probe of cap 0, 64, 128, 192 and 255 in every range, interpolated by period. Note that a bit that opens with the ring running leaves its lower plate at a level set by the moment it opened, which moves the band by up to 0.2 % at tt and 1 % at ff (see the notes on how the bits were switched and on the stepped sweep).

| Figure | Meaning |
|---|---|
| cover_low_ghz, cover_high_ghz | ends of the connected cover of all bands that holds 1.0 GHz |
| overlap_pct | least overlap of neighbouring bands (by centre frequency) that reach into 0.8 to 1.2 GHz, as a share of the narrower width |
| kvco_pct_per_v | K_VCO/f of the band whose centre is nearest 1.0 GHz |
| kvco_span_min_pct_per_v, kvco_span_max_pct_per_v | least and greatest K_VCO/f of the bands that reach into 0.8 to 1.2 GHz |
| power_mw | ring plus bias from vdda over whole cycles, band nearest 1.2 GHz, vctrl at vmid |
| vmid_v, vlo_v, vhi_v | bias outputs at the corner |
| sweep_s | wall time of the bias point and the sweep |

bands.csv in the run folder lists range, cap, f_lo_hz and f_hi_hz for every band. `python3 bench/ring/plot.py RUN/bands.csv` draws doc/plots/ring_tuning.png from it.

The loop bench gets its preset from `find_preset(folder, target_hz)` in bench/ring/preset.py, with header.spice and cells.spice already staged in folder. It picks the range that holds the target most centrally, bisects the cap code at vmid, measures that band at vlo, vmid and vhi, interpolates vctrl and checks the frequency there. It returns range, cap, vctrl, kvco_hz_per_v and f_at_vctrl_hz.

## Results

All figures are from the schematic with estimated wire loads, from the `ring` bench (stepped sweep) in the clean-clone CI run of commit 3e47806, with every bench of the configuration running at once on eight cores. The band nearest 1.0 GHz gives kvco_pct_per_v, and the band nearest 1.2 GHz gives power_mw.

| Figure | tt | ss | ff |
|---|---|---|---|
| cover_low_ghz | 0.326 | 0.252 | 0.435 |
| cover_high_ghz | 1.722 | 1.256 | 2.385 |
| overlap_pct (15 or more) | 63.0 | 6.0 (missed) | 81.5 |
| kvco_pct_per_v | 7.46 (range 2, cap 82) | 5.97 (range 1, cap 3) | 9.95 (range 1, cap 114) |
| K_VCO/f in 0.8 to 1.2 GHz, %/V | 6.2 to 8.3 | 5.4 to 6.9 | 4.7 to 10.5 |
| power_mw | 3.34 (range 1, cap 14) | 3.52 (range 3, cap 21) | 4.22 (range 1, cap 73) |
| vmid, vlo, vhi (V) | 0.454, 0.361, 0.547 | 0.431, 0.343, 0.519 | 0.477, 0.379, 0.574 |
| sweep wall time | 15.5 min | 15.1 min | 16.0 min |

The sweep is 2048 band runs in two ngspice processes, stepped with the ring running from one band to the next (note on the stepped ring sweep). The wall times above were taken with the machine shared by every other bench; the CPU time of the sweep was not recorded in that run.

K_VCO/f moves with the corner (about 5 %/V at ss to 10 %/V at ff) and by up to 30 % between bands at one corner, so the loop model must take it per band from bands.csv rather than as one number.

At ss the overlap misses the specification's 15 %. The note on the ss band overlap gives the cause and the next fix. The figure judges all bands in frequency order, so the four ranges fill each other's gaps. Inside a single range, between 0.8 and 1.2 GHz (figures of the earlier sweep from a fresh operating point per band, not recomputed for the run above), the least overlap is 15.7 % (range 0) to 51 % (range 3) at tt, but ranges 1 and 2 have gaps at ff (-3.5 and -25 %) and every range but range 2 has one at ss. The sequencer's binary search inside one range can therefore end next to a gap at ss and ff.

The frequency rises monotonically with vctrl from 0.15 to 0.9 V at ss and ff in range 0 at cap 0 and range 3 at cap 255, and its slope about halves at both ends. With the settling fix, find_preset at tt for 1.0 GHz returns range 3, cap 119 and vctrl 0.462 V, and the closed loop's pre-run, held open at that preset, ran at 0.9995 GHz.
