* Three-stage current-starved ring with fixed and vctrl starve pairs, range slices and a binary MIM band bank

.subckt ring vdda vss vctrl ibias range1 range0 cap7 cap6 cap5 cap4 cap3 cap2 cap1 cap0 vco

* I0 from the bias block
XMibias ibias ibias vss vss sky130_fd_pr__nfet_01v8 w=16 l=8 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ I0 diode, 128 um2 for flicker
XMref pmirror ibias vss vss sky130_fd_pr__nfet_01v8 w=16 l=8 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ I0 copy for the slices
XMpmirror pmirror pmirror vdda vdda sky130_fd_pr__pfet_01v8 w=32 l=2 ad=9.28 as=9.28 pd=64.58 ps=64.58 $ tail gate, 64 um2 for flicker

* window centre
Xrtop vdda vref vss sky130_fd_pr__res_high_po_0p35 l=107.4 $ 120 k
Xrbottom vref vss vss sky130_fd_pr__res_high_po_0p35 l=35.44 $ 40 k, vref = 0.25 vdda

* range select
XMrange0n range0n range0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum inverter
XMrange0p range0n range0 vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum inverter
XMslice0 slice0 range0n vdda vdda sky130_fd_pr__pfet_01v8 w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ drop under 10 mV
XMrange1n range1n range1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum inverter
XMrange1p range1n range1 vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum inverter
XMslice1 slice1 range1n vdda vdda sky130_fd_pr__pfet_01v8 w=40 l=0.15 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ drop under 10 mV

* fixed current and V-to-I slices
* Each slice adds a fixed current into nfixed through a res_high_po_1p41
* resistor, and a degenerated lvt pair whose vref side feeds nvctrl. The
* fixed current does not come from I0, so the I0 chain's noise reaches only
* the vctrl share of the stage current. The range bits switch whole slices.
* nfixed rises with the range, so each resistor is set for the nfixed level
* of its range (0.85, 0.91, 0.94 and 0.99 V at tt). The upper slices' pairs
* get more transconductance per unit, because the ring's frequency follows
* its current less steeply at higher current.
Xrfixedbase vdda nfixed vss sky130_fd_pr__res_high_po_1p41 l=13.92 $ 3.5 k, 0.27 mA into nfixed at range 0
XMtailbasea tailbasea pmirror vdda vdda sky130_fd_pr__pfet_01v8 w=17 l=1 ad=4.93 as=4.93 pd=34.58 ps=34.58 $ half the slice tail, a copy of I0
XMtailbaseb tailbaseb pmirror vdda vdda sky130_fd_pr__pfet_01v8 w=17 l=1 ad=4.93 as=4.93 pd=34.58 ps=34.58 $ half the slice tail, a copy of I0
XMctrlbase vss vctrl tailbasea vdda sky130_fd_pr__pfet_01v8_lvt w=12 l=0.5 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ lvt reads vctrl down to 0.15 V
XMcentrebase nvctrl vref tailbaseb vdda sky130_fd_pr__pfet_01v8_lvt w=12 l=0.5 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ matches Mctrl
Xrdegbase tailbasea tailbaseb vss sky130_fd_pr__res_high_po_0p35 l=38.77 $ sets the slice transconductance
Xrfixed0 slice0 nfixed vss sky130_fd_pr__res_high_po_1p41 l=25.25 $ 6.1 k, range 1 at 0.40 mA
XMtail0a tail0a pmirror slice0 vdda sky130_fd_pr__pfet_01v8 w=8.5 l=1 ad=2.465 as=2.465 pd=17.58 ps=17.58 $ half the slice tail, a copy of I0
XMtail0b tail0b pmirror slice0 vdda sky130_fd_pr__pfet_01v8 w=8.5 l=1 ad=2.465 as=2.465 pd=17.58 ps=17.58 $ half the slice tail, a copy of I0
XMctrl0 vss vctrl tail0a vdda sky130_fd_pr__pfet_01v8_lvt w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ lvt reads vctrl down to 0.15 V
XMcentre0 nvctrl vref tail0b vdda sky130_fd_pr__pfet_01v8_lvt w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ matches Mctrl
Xrdeg0 tail0a tail0b vss sky130_fd_pr__res_high_po_0p35 l=51.68 $ sets the slice transconductance
Xrfixed1 slice1 nfixed vss sky130_fd_pr__res_high_po_1p41 l=16.7 $ 4.1 k, range 2 at 0.45 mA and range 3 at 0.55 mA
XMtail1a tail1a pmirror slice1 vdda sky130_fd_pr__pfet_01v8 w=17 l=1 ad=4.93 as=4.93 pd=34.58 ps=34.58 $ half the slice tail, a copy of I0
XMtail1b tail1b pmirror slice1 vdda sky130_fd_pr__pfet_01v8 w=17 l=1 ad=4.93 as=4.93 pd=34.58 ps=34.58 $ half the slice tail, a copy of I0
XMctrl1 vss vctrl tail1a vdda sky130_fd_pr__pfet_01v8_lvt w=12 l=0.5 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ lvt reads vctrl down to 0.15 V
XMcentre1 nvctrl vref tail1b vdda sky130_fd_pr__pfet_01v8_lvt w=12 l=0.5 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ matches Mctrl
Xrdeg1 tail1a tail1b vss sky130_fd_pr__res_high_po_0p35 l=29.18 $ sets the slice transconductance

* starve gates
* Every diode here feeds all three stages at once, so each carries about a
* quarter of the stage device it drives and is long for gate area. A long
* diode is weaker per square at equal gate voltage than a 0.3 um stage
* device, so its width is set to the level of the 0.3 um ratio and not to
* a geometric one. Mnvctrl and Mpvcopy at 0.9 um raise the vctrl gain of the
* NMOS side by about 19 %, which the slices' Rdeg takes back. nfixed and
* pfixed carry no filter.
XMnfixed nfixed nfixed vss vss sky130_fd_pr__nfet_01v8 w=133 l=6 ad=38.57 as=38.57 pd=266.58 ps=266.58 $ fixed sink diode, 800 um2 for flicker
XMpcopy pfixed nfixed vss vss sky130_fd_pr__nfet_01v8 w=27 l=1 ad=7.83 as=7.83 pd=54.58 ps=54.58 $ copy of nfixed for the PMOS side
XMpfixed pfixed pfixed vdda vdda sky130_fd_pr__pfet_01v8 w=203 l=1 ad=58.87 as=58.87 pd=406.6 ps=406.6 $ fixed source diode, a quarter of a stage source's current
XMnvctrl nvctrl nvctrl vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.9 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ vctrl sink diode, a quarter of Mnc, 2.7 um2 for flicker
XMpvcopy pvctrl nvctrl vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.9 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ copy of nvctrl for the PMOS side
XMpvctrl pvctrl pvctrl vdda vdda sky130_fd_pr__pfet_01v8 w=3.75 l=0.3 ad=1.087 as=1.087 pd=8.08 ps=8.08 $ vctrl source diode, a quarter of Mpc, light node

* three starved stages
* A stage has a fixed pair (Mps, Mns) for about 90 % of its current and a
* vctrl pair (Mpc, Mnc) for the rest, in parallel into ptop and nfoot.
XMps1 ptop1 pfixed vdda vdda sky130_fd_pr__pfet_01v8 w=145 l=0.3 ad=42.05 as=42.05 pd=290.6 ps=290.6 $ fixed source, 2 x Lmin for flicker
XMpc1 ptop1 pvctrl vdda vdda sky130_fd_pr__pfet_01v8 w=15 l=0.3 ad=4.35 as=4.35 pd=30.58 ps=30.58 $ vctrl source, a tenth of the fixed one
XMp1 phase1 phase3 ptop1 vdda sky130_fd_pr__pfet_01v8 w=48 l=0.15 ad=13.92 as=13.92 pd=96.58 ps=96.58 $ switch, stronger than the source
XMn1 phase1 phase3 nfoot1 vss sky130_fd_pr__nfet_01v8 w=24 l=0.15 ad=6.96 as=6.96 pd=48.58 ps=48.58 $ switch, stronger than the sink
XMns1 nfoot1 nfixed vss vss sky130_fd_pr__nfet_01v8 w=58 l=0.3 ad=16.82 as=16.82 pd=116.6 ps=116.6 $ fixed sink, 2 x Lmin for flicker
XMnc1 nfoot1 nvctrl vss vss sky130_fd_pr__nfet_01v8 w=6.4 l=0.3 ad=1.856 as=1.856 pd=13.38 ps=13.38 $ vctrl sink, a tenth of the fixed one
XMps2 ptop2 pfixed vdda vdda sky130_fd_pr__pfet_01v8 w=145 l=0.3 ad=42.05 as=42.05 pd=290.6 ps=290.6 $ fixed source, 2 x Lmin for flicker
XMpc2 ptop2 pvctrl vdda vdda sky130_fd_pr__pfet_01v8 w=15 l=0.3 ad=4.35 as=4.35 pd=30.58 ps=30.58 $ vctrl source, a tenth of the fixed one
XMp2 phase2 phase1 ptop2 vdda sky130_fd_pr__pfet_01v8 w=48 l=0.15 ad=13.92 as=13.92 pd=96.58 ps=96.58 $ switch, stronger than the source
XMn2 phase2 phase1 nfoot2 vss sky130_fd_pr__nfet_01v8 w=24 l=0.15 ad=6.96 as=6.96 pd=48.58 ps=48.58 $ switch, stronger than the sink
XMns2 nfoot2 nfixed vss vss sky130_fd_pr__nfet_01v8 w=58 l=0.3 ad=16.82 as=16.82 pd=116.6 ps=116.6 $ fixed sink, 2 x Lmin for flicker
XMnc2 nfoot2 nvctrl vss vss sky130_fd_pr__nfet_01v8 w=6.4 l=0.3 ad=1.856 as=1.856 pd=13.38 ps=13.38 $ vctrl sink, a tenth of the fixed one
XMps3 ptop3 pfixed vdda vdda sky130_fd_pr__pfet_01v8 w=145 l=0.3 ad=42.05 as=42.05 pd=290.6 ps=290.6 $ fixed source, 2 x Lmin for flicker
XMpc3 ptop3 pvctrl vdda vdda sky130_fd_pr__pfet_01v8 w=15 l=0.3 ad=4.35 as=4.35 pd=30.58 ps=30.58 $ vctrl source, a tenth of the fixed one
XMp3 phase3 phase2 ptop3 vdda sky130_fd_pr__pfet_01v8 w=48 l=0.15 ad=13.92 as=13.92 pd=96.58 ps=96.58 $ switch, stronger than the source
XMn3 phase3 phase2 nfoot3 vss sky130_fd_pr__nfet_01v8 w=24 l=0.15 ad=6.96 as=6.96 pd=48.58 ps=48.58 $ switch, stronger than the sink
XMns3 nfoot3 nfixed vss vss sky130_fd_pr__nfet_01v8 w=58 l=0.3 ad=16.82 as=16.82 pd=116.6 ps=116.6 $ fixed sink, 2 x Lmin for flicker
XMnc3 nfoot3 nvctrl vss vss sky130_fd_pr__nfet_01v8 w=6.4 l=0.3 ad=1.856 as=1.856 pd=13.38 ps=13.38 $ vctrl sink, a tenth of the fixed one

* fixed load
XCload1 phase1 vss sky130_fd_pr__cap_mim_m3_1 w=5.2 l=5.2 $ 58 fF keeps the cap0 step under 1 % at ss
XCload2 phase2 vss sky130_fd_pr__cap_mim_m3_1 w=5.2 l=5.2 $ 58 fF
XCload3 phase3 vss sky130_fd_pr__cap_mim_m3_1 w=5.2 l=5.2 $ 58 fF

* open-plate hold
* An open bit's lower plate is tied to vhold through Mhold and a resistor,
* so it swings about vhold and stays above ground, and the open switch never
* conducts. The hold must be linear and vhold stiff. A plain NMOS hold
* conducts on one side of the swing only, and the plates' rectified current
* then moved a divider-fed vhold with vctrl, which gave a tuning response
* with a tail of tens of ns and four times the gain at cap 0.
* The hold still pulls harder below vhold than above it, so an open plate
* rides about 0.4 V over vhold. vhold is one lvt Vsg above ground (0.69 to
* 0.78 V over the corners), which keeps the plate's top within 0.15 V of
* vdda, so a 1.8 V switch never sees much more than its supply.
XMfollow vss vss vhold vhold sky130_fd_pr__pfet_01v8_lvt w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ vhold one Vsg above ground, 1.5 k out
Xrfollow vdda vhold vss sky130_fd_pr__res_high_po_0p35 l=14.76 $ 17 k, about 43 uA through the follower
XCdecouple vhold vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22 $ 1 pF keeps the plates' currents off vhold
XMcapn0 cap0n cap0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum inverter
XMcapp0 cap0n cap0 vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum inverter
XMcapn1 cap1n cap1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum inverter
XMcapp1 cap1n cap1 vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum inverter
XMcapn2 cap2n cap2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum inverter
XMcapp2 cap2n cap2 vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum inverter
XMcapn3 cap3n cap3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum inverter
XMcapp3 cap3n cap3 vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum inverter
XMcapn4 cap4n cap4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum inverter
XMcapp4 cap4n cap4 vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum inverter
XMcapn5 cap5n cap5 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum inverter
XMcapp5 cap5n cap5 vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum inverter
XMcapn6 cap6n cap6 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum inverter
XMcapp6 cap6n cap6 vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum inverter
XMcapn7 cap7n cap7 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum inverter
XMcapp7 cap7n cap7 vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum inverter

* band bank
* The four low bits sit on single stages and cap0 is a series pair, since
* 2 x 2 um is the smallest MIM. The upper bits are split evenly over the
* three stages. cap5 to cap7 are built from units about the size of cap4,
* because a MIM's edge term moves a small square more than a large one with
* the cap corner, and one large square for each upper bit opened the top
* carries beyond a band's width on fast silicon run hot. The unit sizes are
* trimmed on the extracted ring so that the 63 to 64 and 127 to 128 carries
* are flat at tt.
XCbank0a phase1 bank0 sky130_fd_pr__cap_mim_m3_1 w=2.17 l=2.17 $ series pair, 5.9 fF step
XCbank0b bank0 vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2 $ shorted when cap0 is high
XMsw0 bank0 cap0 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ Ron x C under 10 ps
XMhold0 bank0 cap0n hold0 vss sky130_fd_pr__nfet_01v8 w=0.47 l=0.15 ad=0.1363 as=0.1363 pd=1.52 ps=1.52 $ well under Rhold, so the hold stays linear
Xrhold0 hold0 vhold vss sky130_fd_pr__res_high_po_0p35 l=70.47 $ R x C 1.5 ns
XCbank1 phase2 bank1 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 $ 9.5 fF, smallest MIM
XMsw1 bank1 cap1 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ Ron x C under 10 ps
XMhold1 bank1 cap1n hold1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ well under Rhold, so the hold stays linear
Xrhold1 hold1 vhold vss sky130_fd_pr__res_high_po_0p35 l=141.5 $ R x C 1.5 ns
XCbank2 phase3 bank2 sky130_fd_pr__cap_mim_m3_1 w=2.77 l=2.77 $ 17 fF
XMsw2 bank2 cap2 vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ Ron x C under 10 ps
XMhold2 bank2 cap2n hold2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ well under Rhold, so the hold stays linear
Xrhold2 hold2 vhold vss sky130_fd_pr__res_high_po_0p35 l=83.78 $ R x C 1.5 ns
XCbank3 phase1 bank3 sky130_fd_pr__cap_mim_m3_1 w=4 l=4 $ 35 fF
XMsw3 bank3 cap3 vss vss sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ Ron x C under 10 ps
XMhold3 bank3 cap3n hold3 vss sky130_fd_pr__nfet_01v8 w=0.8 l=0.15 ad=0.232 as=0.232 pd=2.18 ps=2.18 $ well under Rhold, so the hold stays linear
Xrhold3 hold3 vhold vss sky130_fd_pr__res_high_po_0p35 l=41.62 $ R x C 1.5 ns
XCbank4a phase1 bank4a sky130_fd_pr__cap_mim_m3_1 w=3.215 l=3.215 $ 3 x 23 fF
XMsw4a bank4a cap4 vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ Ron x C under 10 ps
XMhold4a bank4a cap4n hold4a vss sky130_fd_pr__nfet_01v8 w=0.53 l=0.15 ad=0.1537 as=0.1537 pd=1.64 ps=1.64 $ well under Rhold, so the hold stays linear
Xrhold4a hold4a vhold vss sky130_fd_pr__res_high_po_0p35 l=63.7 $ R x C 1.5 ns
XCbank4b phase2 bank4b sky130_fd_pr__cap_mim_m3_1 w=3.215 l=3.215
XMsw4b bank4b cap4 vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ Ron x C under 10 ps
XMhold4b bank4b cap4n hold4b vss sky130_fd_pr__nfet_01v8 w=0.53 l=0.15 ad=0.1537 as=0.1537 pd=1.64 ps=1.64 $ well under Rhold, so the hold stays linear
Xrhold4b hold4b vhold vss sky130_fd_pr__res_high_po_0p35 l=63.7 $ R x C 1.5 ns
XCbank4c phase3 bank4c sky130_fd_pr__cap_mim_m3_1 w=3.215 l=3.215
XMsw4c bank4c cap4 vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ Ron x C under 10 ps
XMhold4c bank4c cap4n hold4c vss sky130_fd_pr__nfet_01v8 w=0.53 l=0.15 ad=0.1537 as=0.1537 pd=1.64 ps=1.64 $ well under Rhold, so the hold stays linear
Xrhold4c hold4c vhold vss sky130_fd_pr__res_high_po_0p35 l=63.7 $ R x C 1.5 ns
XCbank5a phase1 bank5a sky130_fd_pr__cap_mim_m3_1 w=3.1 l=3.1 m=2 $ 2 x 21 fF a stage
XMsw5a bank5a cap5 vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ Ron x C under 10 ps
XMhold5a bank5a cap5n hold5a vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ well under Rhold, so the hold stays linear
Xrhold5a hold5a vhold vss sky130_fd_pr__res_high_po_0p35 l=33.19 $ R x C 1.5 ns
XCbank5b phase2 bank5b sky130_fd_pr__cap_mim_m3_1 w=3.1 l=3.1 m=2
XMsw5b bank5b cap5 vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ Ron x C under 10 ps
XMhold5b bank5b cap5n hold5b vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ well under Rhold, so the hold stays linear
Xrhold5b hold5b vhold vss sky130_fd_pr__res_high_po_0p35 l=33.19 $ R x C 1.5 ns
XCbank5c phase3 bank5c sky130_fd_pr__cap_mim_m3_1 w=3.1 l=3.1 m=2
XMsw5c bank5c cap5 vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ Ron x C under 10 ps
XMhold5c bank5c cap5n hold5c vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ well under Rhold, so the hold stays linear
Xrhold5c hold5c vhold vss sky130_fd_pr__res_high_po_0p35 l=33.19 $ R x C 1.5 ns
XCbank6a phase1 bank6a sky130_fd_pr__cap_mim_m3_1 w=3.04 l=3.04 m=4 $ 4 x 20 fF a stage
XMsw6a bank6a cap6 vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ Ron x C under 10 ps
XMhold6a bank6a cap6n hold6a vss sky130_fd_pr__nfet_01v8 w=1.93 l=0.15 ad=0.5597 as=0.5597 pd=4.44 ps=4.44 $ well under Rhold, so the hold stays linear
Xrhold6a hold6a vhold vss sky130_fd_pr__res_high_po_0p35 l=16.99 $ R x C 1.5 ns
XCbank6b phase2 bank6b sky130_fd_pr__cap_mim_m3_1 w=3.04 l=3.04 m=4
XMsw6b bank6b cap6 vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ Ron x C under 10 ps
XMhold6b bank6b cap6n hold6b vss sky130_fd_pr__nfet_01v8 w=1.93 l=0.15 ad=0.5597 as=0.5597 pd=4.44 ps=4.44 $ well under Rhold, so the hold stays linear
Xrhold6b hold6b vhold vss sky130_fd_pr__res_high_po_0p35 l=16.99 $ R x C 1.5 ns
XCbank6c phase3 bank6c sky130_fd_pr__cap_mim_m3_1 w=3.04 l=3.04 m=4
XMsw6c bank6c cap6 vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ Ron x C under 10 ps
XMhold6c bank6c cap6n hold6c vss sky130_fd_pr__nfet_01v8 w=1.93 l=0.15 ad=0.5597 as=0.5597 pd=4.44 ps=4.44 $ well under Rhold, so the hold stays linear
Xrhold6c hold6c vhold vss sky130_fd_pr__res_high_po_0p35 l=16.99 $ R x C 1.5 ns
XCbank7a phase1 bank7a sky130_fd_pr__cap_mim_m3_1 w=3.02 l=3.02 m=8 $ 8 x 20 fF a stage
XMsw7a bank7a cap7 vss vss sky130_fd_pr__nfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ Ron x C under 10 ps
XMhold7a bank7a cap7n hold7a vss sky130_fd_pr__nfet_01v8 w=3.85 l=0.15 ad=1.117 as=1.117 pd=8.28 ps=8.28 $ well under Rhold, so the hold stays linear
Xrhold7a hold7a vhold vss sky130_fd_pr__res_high_po_0p35 l=8.229 $ R x C 1.5 ns
XCbank7b phase2 bank7b sky130_fd_pr__cap_mim_m3_1 w=3.02 l=3.02 m=8
XMsw7b bank7b cap7 vss vss sky130_fd_pr__nfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ Ron x C under 10 ps
XMhold7b bank7b cap7n hold7b vss sky130_fd_pr__nfet_01v8 w=3.85 l=0.15 ad=1.117 as=1.117 pd=8.28 ps=8.28 $ well under Rhold, so the hold stays linear
Xrhold7b hold7b vhold vss sky130_fd_pr__res_high_po_0p35 l=8.229 $ R x C 1.5 ns
XCbank7c phase3 bank7c sky130_fd_pr__cap_mim_m3_1 w=3.02 l=3.02 m=8
XMsw7c bank7c cap7 vss vss sky130_fd_pr__nfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ Ron x C under 10 ps
XMhold7c bank7c cap7n hold7c vss sky130_fd_pr__nfet_01v8 w=3.85 l=0.15 ad=1.117 as=1.117 pd=8.28 ps=8.28 $ well under Rhold, so the hold stays linear
Xrhold7c hold7c vhold vss sky130_fd_pr__res_high_po_0p35 l=8.229 $ R x C 1.5 ns

* output
XMbuf1n vcob phase3 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ small load on phase3
XMbuf1p vcob phase3 vdda vdda sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ small load on phase3
XMbuf2n vco vcob vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 60 fF in under 60 ps
XMbuf2p vco vcob vdda vdda sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 60 fF in under 60 ps
.ends ring
