* ring held at one instant of its cycle: noise and admittance of the stage outputs
.include header.spice
.include cells.spice

vsupply vdda 0 {vdd}
xbias vdda 0 0 ibias vmid vlo vhi bias
vctrl vctrl 0 dc @VCTRL@ ac 0
xr vdda 0 vctrl ibias @CODE_PINS@ vco ring
cload vco 0 60f

* stage outputs held through sense sources, whose currents appear as volts on sense1 to sense3
vhold1 hold1 0 dc 0 ac 0
vsense1 hold1 xr.phase1 0
hsense1 sense1 0 vsense1 1
vhold2 hold2 0 dc 0 ac 0
vsense2 hold2 xr.phase2 0
hsense2 sense2 0 vsense2 1
vhold3 hold3 0 dc 0 ac 0
vsense3 hold3 xr.phase3 0
hsense3 sense3 0 vsense3 1

* injections into the nets by which the shared devices reach the stages
@INJECTIONS@

* angular frequency deviation from those nets (rad/s per volt)
@FM@

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set numdgt=12
@STEPS@
.endc
.end
