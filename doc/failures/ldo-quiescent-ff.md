# LDO quiescent current at ff

With a 25 uA feedback-divider floor the regulator drew 81.3 uA of its own at ff (1.89 V, -40 C, low resistors), over the 80 uA budget. Both divider currents rise about 15% at the low resistor corner, and the feedback divider is the larger of the two.

We lengthened the feedback resistors from 119 um to 140 um, which drops the floor to 21 uA at tt, and raised Ccomp to keep the no-load phase margin above 45 degrees. The regulator now draws 76.6 uA at ff and 67.2 uA at tt.

Shown by the ldo bench at ff, iload 0 (schematic).
