# clk_switch: a stopped reference could hold the switch

The switch had no way to leave the reference without reference edges. With the output bypassed to the reference and the reference stopped, the reference side's flops kept their enable, the DCO side waited on it, and the output stayed frozen for as long as the reference was gone.

The switch now takes lor. It clears both reference-side flops at once and also requests the DCO, so the DCO side takes over on two falling DCO edges and the output carries the DCO in holdover. When lor falls, the DCO side is released on its own edges and the reference comes back through its synchroniser as in any other switch.

In the bypass testbench at tt, 25 C, with the reference stopped high while bypassed, the first DCO cycle reached the output 2.5 ns after lor rose, and the reference was back 17.8 ns after lor fell. The shortest phase in that part of the run was 621.8 ps, and 580.7 ps at ff (-40 C), where the DCO's own duty is 45.7%. Schematic.
