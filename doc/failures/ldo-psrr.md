# LDO supply rejection at 1 MHz

The first loop (Cout 200 pF, Rzero about 3.7 kOhm, 25 uA tail) gave 26.9 dB at 1 MHz with 3 mA, against the 34 dB budget.

The pass device sits at only 300 mV source-drain, where its output conductance is about 1 mS at 3 mA (L = 0.3 um), and a longer device buys back no rejection because its gate capacitance grows faster than its output resistance. Rejection then comes from loop gain at 1 MHz, which is set by Gm x Rzero x gm(pass). A larger Rzero moves the pole of Rzero with the pass gate capacitance below the crossover, so phase margin at 4 mA falls under 45 degrees first. A resistive load in place of the current source (500 Ohm) changed the figure by under 1 dB.

We raised the tail to 40 uA, grew Cout to 300 pF, and added a 0.9 pF feedforward capacitor across the upper feedback resistor for phase lead. Rejection is now 30.7 dB at tt (28.1 dB at ss, 32.0 dB at ff), still short of 34 dB. In this topology each doubling of the output capacitance or of the OTA current buys about 3 dB at the same phase margin.

Shown by the ldo bench at tt, iload 3m (schematic).
