* MASH 1-1 co-simulation at ratio 10.25
.param vdd=1.8

* reference, 100 ohm source with 100 ps edges
vrefsrc refsrc 0 pulse(0 {vdd} 1n 100p 100p 4.9n 10n)
rref refsrc ref 100
cref ref 0 10f

* modulator, made by bench/loop/cosim.py
.include mash.spice

* retiming flop inputs of mmd and wire
cmod3 mod3 0 5f
cmod2 mod2 0 5f
cmod1 mod1 0 5f
cmod0 mod0 0 5f

.options method=trap
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 5p 200n 0 20p
wrdata mash_demo.txt v(ref) v(rst_n) v(mod3) v(mod2) v(mod1) v(mod0)
.endc
.end
