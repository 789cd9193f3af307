# Behavioural XOR read as a power

The first behavioural loop ran to the rail (vctrl 1.79 V) and never locked.
The XOR was written as `(a > b) ^ (c > d)` in a B-source, and in ngspice `^`
is exponentiation, not exclusive-or, so 0^0 gave 1 and the detector was wrong.
We now write the XOR as `(a > b) != (c > d)`, and the all-behavioural loop
locks at 10 and 10.25 (bench/bringup/behavioural.sp).
