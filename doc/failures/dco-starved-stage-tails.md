# DCO stage tails that did not starve

The first try at the range trim put a long starving tail under each inverter, on both the NMOS and the PMOS side, with the range segments beside it. The ring hardly followed the current. Raising ibias from 4 to 14 uA moved band 8 only from 0.45 to 0.61 GHz, and the vreg sensitivity stayed at 680 to 870 MHz/V. The long tails have a lot of drain capacitance, and between two edges the tail recharged its own node all the way to the rail and then stopped conducting. Each edge was then supplied by charge sharing from that node, so the inverters set the speed rather than the tail current.

We moved to one shared starving node (vstarve) under all three stages, fed by a single NMOS sink array and held by a 1.8 pF MIM capacitor to vreg. The ring's average current then equals the sink current, and vstarve settles wherever the ring draws exactly that. A PMOS source array on the top side was tried first. The pfet_01v8 threshold is near 1 V at L = 1 um, so the source needed about 1.2 V of gate drive and went into triode at the higher range codes. The NMOS sink keeps saturation down to about 0.15 V.

Shown by exploratory decks of the DCO alone with ideal vreg and ibias at tt, 27 C, before the dco testbench was rerun.
