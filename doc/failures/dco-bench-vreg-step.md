# DCO vreg sensitivity read on a moving rail

The testbench stepped vdd by 60 mV with fast_start high for 150 ns and divided the frequency change by the change of vreg. With the starved ring the figure came out at 630 to 670 MHz/V at tt, although a deck of the DCO alone with an ideal vreg gave under 40 MHz/V. In 150 ns vreg had moved only 21 mV of its 50 mV, while the vdd step reached ibias at once (through the bias block and the DCO's own mirror on vdd), so a vdd effect was divided by a third of the vreg step.

The testbench now takes the figure from two short transients after the main run, each from its own operating point, at nominal vdd and at vdd + 60 mV. vreg is then settled in both (a 54 mV step), and the figure includes the supply dependence of ibias as the IP sees it. The DCO's mirror from ibias to the sink gate moved from 1 um to 4 um devices, which cut its share of that dependence from 6.8 to 2.6 MHz for the 60 mV step.

Shown by the dco testbench at tt, -40 C and 125 C, and by decks of the DCO alone with ideal and with the bias block's ibias.
