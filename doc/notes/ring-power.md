# Ring power over the plan

The ring bench gives power_mw = 6.88 at tt for the band nearest 1.2 GHz (range 3, cap 110, schematic), against the 4.5 mW of the plan. The earlier ring drew 3.34 mW there (range 1, cap 14). A scratch run at range 3, cap 115, tt split the 3.80 mA from vdda as follows.

| Part | Current (mA) |
|---|---|
| Mnfixed and Mpcopy, each a quarter of a stage device's fixed current | 1.09 |
| Mnvctrl, Mpvcopy and the three slice tails | 0.21 |
| Mpmirror, the vhold follower and the bias block | about 0.12 |
| the three stages | about 2.37 |

The diodes are the price of mirroring no shared device up by more than about 4. A stage device carries about 2.2 mA at range 3, so each fixed diode needs about 0.55 mA, and both the NMOS and the PMOS side need one. The stages themselves draw about as much as in the earlier ring at the same range, because the stage current, not the load, sets most of a starved ring's supply current.

The power band is the one whose centre lies nearest 1.2 GHz, which at tt is now in range 3, the range with the most current. The sequencer's search also picks range 3 for 1.2 GHz at tt (cap 110). Range 0 reaches 1.2 GHz only at cap 0, where it drew about 4.1 mW in a scratch run.

Two ways down were not tried. A diode ratio of about 8 at 2 um length keeps the gate area and halves the diodes' current, but breaks the rule of 4. A ring scaled to about 0.7 of its widths and load draws 0.7 of the current, but the smallest MIM then makes the cap0 step too large for the bands. The loop's power row (ratio 12, whole loop, 9.74 mW before) would rise by about 3.5 mW and stay under its 18 mW limit, but that was not run.

## Resistor-fed fixed current

With the fixed current from resistors (ring bench, schematic), power_mw reads 6.02 mW at tt (range 2, cap 78), 4.71 mW at ss (range 2, cap 25) and 7.13 mW at ff (range 1, cap 131). The resistors carry the current that the fixed PMOS slices carried, so a given band draws about what it drew before. The figures moved because the band nearest 1.2 GHz moved. Range 2 is now a little faster at tt, so that band left range 3, and at ff range 1 now reaches 1.2 GHz where range 0 did before. The sequencer's search still picks range 3 for 1.2 GHz at tt (cap 113).
