# DCO fine step too coarse when the search lands on a high band

The fine step at the 0.75 GHz setting depends on which band the search picks. The range search keeps the highest range code whose band 8 is at or below the target, so band 8 sits anywhere from 0 to one range step (10 to 26%) below 0.75 GHz, and the band search then lands between band 8 and band 15. Less band capacitance is switched in at the high bands, so the fixed fine bank is a larger share of the node and one code moves the frequency further. At ss, 125 C the search picked band 14 and the step was 0.73 MHz, and at ss, -40 C it picked band 8 and the step was 0.33 MHz.

The fine unit is already the smallest nfet, so the step can only come down by adding node capacitance and current, at the cost of headroom for the sink at ss and -40 C, or by a band bank that keeps band 8 nearer the target after the range search. Neither is done yet.

The fine and band banks were later resized together for the fine span at ss, -40 C (doc/failures/dco-fine-span-slow-cold.md). With fine units of 0.6 um and band units of 2.3 um the step reads 0.36 and 0.37 MHz at tt, -40 and 125 C, within the 0.6 MHz that applies at tt, and 0.21 to 0.53 MHz at ss and ff.

Shown by the dco testbench at ss, -40 C and 125 C (signoff sim, schematic).
