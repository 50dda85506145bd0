# NMOS passes in tdc_front stalled the line at ss -40 C

The phase and mode selects in tdc_front were NMOS passes with a weak keeper behind each. A pass only brings start_b and stop_b up to about vdd less an NMOS threshold with body effect, about 0.85 V at ss, 1.71 V and -40 C, which is at the threshold of the output inverters, and the keepers only help once the output has flipped. In the tdc bench at ss -40 C the line never ran in the high phase, every sense flop read 1 and the tap crossings were missing. Earlier runs at ss were only made at 125 C, where the thresholds are lower.

Every pass is now a transmission gate, with a PMOS of the same width beside each NMOS on the opposite phase or comp signal, so both levels pass whole at every corner.

Seen on the tdc bench, schematic, at ss (1.71 V, -40 C, ref_duty 0.51).
