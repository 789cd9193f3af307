* mssf hold-node droop with ref stopped and hold asserted
.include header.spice
.include cells.spice

vdda vdda 0 {vdd}
vddd vddd 0 {vdd}

* bias, with the ring's ibias diode as its load
xbias vdda 0 0 ibias vmid vlo vhi bias
xdiode ibias ibias 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

vref refsrc 0 pwl({ref_pwl})
rref refsrc ref 100
vhold holdsrc 0 pwl(0 0 {hold_at} 0 {hold_end} {vdd})
rhold holdsrc hold 100
vpreset presetsrc 0 pwl(0 {vdd} {preset_at} {vdd} {preset_end} 0)
rpreset presetsrc preset 100

* XOR bank as its Thevenin estimate, still toggling from the running taps
vxor xorsrc 0 pulse(0 {vdd} 2.5n 100p 100p 4.9n 10n)
rxor xorsrc sum 720
csum sum 0 0.4p

xnonov vddd 0 ref hold ph1 ph2 nonov
xmssf vddd 0 sum ph1 ph2 preset vmid vlo vhi vctrl vchi vclo mssf

* next stages, the ring's vctrl input as about 80 fF of long lvt pfet gates
xring vdda vctrl vdda vdda sky130_fd_pr__pfet_01v8_lvt w=2.7 l=4 ad=0.783 as=0.783 pd=5.98 ps=5.98
cchi vchi 0 5f
cclo vclo 0 5f
cref ref 0 30f

.options method=trap reltol=1e-5 vntol=1e-8
.control
set num_threads=1
tran 20p {stop} 0 200p
set wr_singlescale
set wr_vecnames
wrdata {name}.txt v(vctrl) v(vmid) v(ph1) v(ph2)
.endc
.end
