# mmd: even moduli stall at 1.25 GHz at ss and -40 °C

At the ss_cold crossing (ss, 1.71 V, -40 °C, passives high) the mmd_retime bench stopped in its top-frequency check, before the retiming sweep, with "modulus 8 at 1.25 GHz: 1 output edges" (`signoff sim bench/crossings/crossings.toml mmd_retime --corner ss_cold`, schematic). So wrong_loads was not measured there.

In that run's 28 ns decks at 1.25 GHz, every even modulus (8, 10, 12 and 14) gave one fbdiv pulse, which rose at 1.4 ns and fell between 4 and 8 ns, and fbdiv then stayed low. Moduli 7, 9, 13 and 15 counted right, and 11 gave one 22-cycle period, so it missed one output. The same even-modulus deck rerun by hand from that run's folder with the oscillator at 1.2 GHz and at 1.0 GHz counted every period right (8, 10, 12 and 14 cycles).

So at ss and -40 °C the divider's top frequency lies between 1.2 and 1.25 GHz. The specification's 1.2 GHz still works, but the bench's 1.25 GHz margin does not. At CI's ss (125 °C) the same check passes, so cold, not heat, is the slow case for this logic at 1.71 V, which fits the higher threshold voltage of the ss devices at -40 °C. We did not probe the counter's inner nodes at ss_cold, so which path fails first (the even moduli's half-period count or the carry that the note on the counter carry registered early) is not known yet.
