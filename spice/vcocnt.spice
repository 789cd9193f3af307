* vcocnt: 12-bit count of oscillator cycles over a cnten window

* inverter
.subckt vcocnt_inv a y vdd vss
Xp y a vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xn y a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends

* two-input nor, also the clock gates
.subckt vcocnt_nor2 a b y vdd vss
Xpa s1 a vdd vdd sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 ad=0.7308 as=0.7308 pd=5.62 ps=5.62
Xpb y b s1 vdd sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 ad=0.7308 as=0.7308 pd=5.62 ps=5.62
Xna y a vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xnb y b vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
.ends

* four-input nor
.subckt vcocnt_nor4 a b c d y vdd vss
Xpa s1 a vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
Xpb s2 b s1 vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
Xpc s3 c s2 vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
Xpd y d s3 vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
Xna y a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xnb y b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xnc y c vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xnd y d vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends

* static master-slave flop, rising edge, clr forces q low at any clock level
.subckt vcocnt_dff d c clr clrb q qb vdd vss
Xck c cb vdd vss vcocnt_inv
Xtmn d cb m vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xtmp d c m vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* master nand: a = !m, held high by clr
Xmap a m vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xmbp a clrb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xman a m s1 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xmbn s1 clrb vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xmf a mf vdd vss vcocnt_inv
Xtfn mf c m vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xtfp mf cb m vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xtsn a c s vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xtsp a cb s vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* slave nor: q = !s, held low by clr
Xqap s2 s vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
Xqbp q clr s2 vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
Xqan q s vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xqbn q clr vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xqb q qb vdd vss vcocnt_inv
Xtgn qb cb s vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xtgp qb c s vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Cwcb cb vss 1f $ wire estimate
Cwm m vss 1f $ wire estimate
Cwa a vss 1f $ wire estimate
Cwmf mf vss 1f $ wire estimate
Cws s vss 1f $ wire estimate
.ends

* static latch, transparent while g is high
.subckt vcocnt_latch d g q qb vdd vss
Xg g gb vdd vss vcocnt_inv
Xtin d g x vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xtip d gb x vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xqb x qb vdd vss vcocnt_inv
Xq qb q vdd vss vcocnt_inv
Xtfn q gb x vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xtfp q g x vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Cwgb gb vss 1f $ wire estimate
Cwx x vss 1f $ wire estimate
.ends

.subckt vcocnt vddd vss vco cnten cntclr cnt11 cnt10 cnt9 cnt8 cnt7 cnt6 cnt5 cnt4 cnt3 cnt2 cnt1 cnt0

* input gate, parked while idle
* The clear arms the gate and the first synchronized cnten disarms it. With the clock already
* running when cnten rises, both ends of the window see the same synchronizer aperture.
Xarm1 cntclr arm armb vddd vss vcocnt_nor2
Xarm2 armb a arm vddd vss vcocnt_nor2
Xrun cnten a c arm runb vddd vss vcocnt_nor4
Xgate vco runb vcog vddd vss vcocnt_nor2
Xck vcog ck vddd vss vcocnt_inv

* cnten into the vco domain
Xsa cnten ck vss vddd a ab vddd vss vcocnt_dff
Xsb a ck vss vddd b bb vddd vss vcocnt_dff

* count clock gate, latched while vco is low
Xsc b vcog c cb vddd vss vcocnt_latch
Xgclk vcog cb gclk vddd vss vcocnt_nor2

* clear
Xclr1 cntclr clrb vddd vss vcocnt_inv
Xclr2 clrb clr vddd vss vcocnt_inv

* ripple counter
Xq0 n0 gclk clr clrb cnt0 n0 vddd vss vcocnt_dff
Xq1 n1 n0 clr clrb cnt1 n1 vddd vss vcocnt_dff
Xq2 n2 n1 clr clrb cnt2 n2 vddd vss vcocnt_dff
Xq3 n3 n2 clr clrb cnt3 n3 vddd vss vcocnt_dff
Xq4 n4 n3 clr clrb cnt4 n4 vddd vss vcocnt_dff
Xq5 n5 n4 clr clrb cnt5 n5 vddd vss vcocnt_dff
Xq6 n6 n5 clr clrb cnt6 n6 vddd vss vcocnt_dff
Xq7 n7 n6 clr clrb cnt7 n7 vddd vss vcocnt_dff
Xq8 n8 n7 clr clrb cnt8 n8 vddd vss vcocnt_dff
Xq9 n9 n8 clr clrb cnt9 n9 vddd vss vcocnt_dff
Xq10 n10 n9 clr clrb cnt10 n10 vddd vss vcocnt_dff
Xq11 n11 n10 clr clrb cnt11 n11 vddd vss vcocnt_dff

* wire estimates
Cwvco vco vss 3f
Cwcnten cnten vss 3f
Cwcntclr cntclr vss 3f
Cwarm arm vss 1f
Cwarmb armb vss 1f
Cwrunb runb vss 1f
Cwvcog vcog vss 3f
Cwck ck vss 2f
Cwa a vss 2f
Cwab ab vss 1f
Cwb b vss 2f
Cwbb bb vss 2f
Cwc c vss 2f
Cwcb cb vss 2f
Cwgclk gclk vss 2f
Cwclrb clrb vss 2f
Cwclr clr vss 10f
Cwcnt0 cnt0 vss 3f
Cwn0 n0 vss 2f
Cwcnt1 cnt1 vss 3f
Cwn1 n1 vss 2f
Cwcnt2 cnt2 vss 3f
Cwn2 n2 vss 2f
Cwcnt3 cnt3 vss 3f
Cwn3 n3 vss 2f
Cwcnt4 cnt4 vss 3f
Cwn4 n4 vss 2f
Cwcnt5 cnt5 vss 3f
Cwn5 n5 vss 2f
Cwcnt6 cnt6 vss 3f
Cwn6 n6 vss 2f
Cwcnt7 cnt7 vss 3f
Cwn7 n7 vss 2f
Cwcnt8 cnt8 vss 3f
Cwn8 n8 vss 2f
Cwcnt9 cnt9 vss 3f
Cwn9 n9 vss 2f
Cwcnt10 cnt10 vss 3f
Cwn10 n10 vss 2f
Cwcnt11 cnt11 vss 3f
Cwn11 n11 vss 2f
.ends
