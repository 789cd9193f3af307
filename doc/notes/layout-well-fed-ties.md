# Bias ties joined to their supply only through a well

The first integrated ring passed DRC and failed LVS on four devices of the bias part, each with a source or drain on vdda or vss that reached its supply only through an nwell or the substrate. The part's own test had matched, because plain netgen takes a join through a well or the substrate as a connection. The sign-off's LVS does not, and treats such a terminal as open.

The devices themselves were wired. Four tie strips were not: the upper vdda n tap strip (the range inverters' PMOS, the slices, Mpmirror, the base tails and Mpvctrl hang on it), the lower vss p tap strip (the range inverters' NMOS, Mnvctrl, Mpvcopy, Mpcopy), the vss p tap above the slices (the lvt pairs' drains and Rbottom) and the vss p tap beside the follower (Mfollow's drain). Each was joined to its supply net only by the tap contacts into the well or the substrate.

The strips are now joined on metal1: a 0.4 um vss strip down the bias part's left edge, a 0.5 um bar from the bottom vss strip to the lower-row strip, a 0.6 um bar between the two vdda strips in the left nwell, and the follower's strip carried down the right-hand p tap. To check the whole ring for the same slip, a flat copy of the GDS with every tap contact erased was extracted and compared with the normal extraction. Before the fix vss split into four pieces and vdda into two; after it nothing splits (scratch run on the layout of 972f3e0). signoff's lvs check then passes.
