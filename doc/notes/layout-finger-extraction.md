# Extracted fingers made the ring benches three times slower

Magic extracts every finger of a multi-finger device as a device of its own. The kit's extraction of the first clean ring held 362 transistors and resistors against the schematic's 144, and ngspice's time per point follows the device count. The ring bench's sweep on that netlist had used 10.9 CPU minutes for each control level by the middle of range 2 at tt, where the whole schematic sweep takes about 5. The cover bench of signoff/ring.toml took 236 CPU seconds at tt against 79 with the fix below (both extracted, both at tt, same layout).

We now extract the ring ourselves (layout/extract.tcl, run by `make layout`) with the same capacitance-only extraction and `ext2spice merge conservative`, which folds parallel fingers of equal size into one instance with m. Each instance keeps its finger's width, so the models bin by the drawn finger, and every wire capacitor stays. Both configurations point the ring's `extracted` key at this netlist, and the sign-off checks that it matches the schematic and holds the wiring capacitance (1297 fF, pex and lvs pass).

The two netlists give the same ring: the cover bench read 1.6654 GHz at tt on the fingered netlist and 1.6631 GHz on the merged one (0.14 % apart, extracted, tt).
