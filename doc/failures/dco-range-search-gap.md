# DCO range search left the target out of reach

At ff, 125 C the range search (band 8, fine 128, keep the highest range code whose band 8 is at or below 0.75 GHz) chose range 0, because band 8 of range 1 was already above the target. Band 15 of range 0 at fine 255 reached only 0.74998 GHz, so no band of the chosen range held 0.75 GHz and the testbench stopped. The search only works if band 15 of every range code reaches past band 8 of the next one, and with the first range step at 26% of the current the band bank (2 um units) spanned too little above band 8.

The band units grew from 2 um to 2.8 um (about twice the capacitance), and their switches with them. With ideal vreg and ibias at ff, 125 C, band 15 of range 0 now reaches 0.690 GHz against 0.629 GHz for band 8 of range 1, and the lowest setting falls from 0.481 to 0.404 GHz. Band 8 also sits lower in the node capacitance, which brings the fine step down there.

Shown by the dco testbench at ff, 125 C (signoff sim, schematic) and by a deck of the DCO alone with ideal vreg and ibias.
