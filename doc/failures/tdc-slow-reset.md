# TDC line reset too slow for the next start

In the first run of the tdc bench, every one of the 28 sense flops read 1 in both phases at every code, so the search ran up toward code 63. The line was slow to reset. With a 2 um pull-up on mid, the falling start edge took about 500 ps a cell, because the starving device still sinks its current while the input falls and the pull-up must also recharge the bank. A new start edge then caught up with the reset and ran into cells that had never gone low. The bench also started with the start net high, so the whole line was set at the DC point.

We widened the mid pull-up to 8 um and the second inverter's PMOS to 3 um, which brings the reset to about 180 ps a cell at code 32, and the bench now starts with phase low so that the line is reset at the DC point.

Seen on the tdc bench, schematic, at tt (1.8 V, 25 C).
