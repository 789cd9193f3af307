* two cells in the netlist's form, for the fit's capacitor reader
.subckt xorcomb vddd vss ref tap0 tap1 tap2 trim5 trim4 trim3 trim2 trim1 trim0 sum
XRtb mix sum vss sky130_fd_pr__res_high_po_1p41 l=3.135  $ not a capacitor
XC0 sum vss sky130_fd_pr__cap_mim_m3_1 w=14 l=14  $ C0
Cwsum sum vss 10f
Cwmix mix vss 20f
.ends xorcomb
.subckt mssf vddd vss sum ph1 ph2 preset vmid vlo vhi vctrl vchi vclo
Xs1n v1 en1 sum vss sky130_fd_pr__nfet_01v8 w=10 l=0.15  $ S1
Xs1p sum en1b v1 vddd sky130_fd_pr__pfet_01v8 w=20 l=0.15  $ S1, drain and source swapped
Xs2an v1 en2 m2 vss sky130_fd_pr__nfet_01v8 w=4 l=0.15  $ not between sum and v1
XC1 v1 vss sky130_fd_pr__cap_mim_m3_1 w=34.5 l=34.5  $ C1
XC2 vctrl vss sky130_fd_pr__cap_mim_m3_1 w=24.3 l=24.3  $ C2
Cwsum sum vss 10f
Cwv1 v1 vss 5f
Cwvctrl vctrl vss 0.01p
.ends mssf
