# outbuf: clkout duty at the slow corner

The first cut of the driver (final inverter n 4 um and p 8 um, pre-driver n 1 um and p 2 um, clock gates with 0.84 um pfets) shortened every high pulse of clkout. With selsyn held high and vco at 1.2 GHz, clkout was high for 338 ps of the 833 ps period at tt (41 %), and at ss the output only reached 1.42 V.

The pfets of the merge gate and of the final stage were too weak for their loads, so each rising edge lagged its falling edge. The shortfall added up over the six stages from the vco pin to clkout, and it was worst at ss.

We widened the gate pfets to 1.26 um, the vco buffer pfets to 1.3 um, the pre-driver to n 1.6 um and p 3.2 um, and the final stage to n 6 um and p 15 um. A first try with a 5 um final nfet and a 1.8 um pre-driver nfet overshot the other way at ss (low pulses of 378 ps, 45 %, in the outsw bench), so the last step moved width from the pre-driver nfet to the final nfet. In the steady run clkout is now high for 408 ps at tt, 419 ps at ss and 398 ps at ff, while the bench's vco is high for 412 to 415 ps. The block's supply power in vco mode went from 0.99 mW to 1.17 mW at tt.
