# LDO fast-start tail boost

To shorten start-up we added a second tail mirror (8x, then 24x ibias) switched in by fast_start, so the OTA could slew the gate and its compensation capacitor faster. It cut start-up from 4.3 us to 2.5 us, but vreg settled 2 to 4 mV high and, with the 24x boost, fell from 1.42 V to 1.06 V when fast_start dropped.

The cause is the tail current step at the end of fast start. It moves the input pair's common source, which kicks the reference node through the gate capacitance of the reference-side input transistor. Mfast opens on the same edge (it turns off near 1.5 V on its gate, before the boost switch does), so the kick stays on the 5.3 MOhm filter and decays with a 16 us time constant.

We removed the boost and shrank Ccomp from 110 pF to 91 pF instead. Start-up is now 3.5 us at tt with 3 mA, and the reference ends within 1 mV.

Shown by the ldo bench at tt, iload 3m (schematic).
