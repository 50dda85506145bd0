# DCO output duty

The first output stage was a five-transistor comparator on ring1 and ring2 followed by two plain inverters. It gave 60.7% duty at 0.82 GHz. The crossings of ring1 and ring2 were already at 55%, because the starved falling edges are slower than the rising ones, and the mirror load of the comparator pulls up later than it pulls down, which added about 5 points.

We skewed the two restoring inverters (MP12 6 um against MN54 0.42 um, then MP13 and MN55 at 3 um each), which brought the duty near 50% at tt.

With the ring on a shared starving sink the crossings of ring1 and ring2 sit within 2.5 points of 50% (49.6% at ff, -40 C, 50.8% at tt, 25 C, 52.3% at ss, 125 C near 0.8 GHz), but the comparator and the inverters now take off 2 to 4 points, and more at ff than at ss. The skew was moved to 2.7 um against 0.95 um (MP14 and MN59 in the new numbering), which centres tt. With ideal vreg and ibias this gives 50.2% at tt, 51.3% at ss and 47.0% at ff, so the ff corner still misses the 48.5% floor. Trimming cannot close it because the spread between the corners is wider than the 3-point window. A comparator whose rising and falling outputs go through matched paths (two comparators with swapped inputs into a latch, for example) is the next step.

Shown by decks of the DCO alone with ideal vreg and ibias and by the dco testbench (duty_pct).
