# Noise: a slow filter on the DCO mirror's gate moved the snapshot by 57 MHz

We tried a quieter DCO bias chain for the jitter row. MN18 went from 8 to 48 sink units and MP6 to six times MP5, so that the sink carries 3.4 times the mirror's current instead of 20, and MP6's gate got its own filter, 560 kOhm with a 38 pF PMOS capacitor to vdd (about 21 us), shorted by two nfet switches while fast_start is high or en is low. In the model bench at N 7.5 (schematic, outside CI, estimates) the budget fell from 42.39 to 20.43 ps rms at tt, 19.08 at ss and 23.32 at ff, and the supply tone from 239.7 to 97.0 ps pp at tt, with the DCO's own vdd pin down from 63.5 to 3.4 ps. The drawn DCO passed drc, lvs and pex with it (111,422 um2).

The clean-clone CI run of that change failed in the loop bench. At tt the snapshot's core ran at 721.1 MHz at fine code 120 after its 3 us run, where the tuning law puts about 756 MHz, and then at 751.5, 760.4 and 778.1 MHz in the three retakes at fine codes 59, 53 and 66. The frequency rose with time whichever way the code moved, so the bench gave up after four tries. At ss its aim left the fine range (code 425).

The cause is the new filter's time constant. The core starts with the bias block off, and the nfet switches pass MP6's gate level (about 1 V) with little overdrive, so 38 pF does not settle in the 2.3 us of fast_start. After fast_start falls, what is left settles through 560 kOhm over tens of microseconds, and the ring follows it by several percent. The IP's own sequence drops fast_start at the same point, so a loop would see the same drift. The block decks of the fits start from a DC operating point and never see it.

We took the change out, so the jitter and supply_jitter rows keep the figures of the DCO before it. A filter on the mirror needs a switch that settles the gate within fast_start at every corner (a pfet or a transmission gate, sized for the capacitor), or a shorter time constant with the mirror's share raised further, and the loop bench's snapshot at tt has to be run before the change lands.
