# DCO sensitivity to vreg

An unstarved ring moved 935 MHz/V at 0.71 GHz, more than twice the 400 MHz/V budget, because both devices run close to threshold on 1.5 V.

A shared starving tail for all three pull-downs did not help. The ring draws its current in short pulses, so the tail node bounced and the mirror spent most of the cycle in triode. Separate mirror transistors (W = 1 um, L = 0.5 um, mult 104) under each stage starved only the falling edge. This brought the figure down to about 580 MHz/V at 0.75 GHz (743 MHz/V in the testbench of that cut), which still missed the budget.

The ring now runs between vreg and a shared node, vstarve, held by a 3.6 pF MIM capacitor to vreg and pulled down by one long NMOS sink array. The ring's average current is the sink current, and vstarve settles wherever the ring draws exactly that, so a step of vreg moves vstarve with it and the frequency hardly moves while the sink stays in saturation. The ring devices are wide (144 um PMOS, 48 um NMOS per stage) so that the sink keeps about 0.15 V even at ss, -40 C on the top range codes. The dco testbench gives 61 to 157 MHz/V at tt (-40, 25 and 125 C), and most of what is left comes from vdd reaching ibias, because the testbench steps vdd to step vreg.

Shown by the dco testbench at tt (signoff sim, schematic).
