* combiner resistance at every trim code, S1's resistance, and the MIM capacitors of C0 and C1
.include header.spice
.include cells.spice

vsupply vddd 0 {vdd}

* two combiners, every XOR high in one and low in the other, each sum held at vmid
vrefhigh refhigh 0 {vdd}
vtaplow taplow 0 0
vsumhigh sumhigh 0 @VMID@
vsumlow sumlow 0 @VMID@
xhigh vddd 0 refhigh taplow taplow taplow trim5 trim4 trim3 trim2 trim1 trim0 sumhigh xorcomb
xlow vddd 0 taplow taplow taplow taplow trim5 trim4 trim3 trim2 trim1 trim0 sumlow xorcomb

* trim code, each bit through 1k
vtrim5 trim5src 0 0
rtrim5 trim5src trim5 1k
vtrim4 trim4src 0 0
rtrim4 trim4src trim4 1k
vtrim3 trim3src 0 0
rtrim3 trim3src trim3 1k
vtrim2 trim2src 0 0
rtrim2 trim2src trim2 1k
vtrim1 trim1src 0 0
rtrim1 trim1src trim1 1k
vtrim0 trim0src 0 0
rtrim0 trim0src trim0 1k

* S1 across vmid, and the MIM capacitors on sum and v1, copied from the netlist
@COPIES@

.control
set num_threads=1
@STEPS@
.endc
.end
