* Replica of the combiner's charging path and comparator for the tau trim
.subckt rccal vddd vss ph1 ph2 trim5 trim4 trim3 trim2 trim1 trim0 rcslow

* The replica is the combiner path at 12x its resistance on 0.68 pF, about 3 tau, and every
* element of R_eq is copied: S1, the XOR driver, the legs and the same trim bank.

* clocks
Xc1n ph1b ph1 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ drives the S1 and driver copies
Xc1p ph1b ph1 vddd vddd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ 2x nfet
Xc2n ph2b ph2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ long, delays the empty switch
Xc2p ph2b ph2 vddd vddd sky130_fd_pr__pfet_01v8 w=0.84 l=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ 2x nfet
Xc3n ph2d ph2b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ the comparator decides before the replica is emptied
Xc3p ph2d ph2b vddd vddd sky130_fd_pr__pfet_01v8 w=0.84 l=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ 2x nfet

* empty switch drive, ph2 and its delayed copy
* It must fall with ph2 itself: a switch still on as ph1 starts would cut the charging time.
Xe1 emptyb ph2 em vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ series pair, 2x min
Xe2 em ph2d vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ as e1
Xe3 emptyb ph2 vddd vddd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ min
Xe4 emptyb ph2d vddd vddd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ min
Xe5 empty emptyb vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ drives the empty switch
Xe6 empty emptyb vddd vddd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94  $ 2x nfet

* S1 and XOR driver copies, on during ph1 and open in ph2, so the replica holds for the comparator
* Both sit at the supply end, where they stay in strong inversion as S1's nfet does near vmid.
Xs1 top ph1b vddd vddd sky130_fd_pr__pfet_01v8 w=2.7 l=0.15 ad=0.783 as=0.783 pd=5.98 ps=5.98  $ 12x S1's 100 ohm, about 1.2k
Xdrv drv ph1b top vddd sky130_fd_pr__pfet_01v8 w=18.3 l=0.15 ad=5.307 as=5.307 pd=37.18 ps=37.18  $ 12x the drivers' 16 ohm share of the legs

* legs, 12x the poly part of their 150 ohm
XRleg drv mix vss sky130_fd_pr__res_high_po_2p85 l=12.84  $ 1.61k

* trim bank, 12x the combiner's
XRtb mix rep vss sky130_fd_pr__res_high_po_0p69 l=24.36  $ 12.0k
XRt5 t5 rep vss sky130_fd_pr__res_high_po_0p69 l=2.0  $ 1.47k unit less its switch
Xt5n mix trimb5 t5 vss sky130_fd_pr__nfet_01v8_lvt w=3.43 l=0.15 ad=0.9947 as=0.9947 pd=7.44 ps=7.44  $ 1/12 of the combiner's
Xt5p mix trim5 t5 vddd sky130_fd_pr__pfet_01v8_lvt w=13.72 l=0.35 ad=3.9788 as=3.9788 pd=28.02 ps=28.02  $ 4x nfet
XRt4 t4 rep vss sky130_fd_pr__res_high_po_0p69 l=5.12  $ 2.94k unit less its switch
Xt4n mix trimb4 t4 vss sky130_fd_pr__nfet_01v8_lvt w=1.72 l=0.15 ad=0.4988 as=0.4988 pd=4.02 ps=4.02  $ 1/12 of the combiner's
Xt4p mix trim4 t4 vddd sky130_fd_pr__pfet_01v8_lvt w=6.88 l=0.35 ad=1.9952 as=1.9952 pd=14.34 ps=14.34  $ 4x nfet
XRt3 t3 rep vss sky130_fd_pr__res_high_po_0p35 l=4.93  $ 5.87k unit less its switch
Xt3n mix trimb3 t3 vss sky130_fd_pr__nfet_01v8_lvt w=0.86 l=0.15 ad=0.2494 as=0.2494 pd=2.3 ps=2.3  $ 1/12 of the combiner's
Xt3p mix trim3 t3 vddd sky130_fd_pr__pfet_01v8_lvt w=3.44 l=0.35 ad=0.9976 as=0.9976 pd=7.46 ps=7.46  $ 4x nfet
XRt2 t2 rep vss sky130_fd_pr__res_high_po_0p35 l=10.83  $ 11.7k unit less its switch
Xt2n mix trimb2 t2 vss sky130_fd_pr__nfet_01v8_lvt w=0.43 l=0.15 ad=0.1247 as=0.1247 pd=1.44 ps=1.44  $ 1/12 of the combiner's
Xt2p mix trim2 t2 vddd sky130_fd_pr__pfet_01v8_lvt w=1.72 l=0.35 ad=0.4988 as=0.4988 pd=4.02 ps=4.02  $ 4x nfet
XRt1 t1 rep vss sky130_fd_pr__res_high_po_0p35 l=26.15  $ 27.0k unit less its switch
Xt1n mix trimb1 t1 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ min, a smaller share than the combiner's; its poly makes up the rest
Xt1p mix trim1 t1 vddd sky130_fd_pr__pfet_01v8_lvt w=1.68 l=0.35 ad=0.4872 as=0.4872 pd=3.94 ps=3.94  $ 4x nfet
XRt0 t0 rep vss sky130_fd_pr__res_high_po_0p35 l=56.97  $ 57.6k unit less its switch
Xt0n mix trimb0 t0 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ min, a smaller share than the combiner's; its poly makes up the rest
Xt0p mix trim0 t0 vddd sky130_fd_pr__pfet_01v8_lvt w=1.68 l=0.35 ad=0.4872 as=0.4872 pd=3.94 ps=3.94  $ 4x nfet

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

* replica capacitor, emptied once the decision is taken
XCr rep vss sky130_fd_pr__cap_mim_m3_1 w=18.2 l=18.2  $ 0.68p, so the replica ends near 0.6 VDD at the code typical parts take
Xempty rep empty vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ about 0.2 ns on Cr

* ratiometric tap
XRtop vddd tap vss sky130_fd_pr__res_high_po_1p41 l=41.00  $ 9.73k
XRbot tap vss vss sky130_fd_pr__res_high_po_1p41 l=64.97  $ 15.27k, tap at 0.6106 VDD, set by the pole bench at tt
XCtap tap vss sky130_fd_pr__cap_mim_m3_1 w=18.2 l=18.2  $ equal to Cr, so both inputs take the same kickback; 4.2 ns with the divider

* comparator, clocked by ph2, so it reads the replica as ph1 ended
* The inputs are nfets because the replica ends near 1.1 V, too high for a pfet pair.
Xct ctail ph2 vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ tail, on while ph2 is high
Xcin1 cp rep ctail vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ 4 um2 for about 2 mV of offset
Xcin2 cq tap ctail vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ matches cin1
Xcxn cx cy cp vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ cross-coupled pair
Xcyn cy cx cq vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ as cxn
Xcxp cx cy vddd vddd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ regeneration
Xcyp cy cx vddd vddd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ as cxp
Xcrx cx ph2 vddd vddd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ reset high while ph2 is low
Xcry cy ph2 vddd vddd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ as crx
Xcrp cp ph2 vddd vddd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ clears the pair's drains, so no decision is left over for the next
Xcrq cq ph2 vddd vddd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ as crp

* rcslow latch, nand pair: cy low (replica below the tap, tau too long) sets it, cx low clears it
Xla1 slowq cy vddd vddd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ min nand
Xla2 slowq slowb vddd vddd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ min
Xla3 slowq cy lam vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ series pair, 2x min
Xla4 lam slowb vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ as la3
Xlb1 slowb cx vddd vddd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ as la1
Xlb2 slowb slowq vddd vddd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ min
Xlb3 slowb cx lbm vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ as la3
Xlb4 lbm slowq vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ as la3

* output buffer
Xon rcslow slowb vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ drives the logic's input
Xop rcslow slowb vddd vddd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94  $ 2x nfet

* wire estimates
Cwph1 ph1 vss 5f
Cwph2 ph2 vss 5f
Cwph1b ph1b vss 3f
Cwph2b ph2b vss 1f
Cwempty empty vss 2f
Cwph2d ph2d vss 1f
Cwemptyb emptyb vss 1f
Cwem em vss 1f
Cwdrv drv vss 3f
Cwmix mix vss 5f
Cwtop top vss 2f
Cwrep rep vss 5f
Cwt5 t5 vss 1f
Cwt4 t4 vss 1f
Cwt3 t3 vss 1f
Cwt2 t2 vss 1f
Cwt1 t1 vss 1f
Cwt0 t0 vss 1f
Cwtrim5 trim5 vss 3f
Cwtrim4 trim4 vss 3f
Cwtrim3 trim3 vss 3f
Cwtrim2 trim2 vss 3f
Cwtrim1 trim1 vss 3f
Cwtrim0 trim0 vss 3f
Cwtrimb5 trimb5 vss 1f
Cwtrimb4 trimb4 vss 1f
Cwtrimb3 trimb3 vss 1f
Cwtrimb2 trimb2 vss 1f
Cwtrimb1 trimb1 vss 1f
Cwtrimb0 trimb0 vss 1f
Cwtap tap vss 3f
Cwctail ctail vss 1f
Cwcp cp vss 1f
Cwcq cq vss 1f
Cwcx cx vss 1f
Cwcy cy vss 1f
Cwslowq slowq vss 1f
Cwslowb slowb vss 1f
Cwlam lam vss 1f
Cwlbm lbm vss 1f
Cwrcslow rcslow vss 3f
.ends rccal
