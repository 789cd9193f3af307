# refdcc bench: falling edge snapped to the step ceiling

With the bench deck at ngspice's default trtol of 7 and a 200 ps step ceiling, the output duty at tt jumped between 48.97% and 50.9% every few periods in a run of 1 us (schematic, run by hand). The step between the two levels was 193 ps, one step ceiling.

The ramp crosses the comparator's threshold at about 0.2 V/ns, and a linear ramp gives the truncation-error estimate nothing to act on until the comparator has flipped, so the reset landed on the next step. With trtol = 1 and the same ceiling the duty settled at 49.8 to 49.9% with a spread of 0.05% from period to period, at 139 time points a period instead of 79 (49 CPU seconds for 1 us against 24).

The bench deck runs trtol = 1. Note that the loop decks run xtrtol = 7 with a 20 ps ceiling, so there the falling edge of ref may land on a 20 ps grid, which is 0.2% of a period.
