# The reset test could not see a missing reset value

The first version of tb_caddis_logic started with rst_n high and pulled it low after the first clock edge. A mutated copy of caddis_logic with the reset value of band removed still passed, because band had already been loaded from band_ovr on that first edge.

The testbench now holds rst_n low from time zero, so a register without a reset value stays unknown and the check fails. The same mutant is now caught. Icarus, no corner.
