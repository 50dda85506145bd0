# Detailed routing stuck at the core's edge

One flow run left 20 met3 spacing violations that detailed routing could not clear in its stubborn-tile iterations. Every one was between VDD and a pin on met3 at the die's right edge (reg_addr, reg_wdata, fine, and two nets beside them), at x = 354.5 um, where the core ended at 354.66 um and the die at 355.8 um. The pins and the supply's shapes at the core's edge were only about 1 um apart.

We set CORE_MARGIN to 4 um. The next runs finished detailed routing with no violation.
