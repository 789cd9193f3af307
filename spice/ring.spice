* Three-stage current-starved ring with range slices and a binary MIM band bank

.subckt ring vdda vss vctrl ibias range1 range0 cap7 cap6 cap5 cap4 cap3 cap2 cap1 cap0 vco

* I0 from the bias block
XMibias ibias ibias vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ I0 diode, long for matching
XMref pmirror ibias vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ I0 copy for the slices
XMpmirror pmirror pmirror vdda vdda sky130_fd_pr__pfet_01v8 w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ low Vsg leaves the tails headroom at 1.71 V

* window centre
Xrtop vdda vref vss sky130_fd_pr__res_high_po_0p35 l=107.4 $ 120 k
Xrbottom vref vss vss sky130_fd_pr__res_high_po_0p35 l=35.44 $ 40 k, vref = 0.25 vdda

* range select
XMrange0n range0n range0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum inverter
XMrange0p range0n range0 vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum inverter
XMrange1n range1n range1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum inverter
XMrange1p range1n range1 vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum inverter
XMslice0 slice0 range0n vdda vdda sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ drop under 10 mV
XMslice1 slice1 range1n vdda vdda sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ drop under 10 mV

* V-to-I slices
* Each slice adds a fixed current and a PMOS pair that steers part of its
* tail into ngate as vctrl rises. The range bits switch whole slices, so the
* pair's transconductance scales with the current and K_VCO/f holds in
* every range (weights 2, 1 and 2 give 1, 1.5, 2 and 2.5 x).
XMfixedbase ngate pmirror vdda vdda sky130_fd_pr__pfet_01v8 w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ 2 units of 10 uA
XMtailbase tailbase pmirror vdda vdda sky130_fd_pr__pfet_01v8 w=0.9 l=1.3 ad=0.261 as=0.261 pd=2.38 ps=2.38 $ 4.3 % of the fixed part sets K_VCO
XMctrlbase vss vctrl tailbase vdda sky130_fd_pr__pfet_01v8_lvt w=0.9 l=4 ad=0.261 as=0.261 pd=2.38 ps=2.38 $ lvt reads vctrl down to 0.15 V
XMcentrebase ngate vref tailbase vdda sky130_fd_pr__pfet_01v8_lvt w=0.9 l=4 ad=0.261 as=0.261 pd=2.38 ps=2.38 $ matches Mctrlbase

XMfixed0 ngate pmirror slice0 vdda sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 1 unit
XMtail0 tail0 pmirror slice0 vdda sky130_fd_pr__pfet_01v8 w=0.45 l=1.3 ad=0.1305 as=0.1305 pd=1.48 ps=1.48 $ 1 unit
XMctrl0 vss vctrl tail0 vdda sky130_fd_pr__pfet_01v8_lvt w=0.45 l=4 ad=0.1305 as=0.1305 pd=1.48 ps=1.48 $ 1 unit
XMcentre0 ngate vref tail0 vdda sky130_fd_pr__pfet_01v8_lvt w=0.45 l=4 ad=0.1305 as=0.1305 pd=1.48 ps=1.48 $ 1 unit

XMfixed1 ngate pmirror slice1 vdda sky130_fd_pr__pfet_01v8 w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ 2 units
XMtail1 tail1 pmirror slice1 vdda sky130_fd_pr__pfet_01v8 w=0.9 l=1.3 ad=0.261 as=0.261 pd=2.38 ps=2.38 $ 2 units
XMctrl1 vss vctrl tail1 vdda sky130_fd_pr__pfet_01v8_lvt w=0.9 l=4 ad=0.261 as=0.261 pd=2.38 ps=2.38 $ 2 units
XMcentre1 ngate vref tail1 vdda sky130_fd_pr__pfet_01v8_lvt w=0.9 l=4 ad=0.261 as=0.261 pd=2.38 ps=2.38 $ 2 units

* starve gates
XMngate ngate ngate vss vss sky130_fd_pr__nfet_01v8 w=1.35 l=0.3 ad=0.3915 as=0.3915 pd=3.28 ps=3.28 $ 47x into the stage sinks
XMcopy pgate ngate vss vss sky130_fd_pr__nfet_01v8 w=1.35 l=0.3 ad=0.3915 as=0.3915 pd=3.28 ps=3.28 $ 1:1 copy for the PMOS side
XMpgate pgate pgate vdda vdda sky130_fd_pr__pfet_01v8 w=3.4 l=0.3 ad=0.986 as=0.986 pd=7.38 ps=7.38 $ 47x into the stage sources

* three starved stages
XMps1 ptop1 pgate vdda vdda sky130_fd_pr__pfet_01v8 w=160 l=0.3 ad=46.4 as=46.4 pd=320.58 ps=320.58 $ current source, 2 x Lmin for flicker
XMp1 phase1 phase3 ptop1 vdda sky130_fd_pr__pfet_01v8 w=48 l=0.15 ad=13.92 as=13.92 pd=96.58 ps=96.58 $ switch, stronger than the source
XMn1 phase1 phase3 nfoot1 vss sky130_fd_pr__nfet_01v8 w=24 l=0.15 ad=6.96 as=6.96 pd=48.58 ps=48.58 $ switch, stronger than the sink
XMns1 nfoot1 ngate vss vss sky130_fd_pr__nfet_01v8 w=64 l=0.3 ad=18.56 as=18.56 pd=128.58 ps=128.58 $ current sink, 2 x Lmin for flicker
XMps2 ptop2 pgate vdda vdda sky130_fd_pr__pfet_01v8 w=160 l=0.3 ad=46.4 as=46.4 pd=320.58 ps=320.58 $ current source, 2 x Lmin for flicker
XMp2 phase2 phase1 ptop2 vdda sky130_fd_pr__pfet_01v8 w=48 l=0.15 ad=13.92 as=13.92 pd=96.58 ps=96.58 $ switch, stronger than the source
XMn2 phase2 phase1 nfoot2 vss sky130_fd_pr__nfet_01v8 w=24 l=0.15 ad=6.96 as=6.96 pd=48.58 ps=48.58 $ switch, stronger than the sink
XMns2 nfoot2 ngate vss vss sky130_fd_pr__nfet_01v8 w=64 l=0.3 ad=18.56 as=18.56 pd=128.58 ps=128.58 $ current sink, 2 x Lmin for flicker
XMps3 ptop3 pgate vdda vdda sky130_fd_pr__pfet_01v8 w=160 l=0.3 ad=46.4 as=46.4 pd=320.58 ps=320.58 $ current source, 2 x Lmin for flicker
XMp3 phase3 phase2 ptop3 vdda sky130_fd_pr__pfet_01v8 w=48 l=0.15 ad=13.92 as=13.92 pd=96.58 ps=96.58 $ switch, stronger than the source
XMn3 phase3 phase2 nfoot3 vss sky130_fd_pr__nfet_01v8 w=24 l=0.15 ad=6.96 as=6.96 pd=48.58 ps=48.58 $ switch, stronger than the sink
XMns3 nfoot3 ngate vss vss sky130_fd_pr__nfet_01v8 w=64 l=0.3 ad=18.56 as=18.56 pd=128.58 ps=128.58 $ current sink, 2 x Lmin for flicker
* fixed load
XCload1 phase1 vss sky130_fd_pr__cap_mim_m3_1 w=6.2 l=6.2 $ 82 fF sets the cap0 step near 0.5 %
XCload2 phase2 vss sky130_fd_pr__cap_mim_m3_1 w=6.2 l=6.2 $ 82 fF
XCload3 phase3 vss sky130_fd_pr__cap_mim_m3_1 w=6.2 l=6.2 $ 82 fF

* band bank
* The four low bits sit on single stages and cap0 is a series pair, since
* 2 x 2 um is the smallest MIM. The upper bits are split evenly over the
* three stages, because a bit loaded on one stage also slows the next
* stage's input ramp and gave an 11 % step at the 95 to 96 carry. They are
* also trimmed 5 to 10 % below binary, since the low bits lose weight to
* their off-state residue. Every code step then stays under 1.1 % at tt.
XCbank0a phase1 bank0 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 $ series pair, 4.7 fF step
XCbank0b bank0 vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2 $ shorted when cap0 is high
XMsw0 bank0 cap0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum switch
XCbank1 phase2 bank1 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 $ 9.5 fF, smallest MIM
XMsw1 bank1 cap1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum switch
XCbank2 phase3 bank2 sky130_fd_pr__cap_mim_m3_1 w=2.86 l=2.86 $ 19 fF
XMsw2 bank2 cap2 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ Ron x C under 10 ps
XCbank3 phase1 bank3 sky130_fd_pr__cap_mim_m3_1 w=4.12 l=4.12 $ 37 fF
XMsw3 bank3 cap3 vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ Ron x C under 10 ps
XCbank4a phase1 bank4a sky130_fd_pr__cap_mim_m3_1 w=3.24 l=3.24 $ 3 x 23.4 fF
XMsw4a bank4a cap4 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ Ron x C under 10 ps
XCbank4b phase2 bank4b sky130_fd_pr__cap_mim_m3_1 w=3.24 l=3.24 $ 3 x 23.4 fF
XMsw4b bank4b cap4 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ Ron x C under 10 ps
XCbank4c phase3 bank4c sky130_fd_pr__cap_mim_m3_1 w=3.24 l=3.24 $ 3 x 23.4 fF
XMsw4c bank4c cap4 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ Ron x C under 10 ps
XCbank5a phase1 bank5a sky130_fd_pr__cap_mim_m3_1 w=4.58 l=4.58 $ 3 x 45.4 fF
XMsw5a bank5a cap5 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ Ron x C under 10 ps
XCbank5b phase2 bank5b sky130_fd_pr__cap_mim_m3_1 w=4.58 l=4.58 $ 3 x 45.4 fF
XMsw5b bank5b cap5 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ Ron x C under 10 ps
XCbank5c phase3 bank5c sky130_fd_pr__cap_mim_m3_1 w=4.58 l=4.58 $ 3 x 45.4 fF
XMsw5c bank5c cap5 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ Ron x C under 10 ps
XCbank6a phase1 bank6a sky130_fd_pr__cap_mim_m3_1 w=6.5 l=6.5 $ 3 x 89.5 fF
XMsw6a bank6a cap6 vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ Ron x C under 10 ps
XCbank6b phase2 bank6b sky130_fd_pr__cap_mim_m3_1 w=6.5 l=6.5 $ 3 x 89.5 fF
XMsw6b bank6b cap6 vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ Ron x C under 10 ps
XCbank6c phase3 bank6c sky130_fd_pr__cap_mim_m3_1 w=6.5 l=6.5 $ 3 x 89.5 fF
XMsw6c bank6c cap6 vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ Ron x C under 10 ps
XCbank7a phase1 bank7a sky130_fd_pr__cap_mim_m3_1 w=9.23 l=9.23 $ 3 x 178 fF
XMsw7a bank7a cap7 vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ Ron x C under 10 ps
XCbank7b phase2 bank7b sky130_fd_pr__cap_mim_m3_1 w=9.23 l=9.23 $ 3 x 178 fF
XMsw7b bank7b cap7 vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ Ron x C under 10 ps
XCbank7c phase3 bank7c sky130_fd_pr__cap_mim_m3_1 w=9.23 l=9.23 $ 3 x 178 fF
XMsw7c bank7c cap7 vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ Ron x C under 10 ps

* output
XMbuf1n vcob phase3 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ small load on phase3
XMbuf1p vcob phase3 vdda vdda sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ small load on phase3
XMbuf2n vco vcob vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 60 fF in under 60 ps
XMbuf2p vco vcob vdda vdda sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 60 fF in under 60 ps

* wire load estimates
Cwvdda vdda vss 10f
Cwvctrl vctrl vss 5f
Cwibias ibias vss 5f
Cwrange1 range1 vss 2f
Cwrange0 range0 vss 2f
Cwvco vco vss 10f
Cwcap0 cap0 vss 2f
Cwcap1 cap1 vss 2f
Cwcap2 cap2 vss 2f
Cwcap3 cap3 vss 2f
Cwcap4 cap4 vss 2f
Cwcap5 cap5 vss 2f
Cwcap6 cap6 vss 2f
Cwcap7 cap7 vss 2f
Cwpmirror pmirror vss 10f
Cwngate ngate vss 10f
Cwpgate pgate vss 10f
Cwvref vref vss 2f
Cwrange0n range0n vss 2f
Cwrange1n range1n vss 2f
Cwslice0 slice0 vss 2f
Cwslice1 slice1 vss 2f
Cwtailbase tailbase vss 2f
Cwtail0 tail0 vss 2f
Cwtail1 tail1 vss 2f
Cwvcob vcob vss 2f
Cwphase1 phase1 vss 5f
Cwphase2 phase2 vss 5f
Cwphase3 phase3 vss 5f
Cwptop1 ptop1 vss 1f
Cwnfoot1 nfoot1 vss 1f
Cwptop2 ptop2 vss 1f
Cwnfoot2 nfoot2 vss 1f
Cwptop3 ptop3 vss 1f
Cwnfoot3 nfoot3 vss 1f
Cwbank0 bank0 vss 1f
Cwbank1 bank1 vss 1f
Cwbank2 bank2 vss 1f
Cwbank3 bank3 vss 1f
Cwbank4a bank4a vss 1f
Cwbank4b bank4b vss 1f
Cwbank4c bank4c vss 1f
Cwbank5a bank5a vss 1f
Cwbank5b bank5b vss 1f
Cwbank5c bank5c vss 1f
Cwbank6a bank6a vss 1f
Cwbank6b bank6b vss 1f
Cwbank6c bank6c vss 1f
Cwbank7a bank7a vss 1f
Cwbank7b bank7b vss 1f
Cwbank7c bank7c vss 1f
.ends ring
