* Non-overlapping sampling clocks from ref, with ph2 held off by hold
.subckt nonov vddd vss ref hold ph1 ph2

* ref inverter
Xrin refb ref vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88  $ min, drives one nor input
Xrip refb ref vddd vddd sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18  $ 2x nfet

* ph1, nor of refb and delayed ph2
Xan1 ph1 refb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ fast fall, S1 must open before the XORs move
Xan2 ph1 ph2d vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ as an1
Xap1 pa refb vddd vddd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58  $ series pair, 3x nfet
Xap2 ph1 ph2d pa vddd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58  $ as ap1

* ph2, nor of ref, delayed ph1 and hold
Xbn1 ph2 ref vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ fast fall at ref rise
Xbn2 ph2 ph1d vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ as bn1
Xbn3 ph2 hold vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ as bn1
Xbp1 pb ref vddd vddd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ three in series, 4x nfet
Xbp2 pc ph1d pb vddd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ as bp1
Xbp3 ph2 hold pc vddd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ as bp1

* gap delays in the cross feedback only
Xcn1 p1x ph1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ long channel sets the gap
Xcp1 p1x ph1 vddd vddd sky130_fd_pr__pfet_01v8 w=0.84 l=0.3 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ 2x nfet
Xcn2 ph1d p1x vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ min
Xcp2 ph1d p1x vddd vddd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ min
Xdn1 p2x ph2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ as cn1
Xdp1 p2x ph2 vddd vddd sky130_fd_pr__pfet_01v8 w=0.84 l=0.3 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ as cp1
Xdn2 ph2d p2x vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ min
Xdp2 ph2d p2x vddd vddd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ min

* wire estimates
Cwref ref vss 5f
Cwhold hold vss 3f
Cwrefb refb vss 1f
Cwpa pa vss 1f
Cwpb pb vss 1f
Cwpc pc vss 1f
Cwp1x p1x vss 1f
Cwp2x p2x vss 1f
Cwph1d ph1d vss 1f
Cwph2d ph2d vss 1f
Cwph1 ph1 vss 10f
Cwph2 ph2 vss 10f
.ends nonov
