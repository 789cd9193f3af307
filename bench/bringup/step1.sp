* reissuesynth bring-up step 1: behavioural oscillator, divider and delay line, transistor XORs, combiner, clocks, filter and bias
.include header.spice
.include ../../spice/xorcomb.spice
.include ../../spice/nonov.spice
.include ../../spice/mssf.spice
.include ../../spice/bias.spice
.param ratio=10 unit=10 f0=1e9 vc0=0.45 kvco=0.07 th0=0 vinit=0.45

vdd vdd 0 {vdd}
vpd pd 0 0
vpreset preset 0 0
vhold hold 0 0

* reference
vrefsrc refsrc 0 pulse(0 {vdd} 0 100p 100p 4.9n 10n)
rref refsrc ref 100

* behavioural oscillator phase in cycles
bosc 0 theta i={1n*f0*(1+kvco*(v(vctrl)-vc0))}
cosc theta 0 1n

* behavioural divider and delay line, driven through 100 ohm
btap0 t0 0 v={vdd*(((v(theta)+th0)/ratio - floor((v(theta)+th0)/ratio)) < 0.5 ? 1 : 0)}
btap1 t1 0 v={vdd*(((v(theta)+th0-unit)/ratio - floor((v(theta)+th0-unit)/ratio)) < 0.5 ? 1 : 0)}
btap2 t2 0 v={vdd*(((v(theta)+th0-2*unit)/ratio - floor((v(theta)+th0-2*unit)/ratio)) < 0.5 ? 1 : 0)}
r0 t0 tap0 100
r1 t1 tap1 100
r2 t2 tap2 100
c0 tap0 0 5f
c1 tap1 0 5f
c2 tap2 0 5f

xbias vdd 0 pd ibias vmid vlo vhi bias
rib ibias 0 10k
* trim at the typical code, 50
vtrim5 trim5 0 {vdd}
vtrim4 trim4 0 {vdd}
vtrim3 trim3 0 0
vtrim2 trim2 0 0
vtrim1 trim1 0 {vdd}
vtrim0 trim0 0 0
xxor vdd 0 ref tap0 tap1 tap2 trim5 trim4 trim3 trim2 trim1 trim0 sum xorcomb
xnonov vdd 0 ref hold ph1 ph2 nonov
xmssf vdd 0 sum ph1 ph2 preset vmid vlo vhi vctrl vchi vclo mssf

.ic v(vctrl)={vinit} v(xmssf.v1)={vinit} v(theta)=0
.options method=trap
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 5p 600n 0 10p uic
wrdata step1.txt v(ref) v(tap1) v(vctrl) v(theta) v(sum) v(vmid)
meas tran vlate avg v(vctrl) from=500n to=600n
meas tran vmidv avg v(vmid) from=500n to=600n
meas tran th1 find v(theta) at=400n
meas tran th2 find v(theta) at=599n
let fout = (th2-th1)/199n
print fout
.endc
.end
