* Small ring and bias for the stage and shared device split

.subckt bias vdda vss ibias
XMout ibias nb vss vss sky130_fd_pr__nfet_01v8 w=4 l=2
XMdiode nb nb vss vss sky130_fd_pr__nfet_01v8 w=4 l=2
Rset vdda nb 100k
.ends

.subckt half out in top vss nbias
XMsw out in foot vss sky130_fd_pr__nfet_01v8 w=24 l=0.15
XMsink foot nbias vss vss sky130_fd_pr__nfet_01v8 w=64 l=0.3
XMup out in top top sky130_fd_pr__pfet_01v8 w=48 l=0.15
.ends

.subckt ring vdda vss vctrl ibias vco
* shared bias: a large-area fixed pair and a vctrl pair
XMfixdiode nfix nfix vss vss sky130_fd_pr__nfet_01v8 w=8 l=4
XMfixin nfix ibias vss vss sky130_fd_pr__nfet_01v8 w=2 l=1
XMctrl nctl vctrl vss vss sky130_fd_pr__nfet_01v8 w=1 l=1
XMns9 nctl nctl vss vss sky130_fd_pr__nfet_01v8 w=1.35 l=0.3 $ named like a stage sink
XMpgate pbias pbias vdda vdda sky130_fd_pr__pfet_01v8 w=3.4 l=0.3

* stage 1, flat
XMsrc1 ptop1 pbias vdda vdda sky130_fd_pr__pfet_01v8 w=160 l=0.3
XMp1 phase1 phase3 ptop1 vdda sky130_fd_pr__pfet_01v8 w=48 l=0.15
XMn1 phase1 phase3 foot1 vss sky130_fd_pr__nfet_01v8 w=24 l=0.15
XMfix1 foot1 nfix vss vss sky130_fd_pr__nfet_01v8 w=32 l=0.3
XMvar1 foot1 nctl vss vss sky130_fd_pr__nfet_01v8 w=32 l=0.3
XCbank1 phase1 bank1 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XMbank1 bank1 vdda vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15

* stage 2, with an unusual name for its sink
XMsrc2 ptop2 pbias vdda vdda sky130_fd_pr__pfet_01v8 w=160 l=0.3
XMp2 phase2 phase1 ptop2 vdda sky130_fd_pr__pfet_01v8 w=48 l=0.15
XMn2 phase2 phase1 sink2 vss sky130_fd_pr__nfet_01v8 w=24 l=0.15
XMq7 sink2 nfix vss vss sky130_fd_pr__nfet_01v8 w=64 l=0.3

* stage 3 in a subcircuit
XMsrc3 ptop3 pbias vdda vdda sky130_fd_pr__pfet_01v8 w=160 l=0.3
Xhalf3 phase3 phase2 ptop3 vss nfix half

* output buffer
XMbufn vcob phase3 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15
XMbufp vcob phase3 vdda vdda sky130_fd_pr__pfet_01v8 w=4 l=0.15
XMdrv vco vcob vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15
Cwire vco vss 10f
.ends
