# LDO quiescent current at ss, 125 C with low resistors

The regulator drew 84.7 uA of its own (84.7 and 85.1 uA at 4 mA and no load) at ss, 1.71 V, 125 C with the low resistor and capacitor corner, over the 80 uA of the specification's row. The other crossings gave 56.3 to 68.6 uA, and the CI corners 62.5 to 77.8 uA.

The regulator's current follows ibias_ldo from the bias block, at roughly 6 uA for every uA of ibias_ldo on top of about 34 uA of divider and fixed current. At this crossing the bias bench gives ibias_ldo = 8.08 uA, against 3.53 to 6.08 uA at the other crossings, because the beta-multiplier's resistor is at its lowest here (low res_high_po corner at 125 C) and its current rises as the resistance falls. The whole bias block draws 58.6 uA here, close to its own 60 uA row.

A bias current that is flatter against the resistor corner, or a smaller mirror ratio into the regulator's amplifier with its compensation retuned (the no-load phase margin is 45.9 degrees at this same crossing), would bring it back. No circuit was changed here, so the row stays unmet at this crossing.

Shown by the ldo and bias benches at ss, 1.71 V, 125 C, res and cap low (schematic).
