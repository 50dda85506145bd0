# Delay spread breaks the 2 to 8 ns window at the corners

This is open in the first cut. The RC delays follow res_high_po and cap_mim_m3_1 across corners (sheet resistance 277 to 370 ohm/sq, MIM 1.78 to 2.23 fF/um2, plus temperature), so a delay of 2.4 ns at tt becomes about 1.9 ns at ff (-40 C) and 3.2 to 4.2 ns at ss (125 C). The window needs the reference replica between 2.0 and 2.9 ns, a spread of 1.45 at most, while the RC spreads by about 1.8.

In the pfd bench the stop edge in the low-phase measurement comes 1.88 ns after the reference edge at ff, and sign changes at 1.95 ns. At ss the replica's rising and falling delays also drift apart by 0.55 ns (comp_high_ns = 4.43, comp_low_ns = 5.54), because the sensing inverter sees the slow RC edge and its threshold moves. The sum still holds within 34 ps, but a 5.64 ns low phase at 49% duty would overrun the 28-cell line.

A possible fix is a replica of two RC stages of half the delay each, with identical inverters, so that the threshold error of the first stage cancels in the second. That needs two more MOSFETs than the budget allows. Widening the window on the logic side is the other option.
