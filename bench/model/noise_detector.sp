* sampled detector and hold node frozen in one phase, for .noise and capacitances
.include header.spice
.include cells.spice

vddd vddd 0 {vdd}
vdda vdda 0 {vdd}

* bias, with the ring's ibias diode as its load
xbias vdda 0 0 ibias vmid vlo vhi bias
xdiode ibias ibias 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* ref high, tap0 low, tap1 and tap2 high: only XOR0 drives high, which puts sum near vmid
vref ref 0 {vdd}
vtap0 tap0 0 0
vtap1 tap1 0 {vdd}
vtap2 tap2 0 {vdd}

* trim code from the search, each bit through 1k
@TRIM_SOURCES@

* phases, altered by the control lines
vph1 ph1 0 dc {vdd} ac 0
vph2 ph2 0 0
vpreset preset 0 0

xxor vddd 0 ref tap0 tap1 tap2 trim5 trim4 trim3 trim2 trim1 trim0 sum xorcomb
xmssf vddd 0 sum ph1 ph2 preset vmid vlo vhi vctrl vchi vclo mssf

* next stages, the ring's vctrl input as about 80 fF of long lvt pfet gates
xring vdda vctrl vdda vdda sky130_fd_pr__pfet_01v8_lvt w=2.7 l=4 ad=0.783 as=0.783 pd=5.98 ps=5.98
cchi vchi 0 5f
cclo vclo 0 5f

* Both capacitor plates float while their switches are open, so each gets 1e12 ohm to
* vmid for the operating point. That is far above every impedance at the probe frequency.
rv1 xmssf.v1 vmid 1e12
rvctrl vctrl vmid 1e12

* current probes for the admittances
iprobe1 0 xmssf.v1 dc 0 ac 0
iprobe2 0 vctrl dc 0 ac 0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set numdgt=12
@STEPS@
.endc
.end
