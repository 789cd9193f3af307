* mssf pole with the XOR bank at quadrature and a 100 ps tap step
.include header.spice
.include cells.spice

vdda vdda 0 {vdd}
vddd vddd 0 {vdd}

* bias, with the ring's ibias diode as its load
xbias vdda 0 0 ibias vmid vlo vhi bias
xdiode ibias ibias 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* reference and taps through 100 ohm
vref refsrc 0 pulse(0 {vdd} {start} {edge} {edge} {half} {period})
rref refsrc ref 100
vtap0 t0src 0 pwl({tap_pwl})
rtap0 t0src tap0 100
vtap1 t1src 0 pwl({tap_pwl})
rtap1 t1src tap1 100
vtap2 t2src 0 pwl({tap_pwl})
rtap2 t2src tap2 100
vhold hold 0 0
vpreset preset 0 pwl(0 {vdd} {preset_end} {vdd} {preset_fall} 0)

* trim code from the search, each bit through 1k
{trim_sources}

xxor vddd 0 ref tap0 tap1 tap2 trim5 trim4 trim3 trim2 trim1 trim0 sum xorcomb
xnonov vddd 0 ref hold ph1 ph2 nonov
xmssf vddd 0 sum ph1 ph2 preset vmid vlo vhi vctrl vchi vclo mssf

* next stages, the ring's vctrl input as about 80 fF of long lvt pfet gates
xring vdda vctrl vdda vdda sky130_fd_pr__pfet_01v8_lvt w=2.7 l=4 ad=0.783 as=0.783 pd=5.98 ps=5.98
cchi vchi 0 5f
cclo vclo 0 5f
cref ref 0 30f

.options method=trap
.control
set num_threads=1
tran 5p {stop} 0 10p
set wr_singlescale
set wr_vecnames
wrdata pole.txt v(vctrl) v(vmid)
.endc
.end
