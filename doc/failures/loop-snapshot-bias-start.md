# Loop snapshot lost its regulator

With the new bias block (start boost that fires on the rising edge of en) and the starved DCO, the loop bench's snapshot of the DCO, regulator, bias and divider found no DCO edges at tt and no usable instant at ff in the clean CI run. The snapshot deck held every enable high through the operating point. From there the bias block drifted away from its running state, so vreg fell from 1.48 V to 0.91 V within 0.5 us (and sat at 0.65 V at 3 us), and the starved ring barely ran. A short run of the same deck with en_bias low through the operating point and raised at 1 ns brought vreg back to 1.47 V by 1.4 us.

The snapshot deck now raises en_bias at 1 ns, as the sequencer does in the IP, and gives en_dco the same 0.5 ns low pulse that the dco bench uses, so the ring starts from a known state rather than from its metastable point.
