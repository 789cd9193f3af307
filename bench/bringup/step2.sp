* reissuesynth bring-up step 2: transistor ring and bias, behavioural divider and delay line, transistor XORs, combiner, clocks and filter
.include header.spice
.include ../../spice/ring.spice
.include ../../spice/bias.spice
.include ../../spice/xorcomb.spice
.include ../../spice/nonov.spice
.include ../../spice/mssf.spice
.include step2_codes.inc

vdd vdd 0 {vdd}
vpd pd 0 0
vpreset preset 0 0
vhold hold_src 0 pwl(0 {vdd} 60n {vdd} 60.1n 0)
rhold hold_src hold 1k

* reference
vrefsrc refsrc 0 pulse(0 {vdd} {refdelay} 100p 100p 4.9n 10n)
rref refsrc ref 100

xbias vdd 0 pd ibias vmid vlo vhi bias
xring vdd 0 vctrl ibias range1 range0 cap7 cap6 cap5 cap4 cap3 cap2 cap1 cap0 vco ring
cvco vco 0 45f

* behavioural divider by 10 and delay line of 1 + 10 + 10 flops
avco [vco] [vcod] adcvco
.model adcvco adc_bridge(in_low=0.899 in_high=0.9 rise_delay=10p fall_delay=10p)
adiv vcod fbd divider
.model divider d_fdiv(div_factor=10 high_cycles=5 i_count=0 rise_delay=20p fall_delay=20p)
.include step2_line.inc
.model dff d_dff(clk_delay=20p set_delay=20p reset_delay=20p rise_delay=20p fall_delay=20p)
atap [q0 q10 q20] [t0 t1 t2] dactap
.model dactap dac_bridge(out_low=0 out_high=1.8 t_rise=50p t_fall=50p)
r0 t0 tap0 100
r1 t1 tap1 100
r2 t2 tap2 100

xxor vdd 0 ref tap0 tap1 tap2 sum xorcomb
xnonov vdd 0 ref hold ph1 ph2 nonov
xmssf vdd 0 sum ph1 ph2 preset vmid vlo vhi vctrl vchi vclo mssf

.ic v(vctrl)={vinit} v(xmssf.v1)={vinit}
.options method=trap
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 5p 600n 0 10p uic
wrdata step2.txt v(ref) v(tap1) v(vctrl) v(vco)
meas tran vlate avg v(vctrl) from=500n to=600n
meas tran t1 when v(vco)=0.9 rise=400
meas tran t2 when v(vco)=0.9 rise=500
let fout = 100/(t2-t1)
print fout
.endc
.end
