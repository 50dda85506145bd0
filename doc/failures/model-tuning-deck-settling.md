# Model bench: tuning points taken while the DCO still settled

The first tuning deck started the ring on an enable edge with the regulator unloaded. vreg then fell by about 110 mV and took over a microsecond to come back, so the deck waited 300 ns, took each point in the last 20 ns of a 30 ns segment, and moved every point to one vreg with a sensitivity taken from a 60 mV supply step at the end. Two things went wrong. The regulator rejects the step, so vreg moved mostly by its own recovery while the frequency moved by the supply's direct effect on the bias and by the last range step's tail: the sensitivity came out at 229 MHz/V at tt and 1821 MHz/V at ff, where the dco bench gives about 113 MHz/V. And a range step disturbs the sink's bias for some tens of nanoseconds (about 17 ns per e-fold at ss), worse for a step down by several codes, so the ranges measured after the jump from range 3 to range 0 read low (range 0 at 0.58 of range 3 at tt, against 0.62 when settled).

In the model bench at ff and N 5.0 (schematic) the inflated sensitivity put the fitted DCO at 1.037 GHz at the reset codes (range 4, band 8, fine 128). At N 5.0 the divider then ran at 207 MHz during the TDC compensation, so the loss-of-reference detector's sample clock (the divider output halved) ran faster than the reference, lor rose again and again, and the sequencer never let compensation finish. With the deck below, the same corner fitted the DCO at 0.970 GHz there and locked. Note that this leaves the detector only 3% of margin at N 5.0 with that DCO.

The deck now starts with the ring enabled at the operating point, so the regulator starts loaded, and a 0.5 ns low pulse on en starts the ring. The first point is taken 70 to 90 ns after that (the start's own tail decays with about 20 ns at ss), band and fine points after 10 ns, and range points 35 to 50 ns after each one-code step: the ranges above the reference follow it upward in the same run, and ranges 0 to 2 run upward in a second run from their own operating point. The sensitivity comes from a second short run from its own operating point with the supply 60 mV higher, compared with the nominal run over the same early window, as the dco bench does. It now reads 66, 13 and 98 MHz/V at tt, ss and ff (model bench at N 7.5, schematic), and every corner locks at N 5.0, 7.5 and 8.0.
