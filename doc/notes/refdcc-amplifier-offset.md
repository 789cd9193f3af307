# refdcc: integrator offset from the amplifier's mirror

With the ramp fixed, a 1 us run of the bench deck at tt (input at 40%, schematic, run by hand with trtol = 1) settled at 49.84% output duty, and the area of ref over the last 20 periods was 49.76% of VDD. The integrator therefore held its input about 4.4 mV off half supply.

The amplifier's load was a pfet_01v8 mirror of 2/2 um. Its diode sat near 0.9 V while vctl settles near 1.07 V, and with an nfet pair of 1 um length the gain was low enough (about 40) that this difference in drain voltage became the offset.

The pair is now 4/2 um and the mirror is a pfet_01v8_lvt of 2.5/2 um, at the ramp source's current density, so the diode sits where vctl settles and follows it over the corners. The same run then gave an output area of 49.99% and a duty of 50.05 to 50.07% at 50 ns crossings, with the mirror at 1.082 V and vctl at 1.067 V.
