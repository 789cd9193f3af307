* reissuesynth closed loop on transistors
.include header.spice
.include cells.spice
.include synth_core.spice
.include params.spice

* supplies
vdda vdda 0 {vdd}
vddd vddd 0 {vdd}

* reference pin, 100 ohm source with 100 ps edges
.include refin.spice
rref refsrc refin 100

* static controls through their drivers' resistance
vpd pd_src 0 0
rpd pd_src pd 1k
vpreset preset_src 0 0
rpreset preset_src preset 1k
vhold hold_src 0 pwl(0 {vdd} {close} {vdd} {close+100p} 0)
rhold hold_src hold 1k
vtapen tapen_src 0 {tapen*vdd}
rtapen tapen_src tapen 1k
vselsyn selsyn_src 0 {vdd}
rselsyn selsyn_src selsyn 1k
vcnten cnten_src 0 0
rcnten cnten_src cnten 1k
vcntclr cntclr_src 0 {vdd}
rcntclr cntclr_src cntclr 1k
.include codes.spice

* modulus word, from the modulator's RTL run ahead of the deck, or static
.include mash.spice

xcore vdda vddd 0 refin ref pd preset hold tapen selsyn
+ range1 range0 cap7 cap6 cap5 cap4 cap3 cap2 cap1 cap0
+ trim5 trim4 trim3 trim2 trim1 trim0
+ unit2 unit1 unit0 half2 half1 half0 mod3 mod2 mod1 mod0
+ cnten cntclr clkout fbdiv vchi vclo
+ cnt11 cnt10 cnt9 cnt8 cnt7 cnt6 cnt5 cnt4 cnt3 cnt2 cnt1 cnt0 rcslow synth_core

* loads: clkout, and the logic's clock pins and input flop
cload clkout 0 200f
clogic ref 0 20f
crcslow rcslow 0 3f

.include initial.spice

* The deck holds no XSPICE device (the modulus word comes from PWL sources),
* so ngspice keeps its analog truncation tolerance; it is named here because
* ngspice would drop it to 1 if an XSPICE bridge came back. KLU solves it.
* rshunt puts 1e12 ohm from every node to ground. Without it, the closed
* loop's operating point, with refdcc's state set in the middle of a period,
* defeated Newton's method, gmin and source stepping at ff, and ngspice fell
* back to a transient operating point that drops every .ic (note on the
* lock_frac stall at ff). It draws at most 1.9 pA, which moves a 1 fF
* dynamic node by under 2 mV/ns. itl1 lets Newton's method take up to 500
* iterations on the operating point before it steps gmin: with the band bank
* of units and power_blocks' supply meters, 100 were too few, every stepping
* method failed at tt, and the deck fell back to the transient ramp.
.options method=trap klu trtol=7 rshunt=1e12 itl1=500
.include control.spice
.end
