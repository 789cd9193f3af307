# Ring frequency read before it had settled

The closed loop at ratio 10 ran its oscillator at 0.988 GHz at the preset
vctrl of 0.453 V, while the preset finder had read 0.99987 GHz there. A
single band run at tt showed the cause: measured over edges 3 to 11 after the
start the ring gives 1.002 GHz, over edges 20 to 28 it gives 0.9882 GHz and
over edges 45 to 53 it gives 0.9880 GHz. The gate node of the stage sinks
(ngate, about 0.46 pF on a diode-connected device) is shifted by the
oscillating drains through their overlap capacitance and takes about 15
cycles to reach its new level.

The band runs of the ring bench and the preset finder skipped only two edges,
so every band read about 1.4 % fast. They now skip 16 edges, after which
0.07 % is left (edges 16 to 22 read 0.9887 GHz against 0.9880 GHz at edges 28
to 34), and measure over six periods. This makes the ring bench about twice
as long.
