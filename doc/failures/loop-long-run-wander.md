# Closed loop: the long transistor run does not settle

`make loop-long` runs every block on transistors from a snapshot of the DCO, regulator, bias and divider taken at 3 us, with the fine code 16 codes below the code that runs the core at 0.75 GHz (62 against 78 at tt) and a 1.5 ns phase step at the first reference edge, for 2.6 us. The loop pulls in, but the output's time error, averaged over each reference cycle, then wanders by about 1.5 ns either way over the rest of the run while the fine code moves between 46 and 79. It never stays within 100 ps of its final value, so the run prints no time error figure. vreg stays between 1.496 and 1.501 V.

The cause has not been isolated. Two things seen in other runs point at the supply path. The settling run, whose behavioural DCO followed vreg at the measured 743 MHz/V, wandered the same way by 500 ps, and it settled once its model took no vreg term. The DCO's sensitivity to vreg is nearly twice its 400 MHz/V budget (dco_supply_sensitivity), so the 5 mV that vreg moves here is worth about 4 MHz.

Seen on the loop_long bench (python3 -m caddis.loop long), schematic, at tt: 22.7 CPU-minutes for the 2.6 us run and 33.7 for the whole bench, one thread.
