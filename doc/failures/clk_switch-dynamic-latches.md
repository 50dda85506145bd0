# clk_switch: synchroniser latches could not resolve a sample

The earlier switch built each synchroniser latch from a transmission gate into a static gate, with nothing fed back. While the latch was opaque its input node only held charge, so a sample of sel taken during its edge stayed wherever the gate left it, near mid-rail, and nothing pulled it to a rail before the next stage read it.

Every latch is now a static pair: a transmission gate in, a NOR or NAND forward and a clocked inverter back, so an opaque latch is two cross-coupled gates and regenerates. The NOR or NAND also carries the side's clear, which lets force_ref and lor empty both flops of a side without clock edges.

The bypass testbench now bisects a sel edge onto the reference side's first latch. With the edge within 0.8 ps of the latch's balance point, the latch left the 20-80% band 232.9 ps after the reference edge at tt (25 C) and 276.5 ps at ff (-40 C), against 0 ps for an edge 400 ps away, well inside the 10 ns before the second flop samples it. Bypass testbench, schematic.
