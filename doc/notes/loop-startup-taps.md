# Loop pumped away before the taps were valid

In bring-up step 2 (transistor ring, XORs, combiner and filter around a
behavioural divider and delay line) the first valid centre-tap edge came
about 50 ns after the start. Until then the XORs compared ref with a static
line, the sampled filter drove vctrl to 1.4 V, and the loop slipped cycles
for most of the run.

The loop is now closed only once the taps carry the divider. The hold input
of the clock generator keeps S2 open, so C2 keeps its preset, and the
modulator stays in reset until the same instant (60 ns). Up to then the
oscillator, divider and delay line do not depend on ref, which lets a short
pre-run find the centre tap's edges and place ref for the wanted 1 ns phase
error. With this the step-2 loop settles within about 0.3 us.
