# Stop pulse too weak at ff 125 C for a 1 ns offset

At ff, 125 C and 1.71 V the pfd bench printed extra_stop_edges = -2 and interval_error_ps = 10965, while every row it feeds passed. In the two normal-mode cycles with a 1 ns offset (divider early in one, late in the other) the front end gave a start but no stop, so the TDC line would get no stop in that cycle.

A rerun of the deck with the waveforms saved shows why. For a 1 ns offset the later PFD output rises to only 1.49 V and stays above mid-rail for about 175 ps before the reset clears both outputs, against 285 ps at zero offset. The stop pulse that tdc_front builds from it then peaks at 0.73 to 0.75 V, below the 0.855 V threshold. At zero and 100 ps offsets the stop peaks at 1.00 to 1.14 V, so it does cross, but with little margin.

In the loop this loses the TDC word whenever the phase error is near 1 ns, which is during acquisition and after a relock, at hot fast silicon and low supply. A longer reset delay in the PFD, or a stop that tdc_front latches rather than passes on as a pulse, would fix it. No circuit was changed here. The rows that this bench feeds (pfd_reset at zero offset, the output window over the stops that did arrive) do not see a missing stop, so the case is listed rather than met.

Shown by the pfd bench at ff, 1.71 V, 125 C (schematic), and by a rerun of the same deck with ref, div, up, dn, start, stop and sign saved.
