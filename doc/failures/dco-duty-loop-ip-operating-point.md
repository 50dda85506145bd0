# DCO with a duty-correction loop: no operating point in the IP

A reworked DCO with a duty-correction loop in its output stage (the averages of out and out_b, an OTA on one sink unit integrating their difference onto 2 pF, and a trimmed pull-up and pull-down on diff_out), wider fine units (0.74 um) and narrower band units (2.65 um) met every dco row at tt, ss and ff at both temperature ends on its own bench, with the duty at 49.4 to 50.4%. In the loop bench's snapshot deck of the DCO, regulator, bias and divider, which solves its operating point with the bias block off, dynamic gmin stepping failed and true gmin stepping ended on a false solution: the logic's output stages sat at mid-rail, the supply drew 89 mA, and vreg started at 1.71 V and then sank to 0.65 V at tt and 0.57 V at ss, so the snapshot found no usable DCO edges. The same deck with the previous DCO solves in dynamic gmin stepping. A .nodeset on the loop's integrator and averaging nodes did not help, and a supply ramp from 0 V leaves the regulator off, because its reference filter is far slower than the ramp.

The previous DCO stays in the IP until the snapshot deck solves with the new one, and the DCO rows at ss and the duty row stay pending.
