# Stop pulse too weak at ff 125 C for a 1 ns offset

At ff, 125 C and 1.71 V the pfd bench printed extra_stop_edges = -2 and interval_error_ps = 10965, while every row it fed passed. In the two normal-mode cycles with a 1 ns offset (divider early in one, late in the other) the front end gave a start but no stop, so the TDC line would get no stop in that cycle.

A rerun of the deck with the waveforms saved showed why. The reset NOR took its inputs from up_late_b and dn_late_b, the inputs of the output inverters, so it fired as soon as the later output began to rise. For a 1 ns offset that output reached only 1.49 V and stayed above mid-rail for about 175 ps before the flops cleared, against 285 ps at zero offset. The stop pulse that tdc_front builds from it (up AND dn into about 200 fF of line) then peaked at 0.73 to 0.75 V, below the 0.855 V threshold. At zero and 100 ps offsets the stop peaked at only 1.00 to 1.14 V. The same weakness showed at tt, where the bench missed one stop when its step limit was raised from 5 ps to 20 ps.

In the loop this loses the TDC word whenever the phase error is near 1 ns, which is during acquisition and after a relock.

We put two inverters (M35 to M38) between the NOR and the flops' reset gates, so the clear starts about 170 ps later. Both outputs see the same delay, so delay matching is unchanged, and the longer overlap only widens the stop pulse. The pfd bench now counts a stop only when it reaches 80% of the supply, and the new pfd_stop_edges row holds the count at exactly one stop for each of the ten cycles that need one.

The channel length of the four devices was chosen from three trials at this crossing. Minimum channels left the stop at the 1 ns offsets peaking at 1.03 to 1.06 V, and six of the ten stops short of 80%. Channels of 0.5 um gave a full stop, but a 650 ps overlap and 953 uW in the bench's cells against 824 uW at 0.3 um, because the TDC line runs for as long as start is high. With 0.3 um channels the stop peaks at 1.52 V at the 1 ns offsets and 1.60 V at zero offset.

| Run at ff, 1.71 V, 125 C | Reset delay channels | reset_ps | extra_stop_edges | Stop peak at 1 ns offset | Cells' power |
|---|---|---|---|---|---|
| before | none | 279.7 | -2 (mid-rail count) | 0.73 to 0.75 V | not measured |
| trial | 0.15 um | 315.4 | -6 | 1.03 to 1.06 V | 713 uW |
| trial | 0.5 um | 650.6 | 0 | not measured | 953 uW |
| kept | 0.3 um | 449.1 | 0 | 1.52 V | 824 uW |

The longer overlap also costs power in the tdc bench's normal-mode cycle (tdc_power). At ss, -40 C and ref_duty 0.49 it rose from 0.417 mW to 0.673 mW with 0.5 um channels, and to 0.562 mW with 0.3 um, against 1 mW.

Shown by the pfd bench (schematic) at ff, 1.71 V, 125 C through `signoff sim` on the crossings configuration before the change, by the same deck run alone with the trial channel lengths and the stop's peak measured, and by `make crossings` and the tt, ss and ff corners after it.
