# Closed loop: the regulator in the settling run

In the settling run the DCO is behavioural and drew no current from vreg, so the regulator on transistors ran unloaded. Its operating point came out at vreg = 1.80 V, and vreg was still falling through 1.69 V at the end of a 2 us run, 84 mV from where it ended.

The behavioural DCO now draws the ring's current measured by the dco bench, and the settling run starts the bias block and the regulator from the same snapshot as the step run. The model's frequency also follows vreg with the sensitivity that the dco bench measured, so a regulator that moved would show in the loop.

A second fault of the behavioural blocks showed in the same run. The behavioural divider reads its ratio only once the logic first moves the ratio bits, so a reference held back from the start leaves the divider stuck. The settling run therefore starts its reference as soon as supply_good rises.

Seen on the loop bench's settling run, schematic, at tt.
