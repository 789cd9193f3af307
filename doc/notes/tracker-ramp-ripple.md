# Tracker: the modulator's ripple delayed each step in the 8.5 ramp

After the ring was rebuilt with two starve pairs a stage (K_VCO/f 5.6 %/V in range 1, window 0.343 to 0.564 V at tt), the logic bench's case ramp_27_to_125c_8.5 failed with an XOR margin of −11.8 ps. It had passed with 378 ps on the earlier ring. The loop stayed locked with no lol or lor, cap stepped six times from 121 to 127, and vctrl ran from 0.3105 to 0.4903 V (logic bench, tt, schematic, the branch before this fix).

## Cause

At 8.5 the modulator's pattern has period 2 and leaves a ripple of about 31 mV peak to peak on vctrl near vlo. The tracker needed vclo in 256 periods in a row, so it stepped only once the top of the ripple was below vlo. Before each of the six steps the trough sat at 0.3105 to 0.3134 V and the mean at 0.326 V, 17 mV below vlo (the case rerun with --trace from the bench's fits). Over the ramp the detector's centre moves from 0.450 to 0.488 V because the trim is frozen in lock, so the last trough, at 962 µs, was the deepest against the centre and took the margin below zero.

## Fix

The tracker now counts vclo periods less vchi periods over windows of 256 periods and steps cap when the count reaches +64 or −64, keeping the 255-period pause after a step. With the period-2 ripple the count reads +128 as soon as the trough crosses vlo, and a ripple that straddles both levels cancels. A share of vclo alone was tried first (32 of 256) and brought the 8.5 ramp to 85.4 ps, but it stepped cap twice in hold_8.1, out and back, because vctrl spreads over both levels there. The net count holds every code in the hold cases (largest net count 33, at 8.1).

| Case | Before | After |
|---|---|---|
| ramp_27_to_125c_8.5 | −11.8 ps, vctrl 0.3105 to 0.4903 V | 81.6 ps, vctrl 0.3411 to 0.4903 V |
| ramp_27_to_125c_9.5 | 490 ps, vctrl 0.315 to 0.5023 V | 573 ps, vctrl 0.3412 to 0.5023 V |
| hold cases, 8.1 to 11.96 | no cap step | no cap step, margins unchanged |

Both columns are the logic bench at tt on the schematic, 44 cases, with one failure before and none after. Each step now comes 60 to 67 µs earlier in the ramp.

## What is left

Any tracker driven by vclo lets vctrl reach vlo before it steps, so with the window as it is the 8.5 ramp cannot gain much more than the 6 ps that the window's decision delay costs. Runs of the model by hand with the bench's fits and only vlo moved (scratch, tt, schematic) give the margin at 8.5 against vlo:

| vlo | XOR margin at 8.5 | at 9.5 |
|---|---|---|
| 0.343 V (as drawn) | 81.6 ps | 573 ps |
| 0.347 V | 96.8 ps | 585 ps |
| 0.351 V | 108.1 ps | 600 ps |
| 0.356 V | 123.1 ps | 611 ps |
| 0.360 V | 137.8 ps | 626 ps |

About 3.4 ps per mV, so 100 ps needs vlo at 0.348 V or more (0.193 of vdda). That narrows every band's width over the window by 2.4 %.

The carry from cap 127 to 128 in range 1 steps the band by −0.39 % at tt, the wrong way for the tracker. The 8.5 ramp ends at cap 127. With the 125 °C bands moved 0.4 % and 0.8 % faster, so that the ramp crosses that carry, the same model runs read 34.9 ps (final cap 129) and 18.8 ps (final cap 130), with vctrl down to 0.327 and 0.320 V.

With the fixed starve current from resistors the ring moves more with temperature, and in the clean-clone CI run of e5a9007 the band at 8.5 ends 10.7 % faster at the hot end. The tracker then steps cap 29 times over the ramp at 8.5 and 24 times at 9.5, with margins of 66 and 557 ps and no lol or lor (logic bench at tt, schematic).

