* mmd: modulus retiming at {freq_ghz} GHz
.include header.spice
.include cells.spice

* supplies, the dividers on their own
vdut vddd 0 {vdd}
vdrv vdrv 0 {vdd}

* oscillator source, one kit driver per divider
vosc osc 0 pulse(0 {vdd} 0 50p 50p {osc_high} {osc_period})

{copies}
.save {vectors}
.options method=trap klu
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=7
tran {step} {stop}
wrdata {wave} {vectors}
.endc
.end
