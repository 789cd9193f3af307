* mmd: TSPC multi-modulus divider, 7 to 15, with retimed modulus and squared output

* inverter
.subckt mmd_inv a y vdd vss
Xp y a vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xn y a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends

* two-input nand
.subckt mmd_nand2 a b y vdd vss
Xpa y a vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xpb y b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xna y a s1 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xnb s1 b vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
.ends

* three-input nand
.subckt mmd_nand3 a b c y vdd vss
Xpa y a vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xpb y b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xpc y c vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xna y a s1 vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
Xnb s1 b s2 vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
Xnc s2 c vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
.ends

* four-input nand, stack widened for the match paths
.subckt mmd_nand4 a b c d y vdd vss
Xpa y a vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xpb y b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xpc y c vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xpd y d vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xna y a s1 vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
Xnb s1 b s2 vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
Xnc s2 c s3 vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
Xnd s3 d vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
.ends

* five-input nand
.subckt mmd_nand5 a b c d e y vdd vss
Xpa y a vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xpb y b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xpc y c vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xpd y d vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xpe y e vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xna y a s1 vss sky130_fd_pr__nfet_01v8 w=2.1 l=0.15 ad=0.609 as=0.609 pd=4.78 ps=4.78
Xnb s1 b s2 vss sky130_fd_pr__nfet_01v8 w=2.1 l=0.15 ad=0.609 as=0.609 pd=4.78 ps=4.78
Xnc s2 c s3 vss sky130_fd_pr__nfet_01v8 w=2.1 l=0.15 ad=0.609 as=0.609 pd=4.78 ps=4.78
Xnd s3 d s4 vss sky130_fd_pr__nfet_01v8 w=2.1 l=0.15 ad=0.609 as=0.609 pd=4.78 ps=4.78
Xne s4 e vss vss sky130_fd_pr__nfet_01v8 w=2.1 l=0.15 ad=0.609 as=0.609 pd=4.78 ps=4.78
.ends

* two-input nor
.subckt mmd_nor2 a b y vdd vss
Xpa s1 a vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
Xpb y b s1 vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
Xna y a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xnb y b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends

* y = !(a1 a2 + b1 b2), used as xnor and as mux
.subckt mmd_aoi22 a1 a2 b1 b2 y vdd vss
Xpa1 s1 a1 vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
Xpa2 s1 a2 vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
Xpb1 y b1 s1 vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
Xpb2 y b2 s1 vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
Xna1 y a1 s2 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xna2 s2 a2 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xnb1 y b1 s3 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xnb2 s3 b2 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
.ends

* TSPC flop, rising edge; qb is dynamic while ck is low and may dip just after the edge
.subckt mmd_tspc d ck q qb vdd vss
Xp1 n1 d vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xp2 x ck n1 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xn1 x d vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xp3 y ck vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xn2 y x n2 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xn3 n2 ck vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xp4 qb y vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xn4 qb ck n3 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xn5 n3 y vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xqp q qb vdd vdd sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18
Xqn q qb vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
Cwx x vss 1f $ wire estimate
Cwy y vss 1f $ wire estimate
.ends

* static master-slave flop, rising edge, for the glitch-free output
.subckt mmd_dff d c q qb vdd vss
Xck c cb vdd vss mmd_inv
Xtmn d cb m vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xtmp d c m vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xma m a vdd vss mmd_inv
Xmf a mf vdd vss mmd_inv
Xtfn mf c m vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xtfp mf cb m vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xtsn a c s vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xtsp a cb s vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* output stage drives fbdiv
Xqp q s vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
Xqn q s vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xsb q qb vdd vss mmd_inv
Xtgn qb cb s vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xtgp qb c s vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Cwcb cb vss 1f $ wire estimate
Cwm m vss 1f $ wire estimate
Cwa a vss 1f $ wire estimate
Cwmf mf vss 1f $ wire estimate
Cws s vss 1f $ wire estimate
.ends

.subckt mmd vddd vss vco mod3 mod2 mod1 mod0 half2 half1 half0 fbdiv

* vco buffer, about 6 fF at the pin
Xb1p vcob vco vddd vddd sky130_fd_pr__pfet_01v8 w=2.6 l=0.15 ad=0.754 as=0.754 pd=5.78 ps=5.78
Xb1n vcob vco vss vss sky130_fd_pr__nfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18
Xb2p clk vcob vddd vddd sky130_fd_pr__pfet_01v8 w=2.5 l=0.15 m=4 ad=0.725 as=0.725 pd=5.58 ps=5.58
Xb2n clk vcob vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 m=2 ad=0.725 as=0.725 pd=5.58 ps=5.58

* cycle counter, reloaded with 3 on the load edge
* The carries into bits 2 and 3 are registered a cycle ahead, so no path has more than two gates.
Xc0 lb u0 d0 vddd vss mmd_nand2
Xx1 u1 u0b u1b u0 x1 vddd vss mmd_aoi22
Xc1 lb x1 d1 vddd vss mmd_nand2
Xx2 u2 k1b u2b k1 x2 vddd vss mmd_aoi22
Xc2 l x2 d2 vddd vss mmd_nor2
Xx3 u3 k2b u3b k2 x3 vddd vss mmd_aoi22
Xc3 l x3 d3 vddd vss mmd_nor2
Xu0 d0 clk u0 u0b vddd vss mmd_tspc
Xu1 d1 clk u1 u1b vddd vss mmd_tspc
Xu2 d2 clk u2 u2b vddd vss mmd_tspc
Xu3 d3 clk u3 u3b vddd vss mmd_tspc

* carry look-ahead
Xt1 u1 u0b t1 vddd vss mmd_nand2
Xkd1 lb t1 dk1 vddd vss mmd_nand2
Xk1 dk1 clk k1 k1b vddd vss mmd_tspc
Xt2 u2 u1 u0b t2 vddd vss mmd_nand3
Xkd2 l t2 dk2 vddd vss mmd_nor2
Xk2 dk2 clk k2 k2b vddd vss mmd_tspc

* end of cycle: e one edge ahead of the load, l on it
Xe0 u0 rb0 u0b r0 q0 vddd vss mmd_aoi22
Xe1 u1 rb1 u1b r1 q1 vddd vss mmd_aoi22
Xe2 u2 rb2 u2b r2 q2 vddd vss mmd_aoi22
Xe3 u3 rb3 u3b r3 q3 vddd vss mmd_aoi22
* lb blocks a second hit when the new word equals the count just past the load
Xen q3 q2 q1 q0 lb hitn vddd vss mmd_nand5
Xe hitn clk eb ed vddd vss mmd_tspc
Xei eb e vddd vss mmd_inv
Xl e clk l lb vddd vss mmd_tspc

* modulus retiming, sampled one edge before the load
Xm0 e mod0 eb r0 rd0 vddd vss mmd_aoi22
Xm1 e mod1 eb r1 rd1 vddd vss mmd_aoi22
Xm2 e mod2 eb r2 rd2 vddd vss mmd_aoi22
Xm3 e mod3 eb r3 rd3 vddd vss mmd_aoi22
Xr0 rd0 clk rb0 r0 vddd vss mmd_tspc
Xr1 rd1 clk rb1 r1 vddd vss mmd_tspc
Xr2 rd2 clk rb2 r2 vddd vss mmd_tspc
Xr3 rd3 clk rb3 r3 vddd vss mmd_tspc

* high time: count equals half, then two edges later fbdiv falls
Xh0i half0 hb0 vddd vss mmd_inv
Xh1i half1 hb1 vddd vss mmd_inv
Xh2i half2 hb2 vddd vss mmd_inv
Xh0 u0 hb0 u0b half0 g0 vddd vss mmd_aoi22
Xh1 u1 hb1 u1b half1 g1 vddd vss mmd_aoi22
Xh2 u2 hb2 u2b half2 g2 vddd vss mmd_aoi22
Xhn u3b g2 g1 g0 halfn vddd vss mmd_nand4
Xf1 halfn clk half1n half1d vddd vss mmd_tspc
Xf2 half1n clk half2n half2d vddd vss mmd_tspc

* squared output
Xo1 fbdiv half2n keep vddd vss mmd_nand2
Xo2 lb keep dfb vddd vss mmd_nand2
Xo dfb clk fbdiv fbqb vddd vss mmd_dff

* wire estimates
Cwvco vco vss 3f
Cwvcob vcob vss 2f
Cwclk clk vss 10f
Cwfbdiv fbdiv vss 5f
Cwmod0 mod0 vss 3f
Cwmod1 mod1 vss 3f
Cwmod2 mod2 vss 3f
Cwmod3 mod3 vss 3f
Cwhalf0 half0 vss 2f
Cwhalf1 half1 vss 2f
Cwhalf2 half2 vss 2f
Cwhb0 hb0 vss 1f
Cwhb1 hb1 vss 1f
Cwhb2 hb2 vss 1f
Cwu0 u0 vss 3f
Cwu1 u1 vss 3f
Cwu2 u2 vss 3f
Cwu3 u3 vss 2f
Cwu0b u0b vss 2f
Cwu1b u1b vss 2f
Cwu2b u2b vss 2f
Cwu3b u3b vss 2f
Cwd0 d0 vss 1f
Cwd1 d1 vss 1f
Cwd2 d2 vss 1f
Cwd3 d3 vss 1f
Cwx1 x1 vss 1f
Cwx2 x2 vss 1f
Cwx3 x3 vss 1f
Cwk1 k1 vss 1f
Cwk1b k1b vss 1f
Cwk2 k2 vss 1f
Cwk2b k2b vss 1f
Cwt1 t1 vss 1f
Cwt2 t2 vss 1f
Cwdk1 dk1 vss 1f
Cwdk2 dk2 vss 1f
Cwq0 q0 vss 1f
Cwq1 q1 vss 1f
Cwq2 q2 vss 1f
Cwq3 q3 vss 1f
Cwhitn hitn vss 1f
Cwed ed vss 1f
Cwe e vss 3f
Cweb eb vss 3f
Cwl l vss 3f
Cwlb lb vss 3f
Cwrd0 rd0 vss 1f
Cwrd1 rd1 vss 1f
Cwrd2 rd2 vss 1f
Cwrd3 rd3 vss 1f
Cwr0 r0 vss 2f
Cwr1 r1 vss 2f
Cwr2 r2 vss 2f
Cwr3 r3 vss 2f
Cwrb0 rb0 vss 1f
Cwrb1 rb1 vss 1f
Cwrb2 rb2 vss 1f
Cwrb3 rb3 vss 1f
Cwg0 g0 vss 1f
Cwg1 g1 vss 1f
Cwg2 g2 vss 1f
Cwhalfn halfn vss 1f
Cwhalf1n half1n vss 1f
Cwhalf1d half1d vss 1f
Cwhalf2n half2n vss 1f
Cwhalf2d half2d vss 1f
Cwkeep keep vss 1f
Cwdfb dfb vss 1f
Cwfbqb fbqb vss 1f
.ends
