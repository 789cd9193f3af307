# refdcc: ramp current too weak in the first cut

In the first cut the ramp was charged by a pfet_01v8 of 1/2 um with vctl on its gate, through a switch that stopped the current while ref was low. The bench (`signoff sim signoff/reissuesynth.toml refdcc --corner tt`, schematic) ended at 64.1% output duty for every input duty, with vctl pinned at the amplifier's lower limit (0.24 V) and the integrator's input 0.25 V above half supply.

The pfet_01v8's threshold at these lengths is close to 0.9 V, so even with its gate near ground it gave the 35 fF ramp about 4 uA, and the ramp needed most of a period to reach the reset threshold. A DC sweep of a 6/1 um pfet_01v8 at 0.5 V drain-source voltage gave 8.5 uA at 1.2 V gate-source and 0.1 uA at 0.9 V, while a pfet_01v8_lvt of the same size gave 19 uA at 1.0 V.

A second try with a 3/1 um pfet_01v8 locked at 51% but with vctl near 0.5 V, where ss would run out of range, and it showed a ripple of about 190 mV on vctl in every period. The switch moved src by 0.8 V at each edge and the gate capacitance of the current source coupled that into vctl, which at high frequency only had the integrating capacitor in series with the amplifier's input to hold it.

The current source is now a pfet_01v8_lvt of 3/1 um, which settles vctl at 1.07 V at tt, 1.00 V at ss, 1.17 V at ff, 0.77 V at ss_cold and 1.21 V at ff_hot_low (bench refdcc, schematic). The current is steered to vss while ref is low rather than stopped, so src moves by about 0.1 V, and 0.2 pF from vctl to vddd holds the rest. The comparator's threshold was lowered to about 0.65 V (nfet 1 um, pfet 0.42 um) to leave headroom for the ramp switch. The ripple on vctl is now 49 mV peak to peak at tt, the same in every period, so it does not move the duty.
