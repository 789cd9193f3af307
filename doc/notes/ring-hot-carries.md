# Bank carries left gaps on fast silicon run hot

On the first drawn bank, neighbouring cap codes inside a range left gaps at ff and 125 °C. The overlap bench read -12.5 % at 1.89 V (range 0, cap 127 to 128) and -13.3 % at 1.71 V (range 2, cap 127 to 128) against 15 %. With the codes held from the start, cap 63 to 64 of range 0 at 1.89 V stepped by 1.31 % against a band 1.17 % wide. The ring bench runs ff at -40 °C only, where the same pair overlapped by 24 %, and the crossings of the schematic ring never ran fast silicon hot.

## Cause

A carry is the difference of two sums of about half the period, so a few percent of change in the relative weight of the bits moves it by more than a band. We held the codes of range 0 and changed one thing at a time on the extracted netlist. The 127 to 128 step went from +1.26 % at ff, 1.89 V, 125 °C to -1.47 % at ss, 1.71 V, -40 °C, a spread of 2.74 %. With the MIM parameters of every corner set to nominal the spread fell to 0.90 %, so most of it came from the capacitor corner.

The kit's MIM is ca (w + dw)(l + dw), and dw moves by ±0.095 um between the corners. That moves a 3.2 um square by about ±5.6 % and the 9 um square of cap7 by ±2.1 %. The low bits were small squares and cap6 and cap7 large ones, so on fast silicon, where the capacitors are low, the top bits weighed more than the bits under them. The rest of the spread (about 0.9 %) comes with the transistors and the temperature, and grows with the stage current.

## Fix

cap5, cap6 and cap7 are now 2, 4 and 8 equal units a stage, each about the size of cap4, in two mirrored columns that the generator joins on each plate. Every upper bit then has the same edge per area and moves with the corner like cap4. Splitting only cap6 and cap7 into squares of about 4.4 um (a netlist edit, held codes) left a spread of 1.87 %, and units of about 3 um for cap5 to cap7 left 1.68 %. On the drawn units the spread is 1.13 % (+0.56 to -0.57 %). The unit sizes (3.1, 3.04 and 3.02 um) were then trimmed so that the 63 to 64 and 127 to 128 carries are flat at tt, since a rising carry there can leave the band search of the logic bench a code from the best, which leaves the hot fast corner at +0.5 % against bands 1.1 to 1.2 % wide.

The overlap bench reads 46.1 % at ff, 1.89 V, 125 °C and 40.8 % at 1.71 V (clean-clone CI of 676a7bb), and the twelve crossings of supply and temperature at tt, ss and ff read 31 % or more (doc crossings).
