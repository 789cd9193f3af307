* ring driven by bias, cap code stepped with the ring running
.include header.spice
.include cells.spice

* supply and bias
vsupply vdda 0 {vdd}
vpd pdsource 0 0
rpd pdsource pd 1k
xbias vdda 0 pd ibias vmid vlo vhi bias

* control voltage and band code
vctrl ctrlsource 0 @VCTRL@
rctrl ctrlsource vctrl 1k
vrange1 range1source 0 0
rrange1 range1source range1 1k
vrange0 range0source 0 0
rrange0 range0source range0 1k
vcap7 cap7source 0 pwl(0 0 1 0)
rcap7 cap7source cap7 1k
vcap6 cap6source 0 pwl(0 0 1 0)
rcap6 cap6source cap6 1k
vcap5 cap5source 0 pwl(0 0 1 0)
rcap5 cap5source cap5 1k
vcap4 cap4source 0 pwl(0 0 1 0)
rcap4 cap4source cap4 1k
vcap3 cap3source 0 pwl(0 0 1 0)
rcap3 cap3source cap3 1k
vcap2 cap2source 0 pwl(0 0 1 0)
rcap2 cap2source cap2 1k
vcap1 cap1source 0 pwl(0 0 1 0)
rcap1 cap1source cap1 1k
vcap0 cap0source 0 pwl(0 0 1 0)
rcap0 cap0source cap0 1k

* ring with its four loads
xring vdda 0 vctrl ibias range1 range0 cap7 cap6 cap5 cap4 cap3 cap2 cap1 cap0 vco ring
cload vco 0 60f

* Start the ring off its metastable point so that it oscillates from the first cycle.
.ic v(xring.phase1)=0

.options method=trap
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
@STEPS@
.endc
.end
