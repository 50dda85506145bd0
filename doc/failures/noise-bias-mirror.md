# Noise: the DCO's bias mirror after its filter

The noise budget's first runs gave 42.39 ps rms from 10 kHz to 50 MHz at tt, N 7.5, against the specification's 15 ps, and 39.5 ps of it came from one source: the DCO's own bias mirror (model bench at tt, DCO decks on the schematic, an estimate). At ss the sum was 41.03 ps with 38.4 ps from the same source, and at ff 44.12 ps with 39.75 ps.

## Cause

The DCO filters its bias on the gate of MN17 (560 kOhm and 10.9 pF, near 26 kHz). Behind that filter the current went through MN17, the PMOS mirror MP5 and MP6 and the diode MN18, whose gate nbias drives the sink. MN18 had 8 sink units and the sink has 80 fixed and up to 147 switched ones (164 at range 4), so the sink carried about 20 times the mirror's current (1.56 mA against 76 uA). No device of that chain was filtered, and its noise current came out of the sink 20 times larger. With nbias held, the sink's own noise is 42 pA/sqrt(Hz) at 1 MHz. With nbias free it was 240 pA/sqrt(Hz), and the ring's frequency follows the sink current with an exponent of 0.82.

The noise deck's chain copy (ring held at 0 V, vstarve held, tt, range 4) splits that figure by device at 1 MHz:

| Device | Noise at the sink, 1 MHz |
|---|---|
| MN18, the diode on nbias (flicker and thermal about equal) | 191 pA/sqrt(Hz) |
| MN17, the mirror's input (mostly thermal) | 113 pA/sqrt(Hz) |
| MP6 and MP5 | 50 and 49 pA/sqrt(Hz) |
| R1, the first filter's resistor | 32 pA/sqrt(Hz) |
| every device of the chain and the sink | 240 pA/sqrt(Hz) |

MN18 has the sink's own unit at the sink's own current density, so its share of the noise is the square root of the current ratio, about 4.5 times the sink's. A filter anywhere ahead of MN18 does nothing for its noise.

## Fix

MN18 now has 48 sink units and MP6 is six times MP5, so the mirror's output carries 456 uA and the sink about 3.4 times that. MP6's gate is filtered on its own node (boost_filtered): R2 (560 kOhm, as R1) from MP5's diode, and MP32, a PMOS capacitor of 48 fingers of 24 um by 4 um (about 38 pF, a corner near 7 kHz) to vdd, so the gate follows the supply above the corner. Two minimum NMOS switches short R2, MN82 while fast_start is high and MN83 while en is low, in the same way as MN15 and MN16 short R1. MN17 and MP5 are then behind a filter, and MN18 and MP6 carry six times the current, which cuts their noise against that current by about 2.4 times.

We did not put the filter between MN18 and the sink's gates, which was the first idea. A range step kicks nbias by about 0.5 pC (a segment's channel leaving triode), and the time integral of the kick grows with the resistance that nbias sees. By that estimate (not a run), behind even 10 kOhm a range step would move the count of a 64-cycle band search trial by some percent, against a settle of 80 ns in the logic. MN18 alone still holds nbias, now with six times its conductance, and the range-step deck was not run again.

The mirror's extra 380 uA costs about 0.7 mW on vdd (operating point of the DCO with its bias and regulator at tt, 1.21 mA against 0.82 mA into its vdd pin). The IP's power at tt was 14.05 mW of 16 before the change, so about 14.8 mW is expected. The loop bench that prints power_mw has not been run on the new DCO.

## Release of the new filter

A transient of the DCO with its bias block and regulator at tt (range 4, band 7, fine 132, schematic, 4 us, run outside CI, 4.5 CPU-minutes) holds fast_start high and en low for 1 us and then starts the ring. 0.1 us after the release boost_filtered sits 98 uV below MP5's diode, and 2.5 us later 67 uV below (the operating point puts the two within 0.5 uV). That is about 0.04% on the ring, under one fine code. Over the same windows the ring's frequency follows the regulator's recovery from the start, and it stays within 0.04% of the earlier DCO's in the same deck (0.74507 against 0.74482 GHz at 2.5 us). The sequencer needs no change.

## Attempts

Each attempt ran the noise deck's chain and sink copies at tt on a copy of the DCO netlist (about 3 CPU-seconds each). The chain figure is the sink's current noise with nbias free, and 42.4 pA/sqrt(Hz) of it is the sink's own.

| Attempt | Chain at 100 kHz | Chain at 1 MHz |
|---|---|---|
| before the change | 585 pA/sqrt(Hz) | 240 pA/sqrt(Hz) |
| MP6's gate filtered, mirror share unchanged | 405 | 203 |
| mirror share four times (MN18 32 units, MP6 four times MP5), no filter | 477 | 168 |
| share four times and MP6's gate filtered | 221 | 108 |
| share six times and MP6's gate filtered (kept, with a 38 pF capacitor) | 190 | 92 |
| share eight times and MP6's gate filtered | 171 | 82 |

Eight times would save about 1 ps more for another 0.27 mW, so we kept six. In the kept DCO the chain at 1 MHz is MN18 (78 pA/sqrt(Hz)), the sink's fixed part and range segment (30 each), MP6 (20) and R2 (5). At 100 kHz R2 gives 52 pA/sqrt(Hz) beside MN18's 158.

The model bench at tt, N 7.5 (`signoff sim signoff/caddis.toml model --corner tt --at n_target=7.5`, schematic, an estimate) gave these budgets:

| Run | Bias chain into ibias_dco | jitter_rms_ps |
|---|---|---|
| before the change | 39.52 ps | 42.39 ps |
| share six times, MP6's gate filtered with 80 fingers of 16 um by 4 um (42 pF) | 13.32 ps | 20.43 ps |
| the kept DCO, 48 fingers of 24 um by 4 um (38 pF) | 13.34 ps | 20.43 ps |

The estimate still misses 15 ps, so jitter stays on the pending list. What is left of the chain is MN18's own noise, which only a larger share of the sink's current can lower, and the power leaves little room for that. The ring's flicker, the sink and the TDC's quantisation make up the rest. At ss and ff the same bench on the kept DCO gave 19.08 and 23.32 ps, with 13.01 and 13.69 ps from the chain (41.03 and 44.12 ps before).
