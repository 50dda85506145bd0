# Stop pulse too weak at ff 125 C for a 1 ns offset

At ff, 125 C and 1.71 V the pfd bench printed extra_stop_edges = -2 and interval_error_ps = 10965, while every row it fed passed. In the two normal-mode cycles with a 1 ns offset (divider early in one, late in the other) the front end gave a start but no stop, so the TDC line would get no stop in that cycle.

A rerun of the deck with the waveforms saved showed why. The reset NOR took its inputs from up_late_b and dn_late_b, the inputs of the output inverters, so it fired as soon as the later output began to rise. For a 1 ns offset that output reached only 1.49 V and stayed above mid-rail for about 175 ps before the flops cleared, against 285 ps at zero offset. The stop pulse that tdc_front builds from it (up AND dn into about 200 fF of line) then peaked at 0.73 to 0.75 V, below the 0.855 V threshold. At zero and 100 ps offsets the stop peaked at only 1.00 to 1.14 V. The same weakness showed at tt, where the bench missed one stop when its step limit was raised from 5 ps to 20 ps.

In the loop this loses the TDC word whenever the phase error is near 1 ns, which is during acquisition and after a relock.

We put two inverters with 0.5 um channels (M35 to M38) between the NOR and the flops' reset gates, so the later output now stays high for the NOR delay plus about 250 ps before the clear starts. Both outputs see the same delay, so delay matching is unchanged, and the longer overlap only widens the stop pulse. The pfd bench now counts a stop only when it reaches 80% of the supply, and the new pfd_stop_edges row holds the count at exactly one stop for each of the ten cycles that need one.

| Run | Reset path | reset_ps | extra_stop_edges | interval_error_ps |
|---|---|---|---|---|
| ff, 1.71 V, 125 C, before | NOR only | 279.7 | -2 (mid-rail count) | 10965 |
| ff, 1.71 V, 125 C | NOR and two inverters | RESET_FFHOT | STOP_FFHOT | INTERVAL_FFHOT |

Shown by the pfd bench at ff, 1.71 V, 125 C (schematic), through `signoff sim` on the crossings configuration, before and after the change.
