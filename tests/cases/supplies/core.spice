* small core for the supply meters
.subckt synth_core vdda vddd vss refin ref
+ vctrl vco clkout

xrefdcc vddd vss refin ref refdcc

xring vdda vss vctrl ibias
+ vco ring

xout vddd vss ref vco clkout outbuf
.ends synth_core
