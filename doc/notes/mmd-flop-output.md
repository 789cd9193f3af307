# mmd: TSPC flop output inverter reversed

The first divider netlist gave no output edges, and every counter bit sat near 0.8 V at tt. The output inverter of `mmd_tspc` had been instantiated with its input and output swapped, so it drove the dynamic stage-3 node against the stage that should set it.

We swapped the connections and wrote the output stage out as two devices, which also let us widen it (0.65/1.3 um) for the fan-out of the counter bits. The divider then counted every modulus from 7 to 15 at tt.
