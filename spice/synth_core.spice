* reissuesynth core: block instances only
.subckt synth_core vdda vddd vss refin ref pd preset hold tapen selsyn
+ range1 range0 cap7 cap6 cap5 cap4 cap3 cap2 cap1 cap0
+ trim5 trim4 trim3 trim2 trim1 trim0
+ unit2 unit1 unit0 half2 half1 half0 mod3 mod2 mod1 mod0
+ cnten cntclr clkout fbdiv vchi vclo
+ cnt11 cnt10 cnt9 cnt8 cnt7 cnt6 cnt5 cnt4 cnt3 cnt2 cnt1 cnt0 rcslow

xrefdcc vddd vss refin ref refdcc

xbias vdda vss pd ibias vmid vlo vhi bias

xring vdda vss vctrl ibias range1 range0 cap7 cap6 cap5 cap4 cap3 cap2 cap1 cap0 vco ring

xmmd vddd vss vco mod3 mod2 mod1 mod0 half2 half1 half0 fbdiv mmd

xcount vddd vss vco cnten cntclr cnt11 cnt10 cnt9 cnt8 cnt7 cnt6 cnt5 cnt4 cnt3 cnt2 cnt1 cnt0 vcocnt

xdline vddd vss vco fbdiv unit2 unit1 unit0 tapen tap0 tap1 tap2 dline

xxor vddd vss ref tap0 tap1 tap2 trim5 trim4 trim3 trim2 trim1 trim0 sum xorcomb

xnonov vddd vss ref hold ph1 ph2 nonov

xrccal vddd vss ph1 ph2 trim5 trim4 trim3 trim2 trim1 trim0 rcslow rccal

xmssf vddd vss sum ph1 ph2 preset vmid vlo vhi vctrl vchi vclo mssf

xout vddd vss ref vco selsyn clkout outbuf
.ends synth_core
