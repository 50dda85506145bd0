# Noise: the DCO's bias mirror after its filter

The noise budget's first runs gave 42.39 ps rms from 10 kHz to 50 MHz at tt, N 7.5, against the specification's 15 ps, and 39.5 ps of it came from one source: the DCO's own bias mirror (model bench at tt, DCO decks on the schematic, an estimate). At ss the sum was 41.03 ps with 38.4 ps from the same source, and at ff 44.12 ps with 39.75 ps.

The DCO filters its bias on the gate of MN17 (560 kOhm and 10.9 pF, near 26 kHz). Behind the filter the current goes through MN17, the PMOS mirror MP5 and MP6 and the diode MN18, whose gate nbias drives the sink. MN18 has 8 fingers and the sink 80 fixed and up to 147 switched ones (164 at range 4), so the sink carries about 20 times the mirror's current (1.56 mA against 76 uA). Every device of that chain is unfiltered, and its noise current comes out of the sink 20 times larger, which is the same share of the ring's current as it was of the mirror's. The .noise deck shows it directly. With nbias held, the sink's own noise is 43 pA/sqrt(Hz) at 1 MHz. With nbias free it is 241 pA/sqrt(Hz), 1.5e-7 of the sink current, and the ring's frequency follows that current with an exponent of 0.82 (from the range factors of the tuning deck).

| Source at tt, free running | Phase noise at 1 MHz | Jitter in the loop |
|---|---|---|
| bias chain into ibias_dco (MN17, MP5, MP6, MN18 and the bias block behind the filter) | -83.6 dBc/Hz | 39.5 ps |
| the sink alone | -98.5 dBc/Hz | 7.0 ps |
| ring devices, flicker and thermal | -99.3 and -102.8 dBc/Hz | 7.3 and 3.9 ps |
| TDC quantisation, in the loop | | 10.7 ps |

Without the mirror's term the budget sums to 15.4 ps, so the ring, the sink and the loop's quantisation come close to the specification's 15 ps and the mirror is what misses it.

We tried one change on a copy of the DCO's netlist, outside the project's files: a second filter of 560 kOhm and 10.9 pF between nbias and the sink's gates. Only the noise deck ran on it (tt, at the bias points of the model bench's tt run), not the kick and tone run. The chain's noise at 1 MHz fell from 241 to 51 pA/sqrt(Hz), about the sink's own, and the budget from 42.39 to 18.0 ps, with 9.4 ps left from the chain. That is the filter resistor's own noise and the mirror's flicker below the loop's bandwidth, so a filter alone does not reach 15 ps.

The fix belongs in the DCO. The mirror has to carry a share of the sink's current large enough that its own noise is small beside the sink's, and a filter on nbias then has to be quieter than the one tried (a smaller resistor on a larger capacitor). It is not built yet, so jitter stays on the pending list with the figure above, and jitter_stretch, which gates nothing, prints it as missed.
