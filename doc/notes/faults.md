# Planted faults

The sign-off plants each fault below in a copy of the project and reruns the row or check named beside it. The fault counts as caught only when an item that passes on the clean copy fails, and a bench that stops with an error catches nothing. Every fault is a patch under `tests/faults/` that makes one slip a designer could really make.

| Fault | Slip | Caught by |
|---|---|---|
| lor_without_reset | the loss-of-reference flag, its holdover count and its phase are left out of reset in synth_ctrl | logic_reset (Icarus reset test) |
| bank_switch_source_open | a bank switch's source is drawn without its via onto the vss tie | LVS of the drawn ring (ring sign-off) |
| filter_caps_swapped | C1 and C2 of the sampling filter are swapped, so C1 is 1.2 pF and C2 2.4 pF | bandwidth_low (model) |
| combiner_legs_swapped | the outer and centre legs of the combiner are swapped, so the weights become 0.38, 0.23, 0.38 | combiner_matching (schematic) |

## What the circuit faults move

We ran each patched copy with `signoff sim` on commit 29f718a, and the clean copy of the same commit gave the clean figures, except the model figures at ss and ff, which come from the clean-clone CI run of e91bca9.

| Fault | Row | Corner | Clean | With the fault | Run |
|---|---|---|---|---|---|
| filter_caps_swapped | bandwidth_low | tt | 5.12 MHz | **2.64 MHz (missed)** | model bench, model fitted on the extracted ring |
| filter_caps_swapped | bandwidth_low | ss | 5.24 MHz | 7.15 MHz | model bench, as above |
| filter_caps_swapped | bandwidth_low | ff | 5.23 MHz | **2.27 MHz (missed)** | model bench, as above |
| combiner_legs_swapped | combiner_matching | tt | 1.06 % | **49.17 % (missed)** | combiner bench, ten mismatch samples (schematic) |
| combiner_legs_swapped | combiner_matching | ss | 1.04 % | **49.15 % (missed)** | combiner bench, as above |
| combiner_legs_swapped | combiner_matching | ff | 1.23 % | **49.33 % (missed)** | combiner bench, as above |

With the filter capacitors swapped, the detector's fitted centre falls far below vmid (0.21 V against 0.43 V at ss and 0.19 V against 0.48 V at ff, from the pole runs of the model bench's fit, schematic). At tt and ff an XOR then leaves its slope somewhere in the fraction sweep, and xor_slope is missed too (-182 and -817 ps against 278 and 364 ps clean). At ss every model row that the clean copy meets is met, so the fault is caught at tt and ff only. The jitter row is met at every corner (5.23, 7.32 and 7.43 ps, device noise estimated).

## Slips tried and not planted

Swapping the combiner's legs moves no model row. The model takes the design Kaiser weights rather than fitting them, and its pole run drives the three XORs alike, so the fit sees the slip only through the lower R_eq and the detector's noise. The model bench at tt on a patched copy of 29f718a read 9.60 ps of jitter (9.13 ps clean) and an XOR margin of 329 ps (278 ps clean). The combiner bench catches this slip instead.

Clocking the divider's four modulus retiming flops from vcob, which takes the modulus on the vco's falling edge, left wrong_loads at 0 at ss and ff (mmd_retime bench on a patched copy of 29f718a, schematic). In those runs every word change lay at least 1.8 ns before and 2.3 ns after the edge the divider should sample on, far more than the half period that the wrong edge moves the sample.

Swapping e and eb on the retiming muxes makes the register take the modulus on every vco edge but the one it should, so it follows the word through the cycle. At ss the dividers at offsets of 0 and 1 ns then ran cycles of 28 and 27 vco periods, and the bench stopped with "only 3 periods after settling", which the sign-off counts as an error and not as a catch.
