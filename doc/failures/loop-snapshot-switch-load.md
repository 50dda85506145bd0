# Closed loop: the snapshot runs the DCO without the output switch's load

The step run restarts the whole IP from a snapshot of the DCO, regulator, bias and divider, and it should start in lock. At tt the snapshot ran at 749.84 MHz at fine code 149 (the previous DCO), but the IP restarted from it with its codes held (no reference edge, so the logic kept its preset outputs) rose to 752.6 MHz within 50 ns and stayed there. The same restart with the switch's input moved off dco_out stayed at 749.8 to 750.1 MHz. The clk_switch's input gates on dco_out therefore move the ring by 2.8 MHz, about ten fine codes, through the output stage that senses the ring's nodes.

With the output switch and buffer in the snapshot's core (200 fF on clk_out, the reference low and supply_good high as before the first reference edge), the first snapshot at tt at fine code 140 ran at 749.73 MHz and needed no retake, and the step run started in lock. At ff, -40 C, however, the core's operating point then failed with the bias block off and with it on, so the snapshot could not start. The core is back to the DCO, regulator, bias and divider, the step run starts about ten fine codes from lock at tt, and its first cycles carry the phase ramp of that offset.

The DCO's frequency should not depend on its load. A buffer between the output stage and dco_out is left for the drawn DCO.

Seen in 120 ns reruns of the step run's deck at tt and in snapshot runs at ss and ff, schematic.
