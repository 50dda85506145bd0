# Closed loop: the snapshot ran the DCO without the output switch's load

The step run restarts the whole IP from a snapshot of the DCO, regulator, bias and divider, and it should start in lock. At tt the snapshot ran at 749.84 MHz at fine code 149 (the previous DCO), but the IP restarted from it with its codes held (no reference edge, so the logic kept its preset outputs) rose to 752.6 MHz within 50 ns and stayed there. The same restart with the switch's input moved off dco_out stayed at 749.8 to 750.1 MHz. The clk_switch's input gates on dco_out therefore move the ring by 2.8 MHz, about ten fine codes, through the output stage that senses the ring's nodes.

The snapshot's core now holds the output switch and the buffer, with 200 fF on clk_out, the reference low and supply_good high as before the first reference edge. At tt the first snapshot at fine code 140 (previous DCO) ran at 749.73 MHz, so no retake was needed. The snapshot costs about 6 CPU-minutes instead of 4, because the switch and buffer toggle at the DCO's rate, but the retake is saved.

The DCO's frequency should not depend on its load. A buffer between the output stage and dco_out is left for the drawn DCO.

Seen in 120 ns reruns of the step run's deck at tt, schematic.
