# PFD input delay remembered the previous divider pulse

The first PFD put a res_high_po and cap_mim_m3_1 RC (about 2.7 ns time constant) and two inverters in front of each flop. The RC node never settles within one divider pulse, so the div delay depended on the width of the pulse before it. In the pfd bench at tt, with 4 ns divider pulses against a 5 ns reference high phase, the div-to-dn delay moved between 1.78 and 2.01 ns, delay_mismatch_ps read -212 and the -100 ps offset gave the wrong sign.

The flops now take ref and div directly, and the 2 ns RC sits behind each flop output. A switch on the flop's inverted output empties the capacitor as soon as the flop is reset, so every rising edge starts from 0 V and the pulse into the RC always lasts until reset. After the change the delay varies by less than 10 ps from cycle to cycle and delay_mismatch_ps is 1.4 (pfd bench, tt).
