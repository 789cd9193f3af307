# rccal: the tau trim and its replica

The sampled detector's centre follows T_ph1/τ, with τ = R_eq(C0 + C1), so the sequencer trims τ
against a replica before the band search. This note records how the trim and the replica were
built, what they reach at each corner, and what went wrong on the way. Every figure is from the
schematic.

## Trim law

The trim sits in xorcomb between `mix`, where the three legs meet, and `sum` (C0). Because it is
after the junction, it scales R_eq without touching the Kaiser weights. It is a base resistor of
1000 ohm in parallel with six binary units (5.11k/2^k, switch included), and a unit is removed
while its bit is 1. The removed weights add up to the code, so

    R_trim(code) = 1 / (1/1000 + (63 - code)/5.11k) ohm

in series with the legs (150 ohm with their drivers) and S1. Code 0 (about 75 ohm) is the fastest
and code 63 (1000 ohm) the slowest. The unit switches are lvt transmission gates in proportion to
their units, about 23% of each unit, because `sum` swings through mid-rail in every ph1, where a
standard-Vt gate is 4 to 10 times more resistive. The largest unit is four 489 ohm poly strips in
parallel, so that no strip is shorter than its width.

The replica's τ, taken from its level at the end of ph1 in single trim decisions (`decide.sp` at
fixed codes, tt), is 0.71 of its value at code 50 when the code is 0 and 2.14 of it at code 63. The
step is about 0.4% per code up to code 40, 1.4% from 40 to 46, 2.3 to 2.7% around code 50, 3.4%
above 52 and 7% on average from 54 to 63. In the pole bench at tt the combiner's centre moves by
12.4 mV a code around code 50 (+1.8 mV at code 50, +38.9 mV at code 53, the pole deck run by hand
at fixed codes).

## Why the typical part stops at code 50

A bank of parallel units is linear in conductance, so R is a hyperbola in the code. About 250 ohm
of R_eq (legs, drivers and S1) is not trimmed, and in the replica the untrimmed share is larger
still (about 400 of 690 ohm at tt, fitted from its levels at codes 0, 50 and 63). At ss the replica
needs its τ at 0.72 of typical, which takes R_trim near 100 ohm (ss stops at code 16, or 98 ohm),
while the typical part needs about 280 ohm. With typical at code 31, a parallel bank cannot go
below half the typical R_trim at code 0, which is 0.79 of typical τ in the replica. Reaching 0.71
puts typical at code 50, with 13 codes to the slow end (ff stops at 58 and reads slow at 59).

The price is the step at the slow end. Six binary parallel units cannot give both the ss reach and
steps of 3% at ff: the units that reach 75 ohm at code 0 make the step from code 58 (505 ohm, where
ff stops) to 59 (561 ohm) about 7% of the combiner's τ. A series bank has the opposite problem,
since every switch that shorts a segment leaves its own resistance in series at code 0. A decoded
coarse section (eight levels, each with its own fine units) would give near-constant steps and is
the next step if the ff step matters once the timing below is fixed.

## Replica

rccal copies the combiner's path at 12 times its resistance on 0.68 pF: S1 and the XOR driver as
pfets at the supply end, the legs as one poly resistor, and the same trim bank with switches at
1/12 of the combiner's (the two smallest at the minimum width, their poly making up the rest). It
is charged from vddd in ph1 and holds in ph2, while a clocked comparator with an nfet input pair
(the replica ends near 1.1 V) compares it with a ratiometric tap. It is then emptied by a switch
driven by the and of ph2 and a delayed copy, so that the switch is off before ph1 starts. A nand
latch holds rcslow between decisions. The replica draws about 0.3 mW (0.13 mW in the tap divider,
0.13 mW charging 0.68 pF), three times the plan's 0.1 mW, because the tap needed a low-impedance
divider (below).

| rcslow | Meaning | Next step of the search |
|---|---|---|
| 1 | the replica ended below the tap: τ too long | clear the bit on trial (faster) |
| 0 | τ not too long | keep the bit |

The search is that of the sequencer: code 0 and code 63 first, each after two settling periods, and
calfail unless code 0 reads fast and code 63 reads slow; then six trials from the MSB, each decided
in the third period after the code changes. That is 24 reference periods. The result is the slowest
code that still reads fast. The tap (0.6106 VDD) was set with single decisions and the pole bench
at tt: the replica ends at 1.112 V at code 50 and 1.095 V at code 51, the comparator's offset is
+13 to +20 mV (from decisions at tt and ss), and the tap (1.087 V as loaded) puts the threshold
between the two, where code 50 gives the centre 1.8 mV above vmid and code 49 8.8 mV below (pole
deck by hand at fixed codes, tt).

## Figures at the corners and crossings

Each row is one run of the `mssf_pole` bench at that corner, on the schematic with C2 at 1.2 pF:
`signoff sim signoff/reissuesynth.toml mssf_pole --corner NAME` for tt, ss and ff, and `signoff sim
bench/crossings/crossings.toml mssf_pole --corner NAME` for the crossings. The sign says whether
the centre lies above (+) or below (−) vmid. The row holds the offset within 15 mV.

| Corner | Code | Centre − vmid (mV) | K_PD (V/ns) | Pole (MHz) | Row |
|---|---|---|---|---|---|
| tt | 50 | +1.8 | 0.464 | 14.06 | met |
| ss | 16 | **+50.0** | 0.528 | 13.21 | missed |
| ff | 58 | **−47.2** | 0.399 | 14.82 | missed |
| ss_cold | calfail | not measured | not measured | not measured | missed (calfail) |
| ff_hot_low | 55 | **+19.0** | 0.401 | 14.52 | missed |
| tt_passives_high | 39 | +1.3 | 0.482 | 13.94 | met |
| tt_passives_low | 56 | −2.3 | 0.447 | 14.25 | met |

At ss_cold the replica ends at 1.020 V at code 0 against a tap of 1.046 V, so it reads slow at both
ends. With the previous law (base 1043 ohm, units 13.2k/2^k, typical code 30) the same benches gave
2.0 mV at tt (code 30), calfail at ss and −51.6 mV at ff (code 50).

## What still misses and why

Where only the passives move, the trim now holds the centre within 2.3 mV, so the replica follows
τ. What it cannot follow is the timing of the XOR edges against the ph1 window. The combiner's
level at the end of ph1 is set mostly by how long the XOR has been low since the tap edge, and that
time depends on two unrelated delays: tap to XOR output through the xnor stage and its driver, and
ref to the fall of ph1 through nonov. Measured in the pole deck (edges at half supply, 4th period):

| Corner | tap to XOR fall (ns) | ref fall to ph1 fall (ns) | XOR low before S1 opens (ns) | Change × K_PD (mV) | Centre − vmid (mV) |
|---|---|---|---|---|---|
| tt | 0.655 | 0.150 | 1.998 | 0 | +1.8 |
| ss | 0.805 | 0.192 | 1.891 | +57 | +50.0 |
| ff | 0.519 | 0.124 | 2.109 | −44 | −47.2 |

The xnor stage (1.5 and 3 um) drives the three-times-wider drivers (18 and 78 um) directly, so its
delay and its spread over corners have most likely grown with them (the earlier drivers were not
measured this way). Nothing in the τ path sees this delay, and the ss part is out of reach even by
overtrimming: at code 0 the centre is still 36.3 mV above vmid at ss (pole deck by hand at code 0,
ss). At ff the coarse step adds to it: code 59 leaves the centre 15.4 mV below vmid against 47.2 mV
at code 58, a step of 32 mV (pole deck by hand at code 59, ff), so the replica would have to pick
the next code and the step would still have to be finer. The same mechanism, with temperature
moving the delays the other way, is the most likely cause of ss_cold and ff_hot_low, but they were
not taken apart here.

There are two ways out. The XOR path can be made fast enough that its spread is a few tens of ps,
or ph1's fall can be delayed by a copy of the XOR path so that the window follows it. The first
was probed once with a copy of xorcomb whose xnor devices were three times wider (the design was
not changed): with the search and the pole deck run by hand, the centre was 105.2 mV below vmid at
tt (code 50), 90.2 mV below at ss (code 16) and 124.8 mV below at ff (code 58). The spread against
tt fell from +48 and −49 mV to +15 and −20 mV, and K_PD fell from 0.464 to 0.359 V/ns at tt. Such
a change moves the typical part to a longer τ, so the trim law and the tap would be centred again
after it, and the larger trimmed share may also make the bank's steps more even.

A replica that copied the delay instead would need, by a rough estimate, about 3.4 XOR delays
before its charging starts to match the combiner's sensitivity, and it would drive ss further to
the fast end, where the bank has no codes left.

## Earlier figures

With the drivers at w=6/26 and the law R_trim = 1/(1/1043 + (63 − code)/13.2k), the tap at 0.6185
VDD gave (`mssf_pole`, schematic, C2 1.2 pF):

| Corner | Code | centre_offset_mv | K_PD (V/ns) | Pole (MHz) |
|---|---|---|---|---|
| tt | 49 | 1.9 | 0.404 | 12.50 |
| ss | 20 | 2.7 | 0.434 | 11.75 |
| ff | 59 | 11.6 | 0.373 | 13.24 |
| ss_cold | 20 | 110.4 | 0.393 | 12.45 |
| ff_hot_low | 56 | 38.1 | 0.360 | 12.74 |
| tt_passives_high | 36 | 12.0 | 0.413 | 12.53 |
| tt_passives_low | 55 | 16.9 | 0.387 | 13.04 |

Making the drivers three times wider for the combiner's weights moved the centre at tt by 110 mV at
the same code, and the typical part then stopped at code 30 with the same law. The replica reached
only 0.83 of typical τ at code 0, so ss raised calfail, which is why the law was changed.

## Failures met

With the trim bank behind legs of 150 ohm, the combiner bench gave weights of 0.266, 0.411 and
0.266 at tt (9.1% error, 8.4 to 9.7% over the ten mismatch samples, against 5%): the 135 ohm XOR
drivers carry milliamps between legs and no longer add linearly. Drivers three times wider give
0.29% at tt without mismatch.

The first replica copied S1 as a 1/12 transmission gate between the trim bank and the replica
capacitor. The replica rises through mid-rail during ph1, where that gate is barely on, so it held
6.3k instead of 1.2k; at ss every decision read slow and the search raised calfail (`mssf_pole` at
ss). S1 and the driver copy were moved to the supply end as pfets, where they stay in strong
inversion. A replica hung from vddd with every switch near ground was also tried: with nfet copies
at 1/12 of S1 and the drivers the search raised calfail at ss, and with twice that width it gave
16.7 mV at ss, 28.3 mV at ff and 46 mV at ss_cold, so it was not kept.

The empty switch was first driven by ph2 through two long inverters, so it stayed on for about 0.8
ns into ph1 and cut the replica's charging time by an amount that follows the corner. It is now the
and of ph2 and the delayed copy.

The units first had their poly on the `mix` side and the switch on the capacitor side. In the
replica the 232k unit then charged its own switch and poly capacitance through itself, and the
least significant bit moved the replica by 0.5 mV against 10 mV for the next one. The switch is now
on the `mix` side. With switches of equal size on units of different weight, the combiner's code 47
to 48 step was 22.5 mV against about 8 mV on either side (pole bench at tt), because each unit lost
a different share to its switch. The switches are now in proportion to their units.

Without a reset of the input pair's drains, the comparator kept part of its last decision and its
offset moved between −44 and +90 mV with the replica's size and the corner. The drains are reset
again, and the tap carries the same capacitance as the replica so that both inputs take the same
kickback; the divider is 25k so that the tap settles within the two settling periods (4.2 ns). The
offset left at tt is about +18 mV, taken up by the tap level.
