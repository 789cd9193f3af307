# Ring frequency did not follow the starve current

The first cut had every stage device at 2 x Lmin (switches 12/24 um, sources 48/120 um at L = 0.3 um). With the bias current doubled the frequency rose by only 1.29 times, and the V-to-I's 11 %/V of current gave 3 %/V of frequency. The switches were the limit. A switch conducts only while its input ramps through the middle of the swing, and at that gate voltage an L = 0.3 um nfet carries about 25 uA/um, so the stage current was set by the switch and not by the source.

Moving the starve devices next to the output (switch at the rail) was tried and made things worse, because the 160 um source drain then loads the output node.

We kept the sources and sinks at 2 x Lmin, where their flicker noise matters, and made the switches Lmin (24/48 um). The node capacitance was then brought back up with a fixed 82 fF MIM on each stage, so the cap0 step stays near 0.5 %. The ring now scales as about I^0.57 and the range bits give 1.65 times from range 0 to range 3 at cap 0 (tt, schematic).
