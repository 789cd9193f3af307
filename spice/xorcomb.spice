* Three matched XOR detectors and the Kaiser-weighted res_high_po combiner
.subckt xorcomb vddd vss ref tap0 tap1 tap2 sum

* ref buffer, shared so the three detectors see one edge
* Its delay holds the XOR edges back until the sampling switch S1 has opened.
Xbfn1 refi ref vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.35 ad=0.1885 as=0.1885 pd=1.88 ps=1.88  $ long channel for the delay
Xbfp1 refi ref vddd vddd sky130_fd_pr__pfet_01v8 w=1.3 l=0.35 ad=0.377 as=0.377 pd=3.18 ps=3.18  $ 2x nfet
Xbfn2 refd refi vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ fans out to three detectors
Xbfp2 refd refi vddd vddd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ 2x nfet

* detector 0
Xrefn0 refb0 refd vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ per detector, so ref and tap see equal loads
Xrefp0 refb0 refd vddd vddd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94  $ 2x nfet
Xtapn0 tapb0 tap0 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ same as the ref inverter
Xtapp0 tapb0 tap0 vddd vddd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94  $ 2x nfet
Xdna0 xnor0 refd da0 vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58  $ xnor pull-down, ref over tapb
Xdnb0 da0 tapb0 vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58  $ stack of two drives the driver gate
Xdnc0 xnor0 tap0 db0 vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58  $ tap over refb so both inputs see one top and one bottom device
Xdnd0 db0 refb0 vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58  $ as dnb0
Xupa0 xnor0 refd ua0 vddd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58  $ xnor pull-up, both low
Xupb0 ua0 tap0 vddd vddd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58  $ 2x the nfet stack
Xupc0 xnor0 tapb0 ub0 vddd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58  $ pull-up for both high, as upb0
Xupd0 ub0 refb0 vddd vddd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58  $ as upb0
Xdrvn0 xor0 xnor0 vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58  $ about 135 ohm, counted in R_eq
Xdrvp0 xor0 xnor0 vddd vddd sky130_fd_pr__pfet_01v8 w=26 l=0.15 ad=7.54 as=7.54 pd=52.58 ps=52.58  $ matches the nfet resistance

* detector 1, sized as detector 0
Xrefn1 refb1 refd vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xrefp1 refb1 refd vddd vddd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
Xtapn1 tapb1 tap1 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xtapp1 tapb1 tap1 vddd vddd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
Xdna1 xnor1 refd da1 vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
Xdnb1 da1 tapb1 vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
Xdnc1 xnor1 tap1 db1 vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
Xdnd1 db1 refb1 vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
Xupa1 xnor1 refd ua1 vddd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
Xupb1 ua1 tap1 vddd vddd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
Xupc1 xnor1 tapb1 ub1 vddd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
Xupd1 ub1 refb1 vddd vddd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
Xdrvn1 xor1 xnor1 vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
Xdrvp1 xor1 xnor1 vddd vddd sky130_fd_pr__pfet_01v8 w=26 l=0.15 ad=7.54 as=7.54 pd=52.58 ps=52.58

* detector 2, sized as detector 0
Xrefn2 refb2 refd vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xrefp2 refb2 refd vddd vddd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
Xtapn2 tapb2 tap2 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xtapp2 tapb2 tap2 vddd vddd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
Xdna2 xnor2 refd da2 vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
Xdnb2 da2 tapb2 vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
Xdnc2 xnor2 tap2 db2 vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
Xdnd2 db2 refb2 vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
Xupa2 xnor2 refd ua2 vddd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
Xupb2 ua2 tap2 vddd vddd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
Xupc2 xnor2 tapb2 ub2 vddd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
Xupd2 ub2 refb2 vddd vddd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
Xdrvn2 xor2 xnor2 vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
Xdrvp2 xor2 xnor2 vddd vddd sky130_fd_pr__pfet_01v8 w=26 l=0.15 ad=7.54 as=7.54 pd=52.58 ps=52.58

* weights, two parallel legs each for matching
* each R plus its 135 ohm driver is 0.72k / alpha (2.63k outer, 1.59k centre)
XR0a xor0 sum vss sky130_fd_pr__res_high_po_1p41 l=20.38  $ 4.98k leg
XR0b xor0 sum vss sky130_fd_pr__res_high_po_1p41 l=20.38
XR1a xor1 sum vss sky130_fd_pr__res_high_po_1p41 l=11.42  $ 2.91k leg
XR1b xor1 sum vss sky130_fd_pr__res_high_po_1p41 l=11.42
XR2a xor2 sum vss sky130_fd_pr__res_high_po_1p41 l=20.38
XR2b xor2 sum vss sky130_fd_pr__res_high_po_1p41 l=20.38

XC0 sum vss sky130_fd_pr__cap_mim_m3_1 w=14 l=14  $ C0 0.4p

* wire estimates
Cwref ref vss 3f
Cwrefi refi vss 1f
Cwrefd refd vss 10f
Cwtap0 tap0 vss 3f
Cwtap1 tap1 vss 3f
Cwtap2 tap2 vss 3f
Cwsum sum vss 10f
Cwrefb0 refb0 vss 1f
Cwtapb0 tapb0 vss 1f
Cwda0 da0 vss 1f
Cwdb0 db0 vss 1f
Cwua0 ua0 vss 1f
Cwub0 ub0 vss 1f
Cwxnor0 xnor0 vss 2f
Cwxor0 xor0 vss 3f
Cwrefb1 refb1 vss 1f
Cwtapb1 tapb1 vss 1f
Cwda1 da1 vss 1f
Cwdb1 db1 vss 1f
Cwua1 ua1 vss 1f
Cwub1 ub1 vss 1f
Cwxnor1 xnor1 vss 2f
Cwxor1 xor1 vss 3f
Cwrefb2 refb2 vss 1f
Cwtapb2 tapb2 vss 1f
Cwda2 da2 vss 1f
Cwdb2 db2 vss 1f
Cwua2 ua2 vss 1f
Cwub2 ub2 vss 1f
Cwxnor2 xnor2 vss 2f
Cwxor2 xor2 vss 3f
.ends xorcomb
