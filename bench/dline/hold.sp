* dline hold check: six chain flops, every second one clocked late
.include header.spice
.include cells.spice

.param period=${period} lag=${lag}

vsup vddd 0 {vdd}

* clocks with 50 ps edges through 100 ohm
vclksrc clksrc 0 pulse(0 {vdd} {period/2} 50p 50p {period/2-50p} {period})
vlatesrc latesrc 0 pulse(0 {vdd} {period/2+lag} 50p 50p {period/2-50p} {period})
rclk clksrc clk 100
rlate latesrc clklate 100

* one data pulse, a quarter period after a falling clock
vdatasrc datasrc 0 pwl(${data_pwl})
rdata datasrc d0 100

Xf1 vddd 0 clk d0 d1 dline_tspc
Xf2 vddd 0 clklate d1 d2 dline_tspc
Xf3 vddd 0 clk d2 d3 dline_tspc
Xf4 vddd 0 clklate d3 d4 dline_tspc
Xf5 vddd 0 clk d4 d5 dline_tspc
Xf6 vddd 0 clklate d5 d6 dline_tspc

* next flop input and wire on each output
c1 d1 0 3f
c2 d2 0 3f
c3 d3 0 3f
c4 d4 0 3f
c5 d5 0 3f
c6 d6 0 3f

.options method=trap klu
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran ${step} ${stop} 0 ${step}
wrdata ${name}.txt v(d0) v(d6)
.endc
.end
