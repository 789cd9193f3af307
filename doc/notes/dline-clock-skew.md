# dline: data races through a late-clocked flop at ff

The block bench first had no way to show a hold problem, because every flop of the schematic sits on one lumped clk net. A hold deck was therefore added to the bench (bench/dline/hold.sp). Six `dline_tspc` flops are chained with 3 fF on each output, one data pulse is sent in, and every second flop is clocked late by a bench source. At ff (1.89 V, −40 °C) the pulse came out unchanged with the late flops 60 ps behind. From 65 ps on it failed. At 70 ps the pulse was lost, and from 120 ps on it went through two flops in one cycle.

The cause is the TSPC hold condition. During the first part of the high clock phase, the input node of the next flop can still be pulled down by its data transistor. If that flop's clock arrives late, the new output of the flop before it reaches that node before the precharged stage has evaluated.

The schematic keeps one clk net for all 27 flops. In the layout the three tap flops should sit side by side at the root of the clock spine, so that they see the same clock edge, and the spine should run from there against the data direction of each unit. The bench prints the tolerated lag as `hold_skew_ps` on a 5 ps grid.

| Corner | hold_skew_ps (schematic) |
|---|---|
| tt | 80 |
| ss | 110 |
| ff | 60 |
