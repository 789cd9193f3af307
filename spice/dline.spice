* Delay line: TSPC taps at 1, 1 + M and 1 + 2M vco cycles, M = 8 + unit

* The 9T flop is inverting (q = not d at the rising clk). Its q dips briefly when it holds
* a high level across a rising clk. A following flop input ignores the dip, and an
* inverter on q must keep its threshold well below the bottom of the dip.
* Stack nodes (x, y, z) are shared diffusion and get no wire estimate.
.subckt dline_tspc vddd vss clk d q
* input latch, open while clk is low
Xpd x d vddd vddd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ two in series, a settles in half a period at ss
Xpc a clk x vddd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ as pd
Xnd a d vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum

* precharged stage
Xpp b clk vddd vddd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ precharge has the whole low phase
Xna b a y vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ fast evaluate keeps the q dip short
Xnc y clk vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as na

* output stage
Xpo q b vddd vddd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ drives one flop input and wire
Xnk q clk z vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 $ clk on the q side, no charge sharing onto q
Xnb z b vss vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 $ small, so b wins the race at the rising clk

* wire estimates
Cwa a vss 1f
Cwb b vss 1f
.ends dline_tspc

.subckt dline_tspcmux vddd vss clk da sa db sb q
* input latch with a 2:1 mux, q = not da when sa is high, not db when sb is high
Xpda x1 da vddd vddd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ three in series
Xpsa x1 sa vddd vddd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ as pda
Xpdb x2 db x1 vddd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
Xpsb x2 sb x1 vddd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
Xpc a clk x2 vddd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
Xnda a da ya vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 $ two in series
Xnsa ya sa vss vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 $ as nda
Xndb a db yb vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86
Xnsb yb sb vss vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86

* precharged and output stages, sized as in dline_tspc
Xpp b clk vddd vddd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xna b a y vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xnc y clk vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xpo q b vddd vddd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xnk q clk z vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86
Xnb z b vss vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86

* wire estimates
Cwa a vss 1f
Cwb b vss 1f
.ends dline_tspcmux

* Flops 0 to 10 of a unit. The twelfth flop sits outside, as the tap flop and
* the chain flop that feeds the next unit. The flops invert, so the odd
* injection points take inb and the output keeps one polarity for every M.
.subckt dline_unit vddd vss clk in inb s1 s1b s2 s2b s3 s3b s4 s4b out
* injection points for M = 12 down to 8
Xf0 vddd vss clk in q0 dline_tspc
Xf1 vddd vss clk inb s1 q0 s1b q1 dline_tspcmux
Xf2 vddd vss clk in s2 q1 s2b q2 dline_tspcmux
Xf3 vddd vss clk inb s3 q2 s3b q3 dline_tspcmux
Xf4 vddd vss clk in s4 q3 s4b q4 dline_tspcmux

* fixed part
Xf5 vddd vss clk q4 q5 dline_tspc
Xf6 vddd vss clk q5 q6 dline_tspc
Xf7 vddd vss clk q6 q7 dline_tspc
Xf8 vddd vss clk q7 q8 dline_tspc
Xf9 vddd vss clk q8 q9 dline_tspc
Xf10 vddd vss clk q9 out dline_tspc

* wire estimates
Cwq0 q0 vss 1f
Cwq1 q1 vss 1f
Cwq2 q2 vss 1f
Cwq3 q3 vss 1f
Cwq4 q4 vss 1f
Cwq5 q5 vss 1f
Cwq6 q6 vss 1f
Cwq7 q7 vss 1f
Cwq8 q8 vss 1f
Cwq9 q9 vss 1f
.ends dline_unit

.subckt dline vddd vss vco fbdiv unit2 unit1 unit0 tapen tap0 tap1 tap2
* Clock tree. The flops capture on the falling edge of vco. Every flop sits on the one
* clk net, which must be routed against the data direction, because at ff the chain
* fails once a flop is clocked 65 ps after the one that feeds it.
Xpclk1 clk1 vco vddd vddd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ keeps the vco pin near 4 fF
Xnclk1 clk1 vco vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
Xpclk2 clk2 clk1 vddd vddd sky130_fd_pr__pfet_01v8 w=3.4 l=0.15 ad=0.986 as=0.986 pd=7.38 ps=7.38 $ fanout 3
Xnclk2 clk2 clk1 vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
Xpclk3 clk clk2 vddd vddd sky130_fd_pr__pfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ about 170 fF of flop clocks and spine
Xnclk3 clk clk2 vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58

* unit decode, s<k> high injects at flop k (codes 5 to 7 act as 4)
Xpsel1 s1 unit2 vddd vddd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ inverter
Xnsel1 s1 unit2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xps2a s2x unit2 vddd vddd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ aoi21
Xps2b s2 unit1 s2x vddd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xps2c s2 unit0 s2x vddd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xns2a s2 unit2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xns2b s2 unit1 s2y vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xns2c s2y unit0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xps3a s3x unit2 vddd vddd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ nor2
Xps3b s3 unit1 s3x vddd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xns3a s3 unit2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xns3b s3 unit1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xps4a s4x unit2 vddd vddd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ nor3
Xps4b s4y unit1 s4x vddd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
Xps4c s4 unit0 s4y vddd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
Xns4a s4 unit2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xns4b s4 unit1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xns4c s4 unit0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xpsel1b s1b s1 vddd vddd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xnsel1b s1b s1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xpsel2b s2b s2 vddd vddd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xnsel2b s2b s2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xpsel3b s3b s3 vddd vddd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xnsel3b s3b s3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xpsel4b s4b s4 vddd vddd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xnsel4b s4b s4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xptapenb tapenb tapen vddd vddd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xntapenb tapenb tapen vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* retiming flop for the chain and its complement
Xretime vddd vss clk fbdiv chain0 dline_tspc
Xpchain0b chain0b chain0 vddd vddd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak, filters the flop's output dip
Xnchain0b chain0b chain0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* first unit, and a chain copy of its last flop so that unit 2 does not load q1
Xunit1 vddd vss clk chain0 chain0b s1 s1b s2 s2b s3 s3b s4 s4b centre dline_unit
Xlast1 vddd vss clk centre chain1 dline_tspc
Xpchain1b chain1b chain1 vddd vddd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xnchain1b chain1b chain1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* second unit
Xunit2 vddd vss clk chain1 chain1b s1 s1b s2 s2b s3 s3b s4 s4b outer dline_unit

* Tap flops. The outer-tap muxes sit in front of the flops, so all three taps leave
* identical flops on the same clk edge. While tapen is low tap0 and tap2 sample the
* centre too. tap1 has a dummy mux with the centre on both inputs.
Xtap0 vddd vss clk fbdiv tapen centre tapenb q0 dline_tspcmux
Xtap1 vddd vss clk centre tapen centre tapenb q1 dline_tspcmux
Xtap2 vddd vss clk outer tapen centre tapenb q2 dline_tspcmux

* tap drivers
Xptap0 tap0 q0 vddd vddd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ xor input and 8 fF of wire
Xntap0 tap0 q0 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xptap1 tap1 q1 vddd vddd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
Xntap1 tap1 q1 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xptap2 tap2 q2 vddd vddd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
Xntap2 tap2 q2 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* wire estimates
Cwvco vco vss 2f
Cwclk1 clk1 vss 2f
Cwclk2 clk2 vss 3f
Cwclk clk vss 15f
Cwfbdiv fbdiv vss 5f
Cwunit2 unit2 vss 3f
Cwunit1 unit1 vss 3f
Cwunit0 unit0 vss 3f
Cwtapen tapen vss 5f
Cwtapenb tapenb vss 5f
Cws1 s1 vss 5f
Cws2 s2 vss 5f
Cws3 s3 vss 5f
Cws4 s4 vss 5f
Cws1b s1b vss 5f
Cws2b s2b vss 5f
Cws3b s3b vss 5f
Cws4b s4b vss 5f
Cwchain0 chain0 vss 3f
Cwchain0b chain0b vss 2f
Cwcentre centre vss 5f
Cwchain1 chain1 vss 3f
Cwchain1b chain1b vss 2f
Cwouter outer vss 3f
Cwq0 q0 vss 1f
Cwq1 q1 vss 1f
Cwq2 q2 vss 1f
Cwtap0 tap0 vss 8f
Cwtap1 tap1 vss 8f
Cwtap2 tap2 vss 8f
.ends dline
