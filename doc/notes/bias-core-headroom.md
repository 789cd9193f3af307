# Bias core settled in the wrong state

The Vgs/R core was first built with a pfet_01v8 mirror. At 20 uA that diode needs a Vsg near 1.25 V, which put pdiode at about 0.55 V while sense, the top of Rset, must sit at one Vgs of Msense (about 0.7 V). Mdrive had no room, and the operating point that ngspice found had Msense off, drive at vdda and Mdrive in triode. I0 then followed the PMOS diode and not Vgs/R.

The three mirror devices are now pfet_01v8_lvt. pdiode sits near 1.0 V, Mdrive stays saturated down to 1.71 V, and the output follows Vgs/R (21.2, 20.0 and 18.1 uA at -40, 27 and 125 °C, tt, schematic).
