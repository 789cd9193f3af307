* bias block outputs with the ring as its load
.include header.spice
.include cells.spice

vsupply vdda 0 {vdd}
vpd pdsource 0 0
rpd pdsource pd 1k
xbias vdda 0 pd ibias vmid vlo vhi bias
xring vdda 0 vmid ibias 0 0 0 0 0 0 0 0 0 0 vco ring
cload vco 0 60f
.ic v(xring.phase1)=0

.control
set num_threads=1
op
print v(vmid) v(vlo) v(vhi) i(vsupply)
.endc
.end
