* refdcc reference duty corrector with its fan-out, input duty stepped
.include header.spice
.include cells.spice
.include params.spice

* supplies, the corrector on its own source
vdut vddd 0 {vdd}
vload vload 0 {vdd}

* reference, 100 ohm source with 100 ps edges
.include stimulus.spice
rref refsrc refin 100

xdut vddd 0 refin ref refdcc

* xorcomb with its taps low and a trim code of 100000
vtap tapsrc 0 0
rtap0 tapsrc tap0 100
rtap1 tapsrc tap1 100
rtap2 tapsrc tap2 100
rtrim5 vload trim5 1k
rtrim4 0 trim4 1k
rtrim3 0 trim3 1k
rtrim2 0 trim2 1k
rtrim1 0 trim1 1k
rtrim0 0 trim0 1k
xxor vload 0 ref tap0 tap1 tap2 trim5 trim4 trim3 trim2 trim1 trim0 sum xorcomb

* nonov running, with the mssf's switch drivers as gate load on its phases
rhold 0 hold 1k
xnonov vload 0 ref hold ph1 ph2 nonov
cph1 ph1 0 20f
cph2 ph2 0 20f

* outbuf on the reference side, driving clkout's 200 fF
rvco 0 vco 100
rselsyn 0 selsyn 1k
xout vload 0 ref vco selsyn clkout outbuf
cclkout clkout 0 200f

* synth_ctrl's clock pins and wire
clogic ref 0 20f

* The ramp crosses the reset threshold slowly, and at the default trtol of 7 the
* falling edge of ref snapped to the 200 ps step ceiling (2% of a period).
.options method=trap klu trtol=1
.include control.spice
.end
