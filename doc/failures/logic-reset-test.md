# The reset test could not see a missing reset value

The first version of tb_caddis_logic started with rst_n high and pulled it low after the first clock edge. A mutated copy of caddis_logic with the reset value of band removed still passed, because band had already been loaded from band_ovr on that first edge.

The testbench then held rst_n low from time zero. Once the reset synchronisers were added this left every register unknown, because Icarus sees no falling edge on a signal that starts low, and the synchronisers only cleared on the first clock edge. The testbench now pulls rst_n low at 0.5 ns, before the first clock edge, so every asynchronous reset fires and a register without a reset value stays unknown. A copy of the logic with the modulator's ratio reset removed fails with 7 unknown outputs. Icarus, no corner.
