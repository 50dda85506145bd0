# clk_switch: bypass testbench ran the DCO on a drooping rail

The first bypass testbench with the real DCO enabled it 1 ns into the run, straight after the operating point. The regulator then had to take the DCO load step (about 1.1 mA) and could not recover within the run. At tt, 25 C, band 15 and fine code 248, vreg fell from 1.505 V to 1.278 V at 140 ns and was back at only 1.388 V at 380 ns, so the DCO slid from 0.97 GHz to 0.69 GHz and back up to 0.79 GHz while the switch was being exercised. Waiting for the rail to settle would take over 1.5 us of simulation in every run.

The testbench now starts with a preload resistor on vreg that draws the running DCO current in the operating point and is switched off by a kit NMOS as the DCO starts. The code search refits the preload from the DCO current it measures in each try. With the preload, vreg stays within 2 mV of 1.501 V over the run.

Note that the DCO frequency still falls by about 11% over the first 40 ns with vreg held. Something inside the DCO settles with a time constant near 12 ns after start, most likely the gate line of its starving mirror, so the code search times the DCO from 72 ns on.

Shown by the bypass testbench circuit at tt, 25 C, schematic.
