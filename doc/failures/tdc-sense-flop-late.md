# Sense flop sampled after its cell had switched

A cell whose mid crossed 0.9 V 78 ps before stop still read 0. The first stage of the sense flop pulls sample_b up through two stacked 0.84 um PMOS, and stop rises over about 200 ps into the 28 flop clocks, so the stacked device on stop was already turning off before sample_b had moved (0.2 V when stop crossed 0.9 V). Together with the first cell's extra delay this cost about one count per phase.

M12 and M13 are now 2 um. A cell now reads 1 when its output crosses 0.9 V before stop does, which is the point at which the count means whole steps. The wider M13 adds load on stop, and the wider M1 of cell 0 adds the same amount on start, so the 95 fF dummy on start in tdc_front still matches (start to stop 5001 ps for a 5 ns phase).

Seen on the tdc bench deck with probes on mid, sample_b and stop, schematic, at tt (1.8 V, 25 C).
