# Behavioural divider inside d_cosim

The first behavioural loop ran its divider counter as a second d_cosim instance beside the logic. ngspice crashed as soon as both were loaded, because d_cosim opens each library with RTLD_GLOBAL and two Verilated libraries export the same symbols.

We then moved the counter into the logic's Verilated library. The loop locked, but about once a microsecond the divider output missed a rising edge and the next reference cycle saw a 5 ns error. The counter alone was right in Icarus for every ratio sequence we drove, so the miss came from d_cosim, which cannot abandon a timestep: when ngspice rejected a step after the counter had already produced its output, that output was lost.

The behavioural divider is now a counter of XSPICE gates and flip-flops (divider_bhv in model/blocks.spice), which the event queue backs up with the analog step. The logic keeps its single d_cosim instance and changes its outputs only after reference edges, 300 ps later, which is longer than the 27 ps step of the loop deck. Seen in the behavioural loop at tt.
