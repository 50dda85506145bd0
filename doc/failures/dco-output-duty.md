# DCO output duty

The output stage turns the crossings of ring1 and ring2 into a clock on vdd. The first stage was one five-transistor comparator followed by two skewed inverters. Its rising output went through the comparator's mirror and its falling output did not, so the stage took 2 to 4 points off the ring's duty, more at ff than at ss. With the skew set for tt the duty near 0.8 GHz was 45.3% at ff, -40 C, 44.1% at ff, 125 C, 47.7% at tt, 125 C and 53.4% at ss, -40 C, and no skew fits a 3-point window across that spread.

The stage now has two equal comparators with swapped inputs. The first compares ring1 with ring2 and the second ring2 with ring1, and each output falls through its mirror when its comparison flips. Those two falling edges set and reset a NAND latch, so the rising and the falling output both come from the same kind of edge in the same kind of circuit, and the stage needs no settling. When en is low both comparator outputs are pulled low, which holds the latch's outputs and out high.

## Attempts

The duty figures below are near 0.8 GHz, from decks of the DCO with the bias block, the regulator, the first divider cell and the switch at a fixed setting (outside CI), except where the dco bench is named.

1. Two nmos-input comparators into the latch. At ss, -40 C the nmos pairs, whose gates sit near half of a 1.43 V vreg at the crossings, barely conducted, both comparator outputs stayed high together for part of each cycle, and the latch held out high: about 60%. At tt, 125 C the duty was 53.7%.
2. Two pmos-input comparators. At tt, 125 C one latch input fell 170 ps after its crossing and the other 54 ps after its own, which gave 56.3% there and 59% at ss, -40 C. We take this to come from the two kinds of crossing sitting at different common-mode levels (a fast rising node meets a slow falling one higher up than the other way round), where a single pair type is fast at one and slow at the other.
3. Two self-biased complementary comparators. They need both thresholds within 1.71 V and stalled at ss, -40 C (57 to 72%), and gave 44.5% at tt, 125 C.
4. Each comparator with both an nmos pair and a pmos pair on the same output, so that one of them is strong at either crossing. This is the present stage. Variants of it moved the duty at ss, -40 C much more than at ff, 125 C: pmos pairs of 8 um gave 46.5% and 52.0%, nmos pairs of 4 um 51.5% and 54.5%, a 2.2 um final pmos 46.8% and 50.8%, against 49.4% and 52.3% for the present sizes. A dummy load on ring3 equal to the comparators' gates moved it by under 0.5 point.

## What is left

The stage now follows the ring's own crossings closely, and those move with temperature. The time that ring1 spends above ring2 is 47 to 48% of the period at -40 C and 52.5 to 53% at 125 C near 0.8 GHz, probably because the unstarved pull-ups weaken when hot while the starving current stays flat. The stage takes about 2 points off at -40 C and adds about 0.5 at 125 C, so the dco bench reads 50.6 to 51.3% at -40 C and 52.2 to 53.2% at 125 C (see the README for each corner). Every knob tried on the stage moves the slow cold corner more than the fast hot one, so the hot corners stay 0.7 to 1.7 points over the 51.5% limit and dco_duty stays pending. A fix has to act on the ring's crossing duty over temperature, or correct the duty in a loop that is settled before the clock is used.

Shown by the dco bench at tt, ss and ff at -40 and 125 C (signoff sim, schematic), and the decks above.
