# mmd: counter carry too slow at ss and 1.25 GHz

At ss (1.71 V, 125 °C) and 1.25 GHz the divider set to 15 ran 11-cycle periods. The cycle counter stepped from 8 to 13 and from 0 to 13, with bit 2 set wrongly each time. The carry into bit 2 took four gates after the flop (nand, inverter, xnor, nor), and when bits 0 and 1 fell the xnor output pulsed high while the carry was still settling. The TSPC first stage caught the pulse, and the input only went low again after the clock had risen. The clock buffer was also too weak, with rise times near 250 ps on the 70 fF clock net.

We now register the carries into bits 2 and 3 one cycle ahead (`k1`, `k2`), so every counter path has at most two gates after a flop. The clock buffer was widened to 5/10 um. Every modulus from 7 to 15 then counted correctly at ss and 1.25 GHz. The retiming bench now runs each modulus at 1.25 GHz with a fixed word and reports the periods and high times that are wrong as `fast_wrong_periods`.
