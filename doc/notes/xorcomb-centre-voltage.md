# xorcomb: sampled centre above vmid

With R_eq = 0.8 kohm the settled vctrl at quadrature was 0.49 V at tt, even after the sampling window was fixed, against vmid = 0.25 VDD = 0.45 V. The cause was S1, whose 225 ohm on-resistance near 0.5 V adds to R_eq in the C1 branch, so the charging time constant was about 2.9 ns rather than 2.2 ns.

S1 was widened to an nfet of 10 um and a pfet of 20 um (about 100 ohm) and R_eq was lowered to 0.72 kohm, with the legs recomputed so that each resistor plus its 135 ohm driver is 0.72 kohm divided by its weight. The centre is now 0.466 V at tt. A remaining offset from vmid costs phase margin in the XOR window at about 2.5 ps per mV, because K_PD is 0.4 V/ns.
