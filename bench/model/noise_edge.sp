* tap edge: the delay line and the XOR bank clocked at the ring's frequency
.include header.spice
.include cells.spice

vddd vddd 0 {vdd}
vbench vbench 0 {vdd}

* vco from a pulse source through a two-inverter driver like the ring output
vvcosrc vcosrc 0 pulse(0 {vdd} 0 @EDGE@ @EDGE@ @HIGH@ @PERIOD@)
rvco vcosrc vcoin 100
Xpdrv1 vcomid vcoin vbench vbench sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xndrv1 vcomid vcoin 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xpdrv2 vco vcomid vbench vbench sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
Xndrv2 vco vcomid 0 0 sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58

* mmd, vcocnt, outbuf inputs and the vco wire
cvcoload vco 0 54f

* fbdiv toggles a quarter period after a vco rise
vfbsrc fbsrc 0 pulse(0 {vdd} @FB_DELAY@ @EDGE@ @EDGE@ @FB_HIGH@ @FB_PERIOD@)
rfb fbsrc fbdiv 100

* ref high, so each XOR output follows its tap
vref ref 0 {vdd}
@TRIM_SOURCES@

xdl vddd 0 vco fbdiv 0 0 0 vddd tap0 tap1 tap2 dline
xxor vddd 0 ref tap0 tap1 tap2 trim5 trim4 trim3 trim2 trim1 trim0 sum xorcomb

.options method=trap
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran @STEP@ @STOP@ 0 @STEP@
wrdata edge.txt @VECTORS@
.endc
.end
