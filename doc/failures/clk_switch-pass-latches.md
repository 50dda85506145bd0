# clk_switch: pass-transistor latches too slow to restore

The first cut built each synchroniser latch from a single pass transistor and an inverter (NMOS while the clock is high, PMOS while it is low), which kept the switch at 44 MOSFETs. In the bypass bench at tt the NMOS passes left their nodes near 1.0 V and the PMOS passes near 0.8 V, so the last DCO-side latch pulled its node down too slowly. The DCO enable then crossed mid-rail about 0.9 ns after the falling DCO edge, while the DCO was already high again, and the output showed a 206 ps pulse on the switch to the DCO.

Every latch now uses a transmission gate, with a local inverter for each clock, so all held nodes swing rail to rail. With the later changes the switch has 63 MOSFETs, over its budget of 45.
