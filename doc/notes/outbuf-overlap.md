# outbuf: both clocks enabled after a selsyn change mid-switch

At ff the outsw bench stopped on its own check that clkout runs on ref before the first toggle. The block has no reset, and the operating point came up with both ref flops low, so ref was still being switched on (refmid high, enref low) when selsyn rose at 14 ns. The vco side saw only enref low, raised envco at about 15.4 ns, and enref rose at the 15 ns ref edge anyway. Both gates were open for about a nanosecond. No runt appeared because ref was low at the time, but with another phase the merge gate would have ORed the two clocks.

The cause is the usual two-input request (selsyn and the other side's enable). It only holds while selsyn stays put until the previous switch has finished, and a start-up without reset breaks that.

Each request now also takes the other side's first flop (refreq from selsyn, vcomid and envco, vcoreq from the inverted selsyn, refmid and enref). A side that is part way through switching on then passes one whole cycle and lets go before the other starts. This relies on a ref period being longer than three vco periods, which holds with margin from 0.8 to 1.25 GHz. With the change, a scratch sweep at tt and ff (vco 1.2 GHz) showed no overlap of enref and envco and no runt. It moved the falling selsyn through the vco side's enable in 0.2 ns steps and raised it again while ref was being switched back on. The same start-up case passes too. The bench now holds selsyn low for two ref periods before the first toggle and keeps the check.
