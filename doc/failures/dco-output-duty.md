# DCO output duty

The first output stage was a five-transistor comparator on ring1 and ring2 followed by two plain inverters. It gave 60.7% duty at 0.82 GHz. The crossings of ring1 and ring2 were already at 55%, because the starved falling edges are slower than the rising ones, and the mirror load of the comparator pulls up later than it pulls down, which added about 5 points.

We skewed the two restoring inverters (MP12 6 um against MN54 0.42 um, then MP13 and MN55 at 3 um each), which brings the duty near 50% at tt. The trim depends on the balance of the NMOS and PMOS, so the sf and fs runs must check it.

Shown by the dco testbench (duty_pct) at tt, 25 C.
