# Band bank carries left gaps inside a range

In the first bank the upper bits sat on one or two stages (cap5 all on phase2, cap6 on phase1 and phase3). The tt sweep showed an 11 % step at the 95 to 96 carry in every range, where 148 fF moves from phase1 and phase3 to phase2. Capacitance on one stage slows that stage and also the next one, whose input then ramps slowly through its weak switch, so a fF does not weigh the same on every stage.

Splitting cap4 to cap7 evenly over the three stages brought the worst carry step down to 1.9 %, which is still wider than a band (about 1.3 %). The remaining excess came from the low bits being worth less than their drawn capacitance (the series pair and the off-state residue of each switch). A first trim of 10 to 20 % overshot and made the carries step down by up to 1.3 %. Trimming the upper MIMs to 70, 136, 269 and 533 fF instead gave carry steps of 0.07 to 0.85 % in range 0 and range 3 at tt, and the full tt sweep has every code step between 0.08 and 1.06 %, all positive, so each range is monotonic again. The four ranges overlap anyway, but the sequencer's binary search runs inside one range and needs that.
