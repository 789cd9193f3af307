# synth_ctrl: holdover timer too slow for fbdiv at the slow corner

The first runs of the OpenROAD flow missed setup in the fbdiv domain by about 10 ns at the slow Liberty corner (ss, 1.60 V, 100 °C). The holdover timer in ref_monitor added mod·2^16 to a phase and then subtracted the ratio twice in turn, each step behind a comparison, with an 11-bit period count after it. That is four 21-bit operations between one fbdiv edge and the next, against the 7.5 ns that fbdiv can be as short as in lock and holdover.

Two things were changed. The kit's full adders, which ORFS maps every adder onto, chain into a ripple carry of about 0.85 ns a bit at that corner, so the flow now leaves adders to Yosys and abc (ADDER_MAP_FILE empty). That alone brought the miss to about 4 ns after placement. The timer itself now counts oscillator cycles down from 1024·N, rounded up, taking mod away on every fbdiv cycle, and ends when the count passes zero. The count is kept one short, so that the end is its sign bit. It ends on exactly the same fbdiv cycle as before, because 1024 periods of a held oscillator are 1024·N oscillator cycles, and a random check of both forms over ratios 8 to 13 and moduli 7 to 15 agreed on every end. The directed dropout case still restarts 10.28 µs after lor (Icarus, `tests/test_synth_ctrl.py`). An intermediate form that compared an up-count with the ratio still missed by 0.3 to 2.4 ns, because abc built the comparison as a ripple of majority gates. The fbdiv domain now has 1.56 ns of setup slack after the clock tree (slow corner, placement parasitics, flow run on this change).
