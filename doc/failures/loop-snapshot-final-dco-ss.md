# Loop bench at ss: the final DCO's core runs far below its tuning law

With the final DCO the loop bench stops at ss in its snapshot. The core's operating point needs true gmin stepping after dynamic gmin stepping fails, with the bias block off and with it on, and the core then runs at 571 MHz at the code that the tuning deck's law gives for 0.75 GHz (range 5, band 10, fine 118). The bench asks for fine code 545, or 476 with the bias block on through the operating point, and stops. At the end of the core's 3 us run vreg stood at 1.372 V against the tuning deck's 1.398 V, and the DCO's filtered bias at 0.671 V against ibias_dco's 0.707 V.

The tuning deck holds the DCO's fast_start low and starts the ring from its operating point, while the core holds fast_start high for its first 1.5 us, so the two may leave the filtered bias in different states. The cause is not found yet, and the loop rows at ss stay on the pending list. Seen in two loop bench runs at ss.
