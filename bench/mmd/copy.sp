* divider {n}
xd1p{n} osc1_{n} osc vdrv vdrv sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xd1n{n} osc1_{n} osc 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xd2p{n} vco_{n} osc1_{n} vdrv vdrv sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
xd2n{n} vco_{n} osc1_{n} 0 0 sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
* dline, vcocnt and outbuf inputs and the vco wire
cvco{n} vco_{n} 0 45f

vref{n} refsrc_{n} 0 pulse(0 {vdd} {ref_delay} 100p 100p 4.9n 10n)
rref{n} refsrc_{n} ref_{n} 100
cref{n} ref_{n} 0 20f

vm3_{n} msrc3_{n} 0 pwl({mod3})
rm3_{n} msrc3_{n} mod3_{n} 100
vm2_{n} msrc2_{n} 0 pwl({mod2})
rm2_{n} msrc2_{n} mod2_{n} 100
vm1_{n} msrc1_{n} 0 pwl({mod1})
rm1_{n} msrc1_{n} mod1_{n} 100
vm0_{n} msrc0_{n} 0 pwl({mod0})
rm0_{n} msrc0_{n} mod0_{n} 100
vh2_{n} hsrc2_{n} 0 {half2}
rh2_{n} hsrc2_{n} half2_{n} 100
vh1_{n} hsrc1_{n} 0 {half1}
rh1_{n} hsrc1_{n} half1_{n} 100
vh0_{n} hsrc0_{n} 0 {half0}
rh0_{n} hsrc0_{n} half0_{n} 100

xdut{n} vddd 0 vco_{n} mod3_{n} mod2_{n} mod1_{n} mod0_{n} half2_{n} half1_{n} half0_{n} fbdiv_{n} mmd
* delay-line retiming flop and wire
cfb{n} fbdiv_{n} 0 10f
