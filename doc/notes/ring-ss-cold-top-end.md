# The drawn ring misses 1.2 GHz at ss and -40 °C

The ring's top end was set for the layout at the signed-off corners: at least 1.53 GHz at ss (1.71 V, 125 °C) in the schematic, for a drawn ring about 20 % slower. The extracted ring keeps 1.269 GHz there. The ss_cold crossing (ss, 1.71 V, -40 °C) is slower still. Since the fixed current comes from res_high_po resistors and no longer from I0, whose temperature coefficient had been set against the ring's, cold costs the top end about 17 % (1.562 GHz at ss against 1.293 GHz at ss_cold, schematic, crossings run on 4935ce0). The layout takes another 18 %, and the extracted ring's cover at ss_cold ends at 1.058 GHz (ring bench at the crossing, extracted, commit cce414f).

No fix is in this tree. The top end at ss_cold needs about 15 % more, which more fixed current in range 3 (a shorter Rfixed1 or a fourth slice) or less fixed load (the 58 fF Cload MIMs, which hold the cap0 step under 1 % at the fast end of range 0) could give, each with its cost in power, noise or overlap. The margin target for the next ring should be taken at ss_cold on the extracted ring, not at ss.

The bank of units (note on the hot carries) costs the top end a little more: the cover bench of the ring's sign-off reads 1.0405 GHz at ss and -40 °C, 1.249 GHz at ss and 125 °C and 1.511 GHz at tt and -40 °C (extracted, clean-clone CI of 676a7bb).
