* small core for the supply meters
.subckt synth_core vdda vddd vss refin ref
+ vctrl vco clkout

vmeter_refdcc vddd vddd_refdcc 0
xrefdcc vddd_refdcc vss refin ref refdcc

vmeter_ring vdda vdda_ring 0
xring vdda_ring vss vctrl ibias vco ring

vmeter_outbuf vddd vddd_outbuf 0
xout vddd_outbuf vss ref vco clkout outbuf
.ends synth_core
