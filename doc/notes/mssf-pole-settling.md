# mssf: sharing pole slower than C2/(C1 + C2)

The pole bench gives z = 0.66 per period at tt (6.7 MHz), where fully settled sharing of C1 = 2.4 pF into C2 = 3.2 pF would give z = 0.57 (8.9 MHz). The difference is the part of C1's old charge that survives ph1. With R_eq plus S1 at about 0.8 kohm on C0 + C1 and ph1 about 4.6 ns long, C1 keeps roughly 15 % of its starting error, and the pole becomes (C2 + 0.15 C1)/(C1 + C2).

We have not changed the design for this. A faster R_eq C would lower the centre below vmid and raise K_PD, which is already 0.40 V/ns against the 0.27 V/ns planned. The model should take z, K_PD and the centre from this bench at each corner rather than from the capacitor ratio.
