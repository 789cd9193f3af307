* tap edge path held at one instant of an edge, for .noise and capacitance
.include header.spice
.include cells.spice

vddd vddd 0 {vdd}
vref ref 0 {vdd}
@TRIM_SOURCES@

* vco and fbdiv at the instant's levels
vvco vco 0 0
vfbdiv fbdiv 0 0

xdl vddd 0 vco fbdiv 0 0 0 vddd tap0 tap1 tap2 dline
xxor vddd 0 ref tap0 tap1 tap2 trim5 trim4 trim3 trim2 trim1 trim0 sum xorcomb

* path nodes held through sense sources, whose currents appear as volts on the sense nodes
@HOLDS@

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set numdgt=12
@STEPS@
.endc
.end
