# rccal: the tau trim and its replica

The sampled detector's centre follows T_ph1/τ, with τ = R_eq(C0 + C1), so the sequencer trims τ
against a replica before the band search. This note records how the trim and the replica were
built and what went wrong on the way. Every figure is from the schematic.

## Trim law

The trim sits in xorcomb between `mix`, where the three legs meet, and `sum` (C0). Because it is
after the junction, it scales R_eq without touching the Kaiser weights. It is a base resistor of
1043 ohm in parallel with six binary units (13.2k/2^k, switch included), and a unit is removed
while its bit is 1. The removed weights add up to the code, so

    R_trim(code) = 1 / (1/1043 + (63 - code)/13.2k) ohm

in series with the legs (150 ohm with their drivers) and S1. Code 0 is the fastest and code 63
the slowest. The unit switches are lvt transmission gates in proportion to their units, because
`sum` swings through mid-rail in every ph1, where a standard-Vt gate is 4 to 10 times more
resistive. Measured on the replica at tt with
the present cells (one transient stepping the code every period, τ from the level at the end of
ph1), τ at code 0 and code 63 is 0.83 and 2.14 of τ at code 30, where the typical part stops. A
step is 0.4 to 1% up to code 30, 1 to 3% up to code 50 and up to 6.9% between codes 62 and 63,
and two steps (code 0 to 1, 47 to 48) go back by 0.2% and 0.1%.

## Why the steps are coarser than 1.7% at the slow end

A bank of parallel units gives R = F + 1/(G0 - g·(63 - code)), a hyperbola. Its relative step
grows towards the slow end, and the fixed part F (legs, drivers, S1) makes that worse. Worked
with F at 0.3 to 0.4 of the untrimmed R_eq, the largest step over 0.60 to 1.70 is 4.7 to 5.5%,
against about 0.6% at the fast end. Holding 1.7% everywhere over that range needs τ to be
exponential in the code within about 2%. Neither a linear series bank (2.9%), nor a series bank
plus a parallel one (1.9 to 2.0%, with series steps of about 7 ohm that no switch can short), nor
a coarse multiplicative section with a linear fine one (1.71% at best with 3 + 3 bits and no
fixed part) reaches it. A decoded coarse section of 16 levels, each with its own fine units,
would. The plain bank was kept because the residue, not the step, is what the detector_centre
row judges.

## Replica

rccal copies the combiner's path at 12 times its resistance on 0.68 pF: S1 and the XOR driver
as pfets at the supply end, the legs as one poly resistor, and the same trim bank with switches
at 1/12 of the combiner's (the three smallest at the minimum width, their poly making up the
rest). It is charged from vddd in ph1 and holds in ph2, while a clocked comparator with an nfet
input pair (the replica ends near 1.1 V) compares it with a ratiometric tap. It is then emptied
by a switch driven by the and of ph2 and a delayed copy, so that the switch is off before ph1
starts. A nand latch holds rcslow between decisions.

| rcslow | Meaning | Next step of the search |
|---|---|---|
| 1 | the replica ended below the tap: τ too long | clear the bit on trial (faster) |
| 0 | τ not too long | keep the bit |

The search is that of the sequencer: code 0 and code 63 first, each after two settling periods,
and calfail unless code 0 reads fast and code 63 reads slow; then six trials from the MSB, each
decided in the third period after the code changes. That is 24 reference periods. The result is
the slowest code that still reads fast. The tap (0.6115 VDD) was set with the mssf_pole bench at
tt, so that the search stops at code 30, where the centre is 2.0 mV below vmid.

## State and open points

The detector's centre does not depend on τ alone. Making the XOR drivers three times wider
(below) moved the centre at tt by 110 mV at the same code, which is the timing of the XOR edges
against S1, not τ. The trim law was centred for the earlier drivers, so the typical part now
stops at code 30 instead of 49 and the slow corner runs out of codes: at ss the replica reads
slow at code 0 and the search raises calfail. The bank must be re-centred (a lower base and
larger units) and the corners rerun. With the present cells `mssf_pole` gives code 30 and
2.0 mV at tt, calfail at ss and code 50 with the centre 51.6 mV below vmid at ff. The ss_cold crossing showed the same timing effect before
the driver change, as the table below records.

With the earlier drivers (w=6/26) and the tap at 0.6185 VDD, `signoff sim ... mssf_pole` at each
corner and crossing gave, on the schematic and with C2 at 1.2 pF:

| Corner | Code | centre_offset_mv | K_PD (V/ns) | Pole (MHz) |
|---|---|---|---|---|
| tt | 49 | 1.9 | 0.404 | 12.50 |
| ss | 20 | 2.7 | 0.434 | 11.75 |
| ff | 59 | 11.6 | 0.373 | 13.24 |
| ss_cold | 20 | **110.4** | 0.393 | 12.45 |
| ff_hot_low | 56 | **38.1** | 0.360 | 12.74 |
| tt_passives_high | 36 | 12.0 | 0.413 | 12.53 |
| tt_passives_low | 55 | **16.9** | 0.387 | 13.04 |

At tt_passives_low, where only the passives move, the replica stops about two codes early, so
its share of transistor resistance is not the combiner's. At ss_cold the combiner needs a slower
code than at tt (−110 mV at code 20, −46 mV at code 40) although its passives are slower, which
is the XOR timing again, and no copy of τ alone can follow it.

The replica draws about 0.3 mW (0.13 mW in the divider, 0.13 mW charging 0.68 pF), three times
the plan's 0.1 mW, because the tap needed a low-impedance divider (below).

## Failures met

With the trim bank behind legs of 150 ohm, the combiner bench gave weights of 0.266, 0.411 and
0.266 at tt (9.1% error, 8.4 to 9.7% over the ten mismatch samples, against 5%): the 135 ohm XOR
drivers carry milliamps between legs and no longer add linearly. Drivers three times wider give
0.29% at tt without mismatch.

The first replica copied S1 as a 1/12 transmission gate between the trim bank and the replica
capacitor. The replica rises through mid-rail during ph1, where that gate is barely on, so it
held 6.3k instead of 1.2k; at ss every decision read slow and the search raised calfail
(`mssf_pole` at ss). S1 and the driver copy were moved to the supply end as pfets, where they
stay in strong inversion. A replica hung from vddd with every switch near ground was also tried:
with nfet copies at 1/12 of S1 and the drivers the search raised calfail at ss, and with twice
that width it gave 16.7 mV at ss, 28.3 mV at ff and 46 mV at ss_cold, so it was not kept.

The empty switch was first driven by ph2 through two long inverters, so it stayed on for about
0.8 ns into ph1 and cut the replica's charging time by an amount that follows the corner. It is
now the and of ph2 and the delayed copy.

The units first had their poly on the `mix` side and the switch on the capacitor side. In the
replica the 232k unit then charged its own switch and poly capacitance through itself, and the
least significant bit moved the replica by 0.5 mV against 10 mV for the next one. The switch is
now on the `mix` side. With switches of equal size on units of different weight, the combiner's
code 47 to 48 step was 22.5 mV against about 8 mV on either side (pole bench at tt), because each
unit lost a different share to its switch. The switches are now in proportion to their units.

Without a reset of the input pair's drains, the comparator kept part of its last decision and its
offset moved between −44 and +90 mV with the replica's size and the corner. The drains are reset
again, and the tap carries the same capacitance as the replica so that both inputs take the same
kickback; the divider is 25k so that the tap settles within the two settling periods (4.2 ns). The
offset left at tt is about +18 mV, taken up by the tap level.
