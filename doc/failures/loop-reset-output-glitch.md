# Closed loop: the reset pulse dropped the preset levels

A step run at tt, restarted in lock from a snapshot, showed the DCO stalling for 4 ns after its first edge and then running 0.5 to 1% fast for tens of nanoseconds, so the phase step at the first reference edge was not the one chosen. Probing the logic's outputs showed en_dco, en_bias, en_ldo and every preset-high fine bit going low when supply_good fell at 0.1 ns, and coming back only at the first reference edge.

The cosim wrapper let the logic's outputs through once it had seen the falling edge of supply_good. The reset synchronisers start at Verilator's zero, so their outputs have no falling edge, and the registers behind them take their reset values only on their own domain's first clock edge. Until then every register still held zero, which the preset inversion turned into a low level on each preset-high output.

The wrapper now holds the outputs at their starting levels until the reset has fallen and the reference and, in a preset start, the divider have each had a rising edge. A 20 ns probe of the same deck then kept every enable and code at its preset level and vreg within 0.4 mV.
