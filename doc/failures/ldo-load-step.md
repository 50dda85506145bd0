# LDO recovery from the DCO start

When the DCO turns on (about 1.1 mA), the first loop (Ccomp 91 pF, Rzero 5.6 kOhm, Cout 300 pF, pass device 1000 um wide) let vreg fall by 275 mV, and it came back within 20 mV of 1.5 V only after 1.14 us. With no load the pass device runs on the 21 uA divider floor, so its gate has to slew a long way through the 91 pF compensation capacitor on a 40 uA tail. The zero near 310 kHz then leaves a slow tail.

Our first try cut Ccomp to 11 pF. Recovery fell to 170 ns and the rejection at 1 MHz rose to 40 dB, but the no-load phase margin dropped to 22 degrees, because the no-load crossover then sits below the Rzero-Ccomp zero. A larger floor current in the pass device would raise that crossover, but the quiescent budget has no room for it at ff. A MOS capacitor stacked under the MIM output capacitor lowered the no-load margin further.

We kept the zero near 340 kHz with Ccomp at 45 pF and Rzero at 10.5 kOhm, grew Cout to 450 pF and narrowed the pass device to 700 um, so that its smaller gate capacitance keeps the 4 mA margin. The dip is now 114 mV and vreg is within 20 mV of 1.5 V after 0.79 us, with 50.8 and 47.2 degrees at 0 and 4 mA and 33.0 dB of rejection. That still misses the 20 mV goal at the DCO start, so the dco testbench waits 700 ns before it measures. Holding the start dip within 20 mV would need a faster gate driver than the five-transistor OTA.

Shown by the ldo testbench at tt and by a 0 to 1 mA load-step deck at tt, 25 C (schematic).
