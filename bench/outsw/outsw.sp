* outbuf clock switch, toggled both ways at eight phases
.include header.spice
.include cells.spice
.include params.spice

* supplies, the block on its own source
vdut vddd 0 {vdd}
vbench vbench 0 {vdd}

* reference, 100 ohm source with 100 ps edges
vrefsrc refsrc 0 pulse(0 {vdd} 0 100p 100p 4.9n 10n)
rref refsrc ref 100
* xorcomb and nonov inputs on ref, with wire
cref ref 0 30f

* oscillator stand-in: pulse into a level-restoring pair like the ring's output
vvcosrc vcosrc 0 pulse(0 {vdd} {vco_delay} 50p 50p {period/2-50p} {period})
rvco vcosrc vcoin 100
xdrv1n vcomid vcoin 0 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xdrv1p vcomid vcoin vbench vbench sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xdrv2n vco vcomid 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdrv2p vco vcomid vbench vbench sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
* mmd, dline and vcocnt inputs on vco, with wire
cvco vco 0 45f

* select, 100 ohm source with 100 ps edges
vselsrc selsrc 0 pwl(0 0 {sel_up} 0 {sel_up+100p} {vdd} {sel_down} {vdd} {sel_down+100p} 0)
rsel selsrc selsyn 100

xdut vddd 0 ref vco selsyn clkout outbuf
cload clkout 0 200f

.options method=trap klu
.include control.spice
.end
