* outbuf: glitch-free switch between ref and vco, and the clkout driver

* Static flops, because either clock can stop (lost reference, ring held off) and a
* dynamic node would then drift and flip an enable while its clock is high.
.subckt outbuf_flop vddd vss d ck ckb q qb

* master, open while ck is high
Xmtn d ck m vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
Xmtp d ckb m vddd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
Xmin mb m vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
Xmip mb m vddd vddd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 2x for pfet

* master keeper, on while ck is low
Xmkp1 mkp mb vddd vddd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ keeper, minimum
Xmkp2 m ck mkp vddd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ keeper, minimum
Xmkn2 m ckb mkn vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ keeper, minimum
Xmkn1 mkn mb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ keeper, minimum

* slave, open while ck is low
Xstn mb ckb qb vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
Xstp mb ck qb vddd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
Xsin q qb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
Xsip q qb vddd vddd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 2x for pfet

* slave keeper, on while ck is high
Xskp1 skp q vddd vddd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ keeper, minimum
Xskp2 qb ckb skp vddd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ keeper, minimum
Xskn2 qb ck skn vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ keeper, minimum
Xskn1 skn q vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ keeper, minimum

* wire estimates
Cwm m vss 1f
Cwmb mb vss 1f
Cwmkp mkp vss 1f
Cwmkn mkn vss 1f
Cwskp skp vss 1f
Cwskn skn vss 1f
.ends outbuf_flop

* clock gate
.subckt outbuf_nand vddd vss a b y
Xna y a mid vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 2x, series pair
Xnb mid b vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 2x, series pair
Xpa y a vddd vddd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ duty balance
Xpb y b vddd vddd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ duty balance

* wire estimate
Cwmid mid vss 1f
.ends outbuf_nand

* request logic
.subckt outbuf_nor vddd vss a b c y
Xna y a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
Xnb y b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
Xnc y c vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
Xpa upper a vddd vddd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ not timing critical
Xpb lower b upper vddd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ not timing critical
Xpc y c lower vddd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ not timing critical

* wire estimates
Cwupper upper vss 1f
Cwlower lower vss 1f
.ends outbuf_nor

.subckt outbuf vddd vss ref vco selsyn clkout

* ref input buffer
Xrin refinv ref vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ 100 MHz, minimum
Xrip refinv ref vddd vddd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 100 MHz, minimum
Xrbn refbuf refinv vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ 100 MHz, minimum
Xrbp refbuf refinv vddd vddd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 100 MHz, minimum

* vco input buffer
Xvin vcoinv vco vss vss sky130_fd_pr__nfet_01v8 w=0.55 l=0.15 ad=0.1595 as=0.1595 pd=1.68 ps=1.68 $ pin load about 5 fF
Xvip vcoinv vco vddd vddd sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18 $ duty balance
Xvbn vcobuf vcoinv vss vss sky130_fd_pr__nfet_01v8 w=0.55 l=0.15 ad=0.1595 as=0.1595 pd=1.68 ps=1.68 $ drives eight flop gates
Xvbp vcobuf vcoinv vddd vddd sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18 $ duty balance

* select
Xsn selinv selsyn vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
Xsp selinv selsyn vddd vddd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum

* Each side waits for both flops of the other, not only for its enable. A side that
* is part way through switching on then passes one whole cycle before it lets go,
* so a selsyn change while a switch is still in progress never enables both clocks.
Xrefreq vddd vss selsyn vcomid envco refreq outbuf_nor
Xvcoreq vddd vss selinv refmid enref vcoreq outbuf_nor

* ref synchronizer
Xfr1 vddd vss refreq refbuf refinv refmid refmidinv outbuf_flop
Xfr2 vddd vss refmid refbuf refinv enref enrefinv outbuf_flop

* vco synchronizer
Xfv1 vddd vss vcoreq vcobuf vcoinv vcomid vcomidinv outbuf_flop
Xfv2 vddd vss vcomid vcobuf vcoinv envco envcoinv outbuf_flop

* Each gate takes its clock from the node that clocks its enable flop. The enable
* then moves a clock-to-q delay after the gate input has fallen, never before.
Xgref vddd vss refbuf enref refgate outbuf_nand
Xgvco vddd vss vcobuf envco vcogate outbuf_nand
Xmerge vddd vss refgate vcogate merged outbuf_nand

* driver for 200 fF
Xdpn drive merged vss vss sky130_fd_pr__nfet_01v8 w=1.6 l=0.15 ad=0.464 as=0.464 pd=3.78 ps=3.78 $ fanout 4, duty balance
Xdpp drive merged vddd vddd sky130_fd_pr__pfet_01v8 w=3.2 l=0.15 ad=0.928 as=0.928 pd=6.98 ps=6.98 $ fanout 4
Xdon clkout drive vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ 200 fF, duty balance
Xdop clkout drive vddd vddd sky130_fd_pr__pfet_01v8 w=15 l=0.15 ad=4.35 as=4.35 pd=30.58 ps=30.58 $ 200 fF, 200 ps edges at ss

* wire estimates
Cwref ref vss 3f
Cwvco vco vss 3f
Cwselsyn selsyn vss 3f
Cwrefinv refinv vss 3f
Cwrefbuf refbuf vss 3f
Cwvcoinv vcoinv vss 3f
Cwvcobuf vcobuf vss 3f
Cwselinv selinv vss 2f
Cwrefreq refreq vss 1f
Cwvcoreq vcoreq vss 1f
Cwrefmid refmid vss 1f
Cwrefmidinv refmidinv vss 1f
Cwvcomid vcomid vss 1f
Cwvcomidinv vcomidinv vss 1f
Cwenref enref vss 3f
Cwenrefinv enrefinv vss 1f
Cwenvco envco vss 3f
Cwenvcoinv envcoinv vss 1f
Cwrefgate refgate vss 1f
Cwvcogate vcogate vss 1f
Cwmerged merged vss 2f
Cwdrive drive vss 2f
Cwclkout clkout vss 10f
.ends outbuf
