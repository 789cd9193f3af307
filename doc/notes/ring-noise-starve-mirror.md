# Ring phase noise is set by the starve-gate mirror

The device-noise estimate of the loop model (`bench/model/noise.py`, schematic, band nearest
1.025 GHz) puts the free-running ring at about -70 dBc/Hz at 1 MHz offset, scaled to 1 GHz, at
every corner. The loop budget of the architecture ("reissuesynth architecture", Loop budget) gives
the ring -95 dBc/Hz for its 4 ps share of the jitter, so the ring misses by about 25 dB. Through a
first-order high-pass at f_K = 3.3 MHz this leaves 43 to 59 ps rms from 10 kHz to 50 MHz (an
estimate), against 15 ps for the whole loop.

| Corner | L(1 MHz) at 1 GHz (dBc/Hz) | white part (dBc/Hz) | flicker part (dBc/Hz) | ring-only jitter (ps) |
|---|---|---|---|---|
| tt | -70.5 | -79.5 | -70.9 | 48.4 |
| ss | -71.5 | -78.7 | -72.1 | 43.3 |
| ff | -68.9 | -79.9 | -69.0 | 58.6 |

The stage devices themselves are quiet. Their own noise, weighted by the impulse sensitivity at 24
points of the cycle, is 24 to 28 dB below the total. Almost all of it comes from the devices that
carry the starve current of all three stages at once: Mngate and Mcopy (1.35/0.3 um), Mref and
Mibias (2/1 um), then Mpmirror and the bias block's output mirror. Their noise moves ngate and
pgate, so every stage's current, and with it the frequency, moves together. A relative noise of
the mirror current turns almost one for one into relative frequency noise. Mngate alone is about
45 % of the total at tt (-73.8 dBc/Hz), mostly flicker, which for its 0.4 um² of gate is about
1e-13 per Hz of the current at 1 MHz.

## Each shared source through the loop

The estimate now gives every device's frequency noise as a spectrum from 10 kHz to 10 MHz, and the
model bench integrates each shared device alone through the loop's own error transfer |1 − H|² at
10.25, from 10 kHz to 50 MHz (model bench at tt, ss and ff, schematic, runs of 659e56b). The
free-running ring is unchanged at -70.5, -71.5 and -68.9 dBc/Hz. Its coloured noise falls as
f^-0.8 in frequency from 100 kHz to 1 MHz, a little flatter than flicker, so extending L(1 MHz)
as 1/f³ had overstated the low offsets. With the spectra the model's jitter row reads 35.3, 33.9
and 37.6 ps at tt, ss and ff, against 37.7, 36.4 and 38.3 ps before. Every large shared device is
several times over the 1.5 ps that one shared source may take:

| Jitter through the loop (ps) | tt | ss | ff |
|---|---|---|---|
| Mngate | 23.7 | 22.0 | 29.7 |
| Mref | 15.8 | 15.0 | 15.2 |
| Mibias | 15.6 | 14.6 | 15.0 |
| Mcopy | 12.5 | 12.9 | 7.1 |
| Mpmirror | 6.7 | 7.2 | 5.9 |
| bias block's Mpdiode | 5.7 | 6.3 | 4.9 |
| whole ring | 36.9 | 35.5 | 38.8 |
| the stages' own devices | 1.6 | 1.8 | 2.6 |

Mngate's noise density must therefore come down by about 26 dB at ff, and that of every device in
the table by at least 10 dB. The rebuilt ring is judged by these figures at every corner, and
`ring_jitter.csv` in the model bench's folder lists every device.

## Two starve pairs

The ring now gives every stage a fixed pair and a vctrl pair (ring and bias document). The fixed pair carries about 90 % of the stage current from Mnfixed and Mpfixed, 1 um long and each carrying a quarter of the stage device it drives. The vctrl pair is fed from small 0.3 um diodes that carry a quarter of its own current. Mibias and Mref grew from 2/1 to 16/8 um. Nothing is filtered. An earlier attempt on the old topology (Mibias and Mref 6/3 um, Mngate and Mcopy 3.7/1.8 um, Mpgate 28/0.9 um, an RC filter) reached -81.2 dBc/Hz at tt, and its filter would have needed a bypass from the sequencer.

The loop model's noise estimate was not rerun. Its split of the ring into stage devices and shared devices reads the nets ngate and pgate, which the new ring no longer has. By hand, a .noise run with replica stage devices (58/0.3 and 145/0.3 um, drain at 0.9 V) on nfixed and pfixed, and the same replicas on the earlier ring's ngate and pgate, compared the relative noise of a stage device's current (tt, range 2, schematic, replica's own noise included):

| Ring | NMOS side, 10 kHz | NMOS side, 1 MHz | PMOS side, 10 kHz | PMOS side, 1 MHz |
|---|---|---|---|---|
| earlier ring (ngate, pgate) | 3.81e-6 | 5.84e-7 | 5.37e-6 | 8.08e-7 |
| two-pair ring (nfixed, pfixed) | 8.74e-7 | 2.37e-7 | 5.80e-7 | 1.55e-7 |

Per root hertz, averaged over the two sides, that is 11 dB lower at 1 MHz and 16 dB lower at 10 kHz. Scaled from the model's -70.9 dBc/Hz flicker part of the earlier ring, the new ring would sit near -82 dBc/Hz at 1 MHz from 1 GHz, an estimate that is still 13 dB over the budget. At 1 MHz the largest shared sources are now Mref and Mibias (1.1e-7 each, mostly their white noise at 20 uA), Mpmirror (8.8e-8), the bias block's Mpdiode and Mout (8.4e-8 and 8.0e-8), then Mnfixed (6.8e-8), against 6.0e-8 for one stage sink's own noise. The I0 path carries 20 uA into a ratio of about 100, so the next step is more current or gate area in Mpmirror and the bias block's output mirror, then a larger I0.

## Fixed current from resistors

The model bench on the merged two-pair ring (tt, schematic, a5fcd78) gave 17.20 ps of jitter against a noiseless residue of 10.04 ps, so about 14 ps was the ring's. Nearly all of it came from the I0 chain, because I0 set the fixed current: Mref 7.34 ps, Mibias 6.96, Mpmirror 5.82, the bias block's Mpdiode 5.23 and Mout 4.98 ps through the loop. More current and longer devices in that chain would have needed about 14 dB for each of the five. We took the chain out of the fixed current instead. Three res_high_po_1p41 resistors from vdda and the two range switches now drive nfixed, and I0 feeds only the slice tails, so its noise reaches only the vctrl share of the stage current. The resistors' own noise is thermal and came out at 0.41 ps or less.

The steps below were each judged by the model bench at tt (schematic, device noise estimated). The jitter is the model's jitter row and the residue its noiseless figure.

| Cell | jitter (ps) | residue (ps) | ring_pn (dBc/Hz) | largest shared sources through the loop (ps) |
|---|---|---|---|---|
| fixed current from I0 (a5fcd78) | 17.20 | 10.04 | -79.93 | Mref 7.34, Mibias 6.96, Mpmirror 5.82 |
| resistor feed, Mnfixed 27/1 | 10.53 | 9.04 | -88.12 | Mnfixed 3.93, Mnvctrl 2.85, Mpcopy 1.34 |
| Mnfixed 90/4 | 10.24 | 9.23 | -90.01 | Mnvctrl 2.81, Mnfixed 1.95, Mpcopy 1.30 |
| Mnvctrl and Mpvcopy 3/0.9, Rdeg 12 % longer | 10.09 | 9.34 | -91.57 | Mnfixed 1.95, Mnvctrl 1.49, Mpcopy 1.29 |
| Mnfixed 133/6, Rdeg retrimmed (final) | 10.09 | 9.37 | -91.72 | Mnfixed 1.78, Mnvctrl 1.51, Mpcopy 1.29 |

The I0 chain is now 0.8 ps or less a device (Mref 0.80, Mibias 0.75, Mpmirror 0.63). The ring's part of the jitter, taken as the root of the difference of squares against the residue, fell from 14.0 to 3.7 ps at tt. At ff the I0-fed ring gave 21.12 ps against a residue of 9.27 ps (model bench, ff, a5fcd78), -77.72 dBc/Hz and Mref at 9.42 ps, and the final cell gives 9.99 ps against 8.20 ps, so the ring's part fell from 19.0 to 5.7 ps there. At ss the final cell gives 9.50 ps against 7.33 ps (6.0 ps for the ring), against 16.38 ps for the I0-fed ring, whose residue at ss was not rerun. The resistor feed alone, at ss, gave 9.61 ps, -91.42 dBc/Hz and Mnfixed at 2.28 ps. Figures of the final cell at every corner are in the ring and bias document.

A few things did not work as first set.

- Resistor lengths that gave every range its earlier nfixed level left range 3 at ss with 412 to 424 uA against 436 uA in the I0-fed ring (operating point, ss, by hand), which would take the top of ss under 1.53 GHz, so they were not put on the bench. Range 3 got its current back through the range0 resistor, which puts range 1 about 12 % above its earlier current.
- That extra current in range 1 lowered its K_VCO/f. The bench's search band for 0.8 GHz at tt fell to 5.30 %/V and the spread at tt rose to 8.8 % (ring bench, tt, resistor feed with Mnfixed 27/1). A 14 % shorter Rdeg in the range0 slice brought it to 5.64 %/V.
- The first 0.9 um vctrl diodes, with every Rdeg 12 % longer, gave 6.01 %/V at 1.0 GHz at tt. Every Rdeg was then lengthened by 3.5 % more, for 5.84 %/V.
- Growing Mnfixed from 360 to 800 um² took it only from 1.95 to 1.78 ps, so more gate area on that diode has little left to give.

The resistor feed raises the ring's temperature coefficient, since the I0-fed current fell with temperature and offset some of the ring's own rise. In range 2 at tt the band frequency now moves by -11.3 % at -40 °C and +9.5 % at 125 °C, against -6.3 % and +3.1 % before (table in the ring and bias document). The corner ss at 125 °C gains from it, which helps keep 1.53 GHz there. A resistor with a larger positive temperature coefficient, such as the n+ diffusion one (tc1 1.4e-3/K), would flatten the frequency but take the top of ss below 1.53 GHz, so it was not tried. The resistor feed also follows vdda. The band at range 2, cap 122 moves by 1.0 % per 10 mV of vdda against 0.58 % for the I0-fed ring (tt, by hand with the ring bench's band deck).

What is left over 1.5 ps are Mnfixed (1.78 and 2.89 ps at tt and ff) and Mnvctrl (1.51 and 2.51 ps), while ss meets the row at 1.41 ps (Mpcopy). The stage sink Mns1 (1.74 ps at tt, 3.58 ps at ff) is a stage's own device and is not judged as shared. The next steps would be a larger Mpcopy and Mnfixed ratio against the stage devices, at the price of diode current, or longer stage devices, at the price of speed at ss.

## Twice the current in the fixed sink diode (third attempt, not kept)

Growing Mnfixed's gate area had stopped paying, so what was left in Mnfixed and Mnvctrl was mostly their thermal noise. Mnfixed already runs at a low gm/I (about 4.1 /V, 0.55 mA and 2.3 mS at range 3, tt, operating point by hand), and a diode's thermal noise relative to its current goes as gm/I². At the same gate voltage, twice the current halves that relative noise power, and the stages see the same bias.

Two cells were run. In both, Mnfixed went from 133/6 to 266/6 um and each res_high_po_1p41 feed resistor got a twin in parallel, with the range switches twice as wide to keep their drop, so nfixed keeps its level. The first cell also doubled the vctrl side: Mnvctrl went from 3/0.9 to 6/0.9 um, and every slice got twice the tail and pair width and a twin Rdeg. The second cell kept the vctrl side as it was. Mpvcopy, Mpcopy, Mpfixed and the stages were left alone in both.

| Figure | cell as built (4935ce0) | both sides doubled | fixed side doubled |
|---|---|---|---|
| model jitter_ps, tt and ff | 10.28, 9.99 | 10.15, 9.79 | 9.90, 9.79 |
| model ring_pn_dbc, tt and ff | -91.72, -88.52 | -92.54, -89.51 | -92.14, -88.93 |
| Mnfixed through the loop (ps), tt and ff | 1.86, 2.89 | 1.31, 1.98 | 1.32, 2.08 |
| Mnvctrl through the loop (ps), tt and ff | 1.51, 2.51 | 1.14, 1.74 | 1.66, 2.55 |
| shared_jitter_max_ps at tt | 1.86 (Mnfixed) | 1.38 (Mpcopy) | 1.66 (Mnvctrl) |
| shared_jitter_max_ps at ff | 2.89 (Mnfixed) | 1.98 (Mnfixed) | 2.55 (Mnvctrl) |
| ring range_overlap_pct at ss (15 or more) | 20.2 | 14.9 | 19.2 |
| ring K_VCO/f of the 1.2 GHz pick at ss (%/V) | 4.83 | 4.80 | 4.78 |

The model figures are from the model bench (schematic, device noise estimated) and the others from the ring bench. At ss the cell with the fixed side doubled gives 9.42 ps, -94.13 dBc/Hz and 1.42 ps (Mpcopy) against 9.50 ps, -94.12 dBc/Hz and 1.41 ps before, with Mnfixed at 0.89 ps, so ss neither gains nor loses. The tt figure of Mnvctrl before the change is from the earlier round, and the first cell was not run at ss in the model bench.

Each doubled diode fell by close to the root of two, as expected for thermal noise. The first cell met the shared row at tt, but it left range 0 at ss with 14.9 % overlap between cap 6 and its neighbour, against 15 % needed, and moved the 0.8 GHz search at ss into range 3, so it was dropped first. The ss spread also grew slightly in both cells, because the search for 1.2 GHz lands on cap 47 or 48 of range 3 as before and that band's K_VCO/f came out a little lower.

Getting Mnfixed under 1.5 ps at ff by the same route would take about four times the quarter-ratio current, some 1.6 mA more at range 3, and was not tried. With the fixed side doubled Mnvctrl becomes the largest shared source at tt and ff, so the next step on the shared row is the first cell's vctrl side with the range 0 overlap at ss retrimmed. The stage sinks are the largest single devices at every corner, so ring_pn needs quieter stage devices (longer, or degenerated) next.

The second cell was not kept either. It draws 0.27 to 0.55 mA more from vdda (0.5 to 1.0 mW), and the ring bench's power figure at tt rose from 6.02 to 7.96 mW, most of it because the band nearest 1.2 GHz moved from range 2 into range 3. It also moves kvco_spread at ss from 17.26 to 18.09 % and range_overlap at ss from 20.2 to 19.2 %, and no row that was missed becomes met: ring_pn gains 0.4 dB and the largest shared source falls from 1.86 to 1.66 ps at tt and from 2.89 to 2.55 ps at ff. Up to a milliwatt for 0.4 dB is a poor trade while the stage sinks set the ring's level, so the ring stays as built in 4935ce0.
