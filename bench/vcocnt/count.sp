* vcocnt: count windows at {freq_ghz} GHz
.include header.spice
.include cells.spice

* supplies, the block on its own
vdut vddd 0 {vdd}
vdrv vdrv 0 {vdd}

* oscillator through two kit inverters
vosc osc 0 pulse(0 {vdd} {osc_delay} 50p 50p {osc_high} {osc_period})
xd1p osc1 osc vdrv vdrv sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xd1n osc1 osc 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xd2p vco osc1 vdrv vdrv sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
xd2n vco osc1 0 0 sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
* mmd, dline and outbuf inputs and the vco wire
cvco vco 0 50f

* count control from the logic
vclr clrsrc 0 pwl({clear_pwl})
rclr clrsrc cntclr 100
ven ensrc 0 pwl({enable_pwl})
ren ensrc cnten 100

xdut vddd 0 vco cnten cntclr cnt11 cnt10 cnt9 cnt8 cnt7 cnt6 cnt5 cnt4 cnt3 cnt2 cnt1 cnt0 vcocnt

* logic inputs on the count bus
c11 cnt11 0 5f
c10 cnt10 0 5f
c9 cnt9 0 5f
c8 cnt8 0 5f
c7 cnt7 0 5f
c6 cnt6 0 5f
c5 cnt5 0 5f
c4 cnt4 0 5f
c3 cnt3 0 5f
c2 cnt2 0 5f
c1 cnt1 0 5f
c0 cnt0 0 5f

.options method=trap klu
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=7
tran {step} {stop}
wrdata {wave} v(vco) v(cnten) v(cntclr) v(cnt11) v(cnt10) v(cnt9) v(cnt8) v(cnt7) v(cnt6) v(cnt5) v(cnt4) v(cnt3) v(cnt2) v(cnt1) v(cnt0) i(vdut)
.endc
.end
