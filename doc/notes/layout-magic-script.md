# Traps in the ring's Magic script

Four slips cost time while the ring was drawn, each in the script and not in the circuit.

- A Tcl proc named snap replaced Magic's own snap command, and every device generator then drew an empty cell. The helpers in layout/ring.tcl now use names that Magic does not (ongrid, internal), and a new helper name is checked with `info commands` inside Magic.
- `box values` follows Magic's units setting, which starts in lambda (10 nm), so the first shapes came out at twice their size until a generator happened to switch the units. The script now sets `units internal` before it draws.
- Magic writes a generated cell that lies wholly on the 10 nm grid without a magscale line, so reading its rectangles as 5 nm units halved some resistor cells. cell_rects now reads each file's magscale.
- Extracting in the same Magic session right after flattening and DRC lost every resistor from the netlist. The flat copy is therefore written by ring.tcl and extracted by layout/extract.tcl in a fresh session.

Two placement rules that Magic does not flag but the kit's KLayout deck does also shaped the stages: two rows of transistors closer than 0.27 um break npc.2 between their gate contacts' nitride cuts, so the Mns row sits 0.1 um lower. Separate resistor cells must not touch, since two touching res_high_po bodies merge into one device when flattened.
