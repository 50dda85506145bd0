# clk_switch: reference edges moved DCO edges through the AND-OR-invert gate

The second cut merged the two clock gates and the OR into one AND-OR-invert gate. In the bypass bench at tt with ref_duty 0.51, every DCO low phase that contained a reference edge came out 24 ps short (600.8 ps against 625 ps). The gate's pull-up has the reference PMOS in parallel with the disabled enable PMOS, so the running reference changed the drive, and with it the edge timing, of the selected DCO path.

The gate was split back into a NAND per clock and an output NAND. A released side now holds its NAND output at the rail whatever its clock does, and the shortest phase at tt became the DCO high phase (619.5 ps) at both reference duties.
