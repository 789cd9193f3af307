* reissuesynth bring-up step 2: transistor ring and bias, behavioural divider and delay line, transistor XORs, combiner, clocks and filter
.include header.spice
.include ../../spice/ring.spice
.include ../../spice/bias.spice
.include ../../spice/xorcomb.spice
.include ../../spice/nonov.spice
.include ../../spice/mssf.spice
* band found by bench/ring/preset.py for 1.0 GHz at tt
.param vinit=0.4532 refdelay=8.4n
vrange1 range1 0 1.8
vrange0 range0 0 0.0
vcap7 cap7 0 0.0
vcap6 cap6 0 1.8
vcap5 cap5 0 0.0
vcap4 cap4 0 1.8
vcap3 cap3 0 0.0
vcap2 cap2 0 1.8
vcap1 cap1 0 0.0
vcap0 cap0 0 1.8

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
aff0 fbd vcod null null q0 null dff
aff1 q0 vcod null null q1 null dff
aff2 q1 vcod null null q2 null dff
aff3 q2 vcod null null q3 null dff
aff4 q3 vcod null null q4 null dff
aff5 q4 vcod null null q5 null dff
aff6 q5 vcod null null q6 null dff
aff7 q6 vcod null null q7 null dff
aff8 q7 vcod null null q8 null dff
aff9 q8 vcod null null q9 null dff
aff10 q9 vcod null null q10 null dff
aff11 q10 vcod null null q11 null dff
aff12 q11 vcod null null q12 null dff
aff13 q12 vcod null null q13 null dff
aff14 q13 vcod null null q14 null dff
aff15 q14 vcod null null q15 null dff
aff16 q15 vcod null null q16 null dff
aff17 q16 vcod null null q17 null dff
aff18 q17 vcod null null q18 null dff
aff19 q18 vcod null null q19 null dff
aff20 q19 vcod null null q20 null dff
.model dff d_dff(clk_delay=20p set_delay=20p reset_delay=20p rise_delay=20p fall_delay=20p)
atap [q0 q10 q20] [t0 t1 t2] dactap
.model dactap dac_bridge(out_low=0 out_high=1.8 t_rise=50p t_fall=50p)
r0 t0 tap0 100
r1 t1 tap1 100
r2 t2 tap2 100

* trim at the typical code, 50
vtrim5 trim5 0 {vdd}
vtrim4 trim4 0 {vdd}
vtrim3 trim3 0 0
vtrim2 trim2 0 0
vtrim1 trim1 0 {vdd}
vtrim0 trim0 0 0
xxor vdd 0 ref tap0 tap1 tap2 trim5 trim4 trim3 trim2 trim1 trim0 sum xorcomb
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
