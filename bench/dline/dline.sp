* dline testbench: one setting of unit and tapen at one vco frequency
.include header.spice
.include cells.spice

.param period=${period}

* supplies, the bench drivers have their own
vsup vddd 0 {vdd}
vbench vbench 0 {vdd}

* vco from a pulse source through a two-inverter driver like the ring output
vvcosrc vcosrc 0 pulse(0 {vdd} 0 100p 100p {period/2-100p} {period})
rvco vcosrc vcoin 100
Xpdrv1 vcomid vcoin vbench vbench sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xndrv1 vcomid vcoin 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xpdrv2 vco vcomid vbench vbench sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
Xndrv2 vco vcomid 0 0 sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58

* mmd, vcocnt, outbuf inputs and the vco wire
cvcoload vco 0 54f

* fbdiv, edges a quarter period after the vco source rises
vfbsrc fbsrc 0 pwl(${fbdiv_pwl})
rfb fbsrc fbdiv 100

* static controls
vunit2 unit2src 0 ${unit2}
vunit1 unit1src 0 ${unit1}
vunit0 unit0src 0 ${unit0}
vtapen tapensrc 0 ${tapen}
runit2 unit2src unit2 100
runit1 unit1src unit1 100
runit0 unit0src unit0 100
rtapen tapensrc tapen 100

Xdut vddd 0 vco fbdiv unit2 unit1 unit0 tapen tap0 tap1 tap2 dline

* xor inputs, estimated as one inverter each
Xpx0 x0 tap0 vbench vbench sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
Xnx0 x0 tap0 0 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xpx1 x1 tap1 vbench vbench sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
Xnx1 x1 tap1 0 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xpx2 x2 tap2 vbench vbench sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
Xnx2 x2 tap2 0 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
cx0 x0 0 3f
cx1 x1 0 3f
cx2 x2 0 3f

.options method=trap klu
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran ${step} ${stop} 0 ${step}
wrdata ${name}.txt v(vco) v(fbdiv) v(tap0) v(tap1) v(tap2)
meas tran isupply avg i(vsup) from=${power_from} to=${stop}
.endc
.end
