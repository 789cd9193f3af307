* reissuesynth bring-up: behavioural oscillator, divider and delay line around the XOR combiner and MSSF
.param vdd=1.8 fref=100e6 ratio=10 unit=10 f0=1e9 vc0=0.45 kvco=0.07 th0=0
.param req=800 c0=0.4p c1=2.4p c2=3.2p

vdd vdd 0 {vdd}

* reference through its source impedance
vrefsrc refsrc 0 pulse(0 {vdd} 0 100p 100p {0.5/fref-100p} {1/fref})
rref refsrc ref 100
cref ref 0 10f

* oscillator phase in cycles
bosc 0 theta i={1n*f0*(1+kvco*(v(vctrl)-vc0))}
cosc theta 0 1n

* divider and delay line as functions of the oscillator phase
btap0 tap0 0 v={vdd*(((v(theta)+th0)/ratio - floor((v(theta)+th0)/ratio)) < 0.5 ? 1 : 0)}
btap1 tap1 0 v={vdd*(((v(theta)+th0-unit)/ratio - floor((v(theta)+th0-unit)/ratio)) < 0.5 ? 1 : 0)}
btap2 tap2 0 v={vdd*(((v(theta)+th0-2*unit)/ratio - floor((v(theta)+th0-2*unit)/ratio)) < 0.5 ? 1 : 0)}

* XORs and Kaiser weights
bx0 x0 0 v={vdd*((v(ref)>vdd/2) != (v(tap0)>vdd/2) ? 1 : 0)}
bx1 x1 0 v={vdd*((v(ref)>vdd/2) != (v(tap1)>vdd/2) ? 1 : 0)}
bx2 x2 0 v={vdd*((v(ref)>vdd/2) != (v(tap2)>vdd/2) ? 1 : 0)}
r0 x0 sum {req/0.274}
r1 x1 sum {req/0.452}
r2 x2 sum {req/0.274}
csum sum 0 {c0}

* sampled filter, ph1 while ref high
vph1 ph1 0 pulse(0 {vdd} 200p 50p 50p {0.5/fref-400p} {1/fref})
vph2 ph2 0 pulse(0 {vdd} {0.5/fref+200p} 50p 50p {0.5/fref-400p} {1/fref})
s1 sum v1 ph1 0 swideal
s2 v1 vctrl ph2 0 swideal
.model swideal sw vt=0.9 vh=0.1 ron=100 roff=1e12
cc1 v1 0 {c1}
cc2 vctrl 0 {c2}

.ic v(vctrl)={vc0} v(v1)={vc0} v(theta)=0
.options method=trap
.control
set num_threads=1
tran 10p 600n 0 10p uic
wrdata bringup.txt v(ref) v(tap1) v(vctrl) v(theta)
meas tran vlate avg v(vctrl) from=500n to=600n
meas tran th1 find v(theta) at=400n
meas tran th2 find v(theta) at=599n
let fout = (th2-th1)/199n
print fout
.endc
.end
