* rccal: one trim decision after two settling periods
.include header.spice
.include cells.spice

vddd vddd 0 {vdd}
vhold hold 0 0

* reference through 100 ohm
vref refsrc 0 pulse(0 {vdd} {start} {edge} {edge} {half} {period})
rref refsrc ref 100
cref ref 0 10f

* trim code, each bit through 1k
{trim_sources}

xnonov vddd 0 ref hold ph1 ph2 nonov
xrccal vddd 0 ph1 ph2 trim5 trim4 trim3 trim2 trim1 trim0 rcslow rccal

* the sequencer's input flop
crcslow rcslow 0 3f

.options method=trap
.control
set num_threads=1
tran 10p {stop}
meas tran rcslow_v find v(rcslow) at={read}
meas tran rep_v max v(xrccal.rep) from={window_start} to={window_stop}
meas tran tap_v find v(xrccal.tap) at={window_stop}
.endc
.end
