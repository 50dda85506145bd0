# DCO range step disturbs the sink bias for 100 ns

In the first runs of the range trim, band 0 read higher than band 1 at every range code, and the bands after it settled towards their real values over about 120 ns (band 0 of range 2 read 0.549 GHz against about 0.512 GHz). Switching a range segment moves its drain from near 0 V to vstarve, and the gate-drain capacitance of 140 sink units kicks their shared gate. That gate carried about 14 pF and was held only by the diode at 10 uA, so it took about 40 ns per e-fold to recover. The bias block's output was disturbed as well.

The sink gate (nbias) is now driven by a diode of 8 sink units at 80 uA, fed from ibias through an 8x mirror, so the kick lands on a node with 8 times the conductance and stays away from the bias block. Its mirror devices are 4 um long so that vdd does not reach the sink current through them. A range step now settles within about 40 ns, which the logic's 64-cycle trials cover many times over. The testbench waits 40 ns after every range change before it measures.

Shown by the dco testbench at tt, 25 C and by a range-step deck of the DCO alone with ideal ibias.
