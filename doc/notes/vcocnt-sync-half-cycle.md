# vcocnt: half-cycle synchronizer path at ss

The first counter had a rising-edge flop sampling cnten and a falling-edge flop behind it, whose output gated the count clock. At ss the static flops need about 430 ps from clock to output, which is more than the 400 ps half period at 1.25 GHz. The second flop therefore sampled the first one a whole cycle late, or near its transition. Its own output changed only 60 ps before vco rose again, so the gated clock could lose part of a pulse.

Both synchronizer flops now run on the rising edge, and the gate enable passes through a latch that is transparent while vco is low. The enable can therefore change only while vco is low, whatever the flop delay, and a late flop moves the window by a whole cycle but never cuts a pulse.
