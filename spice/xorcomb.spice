* Three matched XOR detectors and the Kaiser-weighted res_high_po combiner
.subckt xorcomb vddd vss ref tap0 tap1 tap2 trim5 trim4 trim3 trim2 trim1 trim0 sum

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
Xdrvn0 xor0 xnor0 vss vss sky130_fd_pr__nfet_01v8 w=18 l=0.15 ad=5.22 as=5.22 pd=36.58 ps=36.58  $ about 45 ohm, counted in R_eq; legs of a few hundred ohm need it stiff to add linearly
Xdrvp0 xor0 xnor0 vddd vddd sky130_fd_pr__pfet_01v8 w=78 l=0.15 ad=22.62 as=22.62 pd=156.6 ps=156.6  $ matches the nfet resistance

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
Xdrvn1 xor1 xnor1 vss vss sky130_fd_pr__nfet_01v8 w=18 l=0.15 ad=5.22 as=5.22 pd=36.58 ps=36.58
Xdrvp1 xor1 xnor1 vddd vddd sky130_fd_pr__pfet_01v8 w=78 l=0.15 ad=22.62 as=22.62 pd=156.6 ps=156.6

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
Xdrvn2 xor2 xnor2 vss vss sky130_fd_pr__nfet_01v8 w=18 l=0.15 ad=5.22 as=5.22 pd=36.58 ps=36.58
Xdrvp2 xor2 xnor2 vddd vddd sky130_fd_pr__pfet_01v8 w=78 l=0.15 ad=22.62 as=22.62 pd=156.6 ps=156.6

* weights, two parallel legs each for matching
* each R plus its 45 ohm driver is 0.15k / alpha (547 ohm outer, 332 ohm centre)
* The legs are kept low so that the tau trim below holds most of R_eq.
XR0a xor0 mix vss sky130_fd_pr__res_high_po_2p85 l=7.55  $ 1.00k leg
XR0b xor0 mix vss sky130_fd_pr__res_high_po_2p85 l=7.55
XR1a xor1 mix vss sky130_fd_pr__res_high_po_2p85 l=3.77  $ 574 ohm leg
XR1b xor1 mix vss sky130_fd_pr__res_high_po_2p85 l=3.77
XR2a xor2 mix vss sky130_fd_pr__res_high_po_2p85 l=7.55
XR2b xor2 mix vss sky130_fd_pr__res_high_po_2p85 l=7.55

* tau trim, mix to sum: a base resistor and six binary units, each removed while its bit is 1
* The removed weights add up to the code, so R_trim = 1/(1/1000 + (63 - code)/5.11k) ohm in series
* with the legs and S1. Code 0 is the fastest. The weights are untouched because the trim sits
* after the node where the legs meet.
* The units are small so that code 0 reaches 0.71 of the typical tau, which the replica needs at ss.
* A parallel bank is a hyperbola in the code, so the steps grow towards code 63.
XRtb mix sum vss sky130_fd_pr__res_high_po_1p41 l=3.135  $ 1000 ohm, all bits set
XRt5a t5 sum vss sky130_fd_pr__res_high_po_2p85 l=3.04  $ four of 489 ohm, 122 ohm unit less its switch
XRt5b t5 sum vss sky130_fd_pr__res_high_po_2p85 l=3.04
XRt5c t5 sum vss sky130_fd_pr__res_high_po_2p85 l=3.04
XRt5d t5 sum vss sky130_fd_pr__res_high_po_2p85 l=3.04
Xt5n mix trimb5 t5 vss sky130_fd_pr__nfet_01v8_lvt w=41.2 l=0.15 ad=11.948 as=11.948 pd=82.98 ps=82.98  $ about 37 ohm, lvt because sum swings through mid-rail
Xt5p mix trim5 t5 vddd sky130_fd_pr__pfet_01v8_lvt w=164.8 l=0.35 ad=47.792 as=47.792 pd=330.18 ps=330.18  $ 4x nfet, l=0.35 is the lvt minimum
XRt4a t4 sum vss sky130_fd_pr__res_high_po_2p85 l=3.04  $ two of 489 ohm, 245 ohm unit less its switch
XRt4b t4 sum vss sky130_fd_pr__res_high_po_2p85 l=3.04
Xt4n mix trimb4 t4 vss sky130_fd_pr__nfet_01v8_lvt w=20.6 l=0.15 ad=5.974 as=5.974 pd=41.78 ps=41.78  $ half of t5, so every switch is the same share of its unit
Xt4p mix trim4 t4 vddd sky130_fd_pr__pfet_01v8_lvt w=82.4 l=0.35 ad=23.896 as=23.896 pd=165.38 ps=165.38  $ 4x nfet
XRt3 t3 sum vss sky130_fd_pr__res_high_po_2p85 l=3.04  $ 489 ohm unit less its switch
Xt3n mix trimb3 t3 vss sky130_fd_pr__nfet_01v8_lvt w=10.3 l=0.15 ad=2.987 as=2.987 pd=21.18 ps=21.18  $ half of t4
Xt3p mix trim3 t3 vddd sky130_fd_pr__pfet_01v8_lvt w=41.2 l=0.35 ad=11.948 as=11.948 pd=82.98 ps=82.98  $ 4x nfet
XRt2 t2 sum vss sky130_fd_pr__res_high_po_1p41 l=3.04  $ 978 ohm unit less its switch
Xt2n mix trimb2 t2 vss sky130_fd_pr__nfet_01v8_lvt w=5.16 l=0.15 ad=1.4964 as=1.4964 pd=10.9 ps=10.9  $ half of t3
Xt2p mix trim2 t2 vddd sky130_fd_pr__pfet_01v8_lvt w=20.64 l=0.35 ad=5.9856 as=5.9856 pd=41.86 ps=41.86  $ 4x nfet
XRt1 t1 sum vss sky130_fd_pr__res_high_po_1p41 l=7.286  $ 1.96k unit less its switch
Xt1n mix trimb1 t1 vss sky130_fd_pr__nfet_01v8_lvt w=2.58 l=0.15 ad=0.7482 as=0.7482 pd=5.74 ps=5.74  $ half of t2
Xt1p mix trim1 t1 vddd sky130_fd_pr__pfet_01v8_lvt w=10.32 l=0.35 ad=2.9928 as=2.9928 pd=21.22 ps=21.22  $ 4x nfet
XRt0 t0 sum vss sky130_fd_pr__res_high_po_1p41 l=15.78  $ 3.91k unit less its switch
Xt0n mix trimb0 t0 vss sky130_fd_pr__nfet_01v8_lvt w=1.28 l=0.15 ad=0.3712 as=0.3712 pd=3.14 ps=3.14  $ half of t1
Xt0p mix trim0 t0 vddd sky130_fd_pr__pfet_01v8_lvt w=5.12 l=0.35 ad=1.4848 as=1.4848 pd=10.82 ps=10.82  $ 4x nfet

* trim bit inverters
Xtb5n trimb5 trim5 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ static, min
Xtb5p trimb5 trim5 vddd vddd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ min
Xtb4n trimb4 trim4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xtb4p trimb4 trim4 vddd vddd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xtb3n trimb3 trim3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xtb3p trimb3 trim3 vddd vddd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xtb2n trimb2 trim2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xtb2p trimb2 trim2 vddd vddd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xtb1n trimb1 trim1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xtb1p trimb1 trim1 vddd vddd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xtb0n trimb0 trim0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xtb0p trimb0 trim0 vddd vddd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

XC0 sum vss sky130_fd_pr__cap_mim_m3_1 w=14 l=14  $ C0 0.4p

* wire estimates
Cwref ref vss 3f
Cwrefi refi vss 1f
Cwrefd refd vss 10f
Cwtap0 tap0 vss 3f
Cwtap1 tap1 vss 3f
Cwtap2 tap2 vss 3f
Cwsum sum vss 10f
Cwmix mix vss 20f
Cwt5 t5 vss 4f
Cwt4 t4 vss 3f
Cwt3 t3 vss 2f
Cwt2 t2 vss 2f
Cwt1 t1 vss 2f
Cwt0 t0 vss 2f
Cwtrim5 trim5 vss 3f
Cwtrim4 trim4 vss 3f
Cwtrim3 trim3 vss 3f
Cwtrim2 trim2 vss 3f
Cwtrim1 trim1 vss 3f
Cwtrim0 trim0 vss 3f
Cwtrimb5 trimb5 vss 5f
Cwtrimb4 trimb4 vss 3f
Cwtrimb3 trimb3 vss 2f
Cwtrimb2 trimb2 vss 2f
Cwtrimb1 trimb1 vss 2f
Cwtrimb0 trimb0 vss 2f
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
