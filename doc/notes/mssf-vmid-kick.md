# mssf: the T-switch tie kicks vmid

While the mssf was simulated with a plain resistor divider as its vmid source (5 kohm, no capacitor), vmid jumped by up to 60 mV at every ph2 edge. The tie device of the S2 T-switch connects the middle node to vmid whenever S2 is open, so at each ph2 edge the middle node (about 30 fF of junction and overlap) and the tie gate overlap dump their charge into vmid.

The mssf cannot avoid this without losing the quiet level that keeps the hold node's leakage low. vmid must therefore be decoupled in the bias block. The charge per edge is about 1 fC, which a 3 pF MIM capacitor on vmid turns into about 0.3 mV (estimated, not simulated). The same applies to any block that uses vmid as a reference while the loop is running.
