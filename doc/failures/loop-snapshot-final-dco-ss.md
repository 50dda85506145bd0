# Loop bench at ss: the final DCO's core ran far below its tuning law

With the final DCO the loop bench stopped at ss in its snapshot. The core's operating point needs true gmin stepping after dynamic gmin stepping fails, and the core then ran at 571 MHz at the code that the tuning deck's law gives for 0.75 GHz (range 5, band 10, fine 118). The bench asked for fine code 545, or 476 with the bias block on through the operating point, and stopped. At the end of the core's 3 us run vreg stood at 1.372 V against the tuning deck's 1.398 V, and the DCO's filtered bias at 0.671 V against ibias_dco's 0.707 V.

Cause: the core held fast_start high for the first 1.5 us after en_bias only. At ss the bias block is still settling then, so the DCO's bias filter (560 kOhm, 10.9 pF, about 6 us) closed on a level 36 mV low and crawled toward ibias_dco from there. In the IP the sequencer holds fast_start until 2.3 us after en_bias (130 cycles of bias wait and 100 of fast start).

Fix: the core now releases fast_start at that same 2.3 us. In `signoff sim signoff/caddis.toml loop --corner ss` the first snapshot ran at 720.6 MHz, two retakes brought it to 749.9 MHz at fine code 189, and the bench ran to its end (tie_pp_ps 77.1 ps, count and correction errors 0, lor flag after 6.76 periods, 30.3 CPU-minutes). The core still starts about 30 MHz below the law at ss, 71 fine codes, which the retakes absorb; the cause of that remaining offset has not been found.
