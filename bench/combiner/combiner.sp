* xorcomb weights from one detector against the other two, settled at sum
.include header.spice
.include cells.spice

vdd vddd 0 {vdd}

* drivers
vref refsrc 0 pwl({ref_pwl})
rref refsrc ref 100
vtap0 t0src 0 pwl({tap0_pwl})
rtap0 t0src tap0 100
vtap1 t1src 0 pwl({tap1_pwl})
rtap1 t1src tap1 100
vtap2 t2src 0 pwl({tap2_pwl})
rtap2 t2src tap2 100

* trim at the code the typical corner finds, each bit through 1k
{trim_sources}

xdut vddd 0 ref tap0 tap1 tap2 trim5 trim4 trim3 trim2 trim1 trim0 sum xorcomb

* S1 and C1 of the sampling filter, closed
rs1 sum v1 100
c1 v1 0 2.4p

.options method=trap
.control
set num_threads=1
tran 20p {stop}
{measures}
.endc
.end
