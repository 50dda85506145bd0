# DCO bias filter and its release

The ring moves about 1% for 1 mV on the DCO's bias gate (7.4 MHz at tt, so one fine code is under 80 uV there), and any disturbance on ibias_dco reached the ring unfiltered. The DCO now has R1 (res_high_po, W 0.35 um, L 560 um, 560 kOhm) between its input diode MN14 and the gate of its 8x mirror, and C2 (six 30 um cap_mim_m3_1 units, 10.9 pF) on that gate, a corner near 26 kHz. Its time constant of 6 us would add many microseconds to the start, so two minimum nmos switches short R1, one while fast_start is high and one while en is low. The sequencer turns the bias on, waits 130 reference cycles, raises fast_start for 100 cycles, and starts the DCO as fast_start falls, so R1 is shorted for the whole 2.3 us before the ring starts.

A deck of the bias block and the DCO's bias input (the diode, R1, C2, both switches and the mirror), driven in that order, gives the filtered gate at the release and after it:

| Corner | Error at release | 0.1 us later | Within 100 uV | Within 10 uV |
|---|---|---|---|---|
| tt, 27 C | 0.8 uV | -149 uV | 0.8 us after release | 5.1 us after release |
| ss, -40 C | -118 uV | -216 uV | 1.7 us | 6.6 us |
| ss, 125 C | 10 uV | -118 uV | 0.5 us | 5.8 us |
| ff, -40 C | -15 uV | -159 uV | 0.8 us | 4.3 us |

The gate is within 120 uV of its final level when the switches open. Their charge then adds 100 to 150 uV (up to 0.2% on the ring, a few fine codes), which decays through R1 to 10 uV in 4 to 7 us. That is well under a band step during band search, whose trials count over 64 reference cycles, and it is gone before lock. fast_start is therefore held long enough, and the sequencer needs no change.

Shown by the deck above at each corner, run outside CI (schematic, 30 us transients).
