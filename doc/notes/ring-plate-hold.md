# Open-plate hold and the tuning port's slow tail

An open bank switch conducts when its drain swings below ground, which at ss took most of cap0 and cap1 (note on the ss band overlap). The first repair tied every open lower plate to vhold (0.45, later 0.55 of vdda, from a 200 k divider inside the ring) through a weak NMOS whose gate is the inverted bit. The bands at one vctrl then looked right: at range 1 every step between neighbouring codes lay between 0.26 and 0.75 % at tt (scratch runs by hand, ring and bias, schematic).

A 20 mV step of vctrl then showed two responses at once. At cap 0 (every plate open) about a quarter of the frequency change came within 2 ns and the rest over about 100 ns, and the settled K_VCO/f was 10.7 %/V, where a linear hold on an ideal vhold gives 4.8 %/V (tt, range 2). At cap 255 (every plate shorted) the response was fast. Replacing the divider by an ideal source inside the scratch copy removed the tail, so the plates were moving vhold.

The cause is the hold itself. An NMOS with its gate at vdda passes current freely while the plate is below vhold and hardly at all above it, so it pumps the plate up and passes a rectified current into vhold that depends on the stage waveform. The divider's 50 k turned that current into a vhold that followed vctrl, and the open plates' levels moved the frequency with it. Weaker holds made it worse (they lowered the frequency at cap 0 by 2 to 4 % at tt, a sign that the plates sank until the switches conducted again), and stronger holds loaded the small bits at ff.

The fix has two parts. Each hold is now an NMOS switch in series with a res_high_po resistor, the switch well under the resistor, for an R x C of about 1.5 ns, so the hold is close to linear. vhold comes from an lvt PMOS follower of vref (about 1.5 k out, 43 uA) with 1 pF on it, so the plates' current no longer moves it. With both, the same step reaches 90 % in 5.9 ns at cap 0 and in 3.2 ns at cap 146, and K_VCO/f at cap 0 is 4.7 %/V (tt, range 2, schematic, by hand). A plate that opens with the ring running still needs a few ns to settle, so the ring bench skips four edges after a code that opens a bit (note on the stepped ring sweep).

vhold sat at 1.12 V at tt, and the hold still pulls harder while the plate is below vhold than above it, so an open plate rode well above vhold. At range 3, cap 0 and vhi (every plate open, the fastest band) the plates of cap1, cap5 and cap7 swung from about 1.0 to 2.66 V at tt, 0.99 to 2.68 V at ff and 0.77 to 2.42 V at ss, up to 0.8 V over vdda on the switch's drain, far more than a 1.8 V device should see (schematic, by hand with the ring bench's band deck and the corners' headers). The follower's gate now sits at vss instead of vref, so vhold is one lvt Vsg above ground: 0.75, 0.78 and 0.69 V at tt, ff and ss. The same band then swings from 0.26 to 1.91 V at tt, 0.27 to 1.89 V at ff and 0.26 to 1.78 V at ss, and range 0 at vlo (the slowest edges) from 0.24 to 1.84 V, so no plate rises more than 0.11 V over vdda and none comes near ground (same runs). The ring bench now prints the highest plate over vdda and the lowest plate, held by project rows at 0.15 V and 0 V.
