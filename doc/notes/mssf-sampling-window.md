# mssf: S1 stayed closed into the next XOR pulse

The first pole run at tt settled vctrl at 0.64 V, against about 0.45 V expected at quadrature. The waveforms showed that ph1 fell 0.45 ns after ref, and S1 opened later still, while the XOR outputs rose again 0.2 ns after ref fell. C1 therefore picked up the start of the next charging pulse before S2 shared it with C2.

The gap delay in nonov was in series with the outputs, so it slowed both edges of each phase. We moved the two delay chains into the cross feedback, so ph1 and ph2 are NOR outputs and fall two gates after ref, while only their rising edges wait for the other phase. In mssf the S1 enable is now a NAND of ph1 and the inverted preset. In xorcomb a shared ref buffer (first inverter at L = 0.35 um) holds the XOR edges back. At tt the S1 nfet gate now falls 150 ps before the XOR outputs start their next rise. This margin must be checked again whenever the nonov, mssf or xorcomb input stages are resized.
