* I0 for the ring and the control window thresholds

.subckt bias vdda vss pd ibias vmid vlo vhi

* Vgs/R core
XMsense drive sense vss vss sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ wide, so Vgs falls with temperature and offsets the ring's own rise
XMdrive pdiode drive sense vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ follower onto Rset
Xrset sense vss vss sky130_fd_pr__res_high_po_0p35 l=34.2 $ 38.6 k, I0 near 20 uA at 27 C
XMpdiode pdiode pdiode vdda vdda sky130_fd_pr__pfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ lvt leaves Mdrive headroom
XMpsense drive pdiode vdda vdda sky130_fd_pr__pfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ mirror of I0 into Msense

* output to the ring
XMout ibias pdiode vdda vdda sky130_fd_pr__pfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 1:1 into the ring's diode

* start-up
XMkickp kick vss vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak pull-up, under 1 uA
XMkickn kick drive vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ holds kick low once running
XMstart pdiode kick vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ pulls pdiode until the core conducts

* power-down
XMpdn pdb pd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum inverter
XMpdp pdb pd vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum inverter
XMoffp pdiode pdb vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ shuts the mirror
XMoffk kick pd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ stops the start-up
XMoffn drive pd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ shuts the core

* window divider
* Taps at 0.31, 0.25 and 0.19 of vdda. To retune, set each resistor to its
* share of 240 k and use l = (R - 590)/1112 um, which takes out the contact.
* The window is 0.12 vdda wide, so a band is still 1/0.85 of the ring's
* largest cap step at 1.71 V and 10 % under the ring's typical K_VCO/f.
Xrhi vdda vhi vss sky130_fd_pr__res_high_po_0p35 l=148.4 $ 0.69 of the string, 165.6 k
Xrmid vhi vmid vss sky130_fd_pr__res_high_po_0p35 l=12.42 $ 0.06, 14.4 k
Xrlo vmid vlo vss sky130_fd_pr__res_high_po_0p35 l=12.42 $ 0.06, 14.4 k
Xrbottom vlo vss vss sky130_fd_pr__res_high_po_0p35 l=40.48 $ 0.19, 45.6 k

* vmid decoupling
* The mssf's T-switch tie dumps about 1 fC into vmid at every ph2 edge. The
* divider alone lets vmid jump by tens of mV, so vmid gets 3 pF.
XCvmid vmid vss sky130_fd_pr__cap_mim_m3_1 w=38.5 l=38.5 $ 3 pF

* wire load estimates
Cwvdda vdda vss 5f
Cwpd pd vss 2f
Cwibias ibias vss 10f
Cwvmid vmid vss 10f
Cwvlo vlo vss 10f
Cwvhi vhi vss 10f
Cwsense sense vss 2f
Cwdrive drive vss 2f
Cwpdiode pdiode vss 3f
Cwkick kick vss 1f
Cwpdb pdb vss 1f
.ends bias
