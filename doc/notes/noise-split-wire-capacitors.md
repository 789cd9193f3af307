# The noise split read the extracted ring's wire capacitors as connections

The first model bench on the extracted ring stopped at every corner with "the excitations do not separate the nodes". The split of the ring's devices into each stage's own and shared ones walks from each stage output through the devices' channels, and it took every element that is not a transistor as a channel between all its nodes. The schematic's only plain capacitors were wire estimates to vss, a rail that ends every walk. The extracted netlist has hundreds of capacitors between neighbouring nets, so the walks crossed from stage to stage and into the bias, and the nets chosen for the injections were no longer independent.

Plain capacitors now take no part in the split, since they carry neither noise nor current. A test adds coupling capacitors between stage and bias nets to the split's small test netlist and checks that the stages, their nets and the injection nets stay as they were; it fails without the change. On the extracted ring the split gives the same 13 injection nets and the same count of stage and shared devices as on the schematic.
