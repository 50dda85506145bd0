# Closed loop: the regulator in the settling run

In the settling run the DCO is behavioural and drew no current from vreg, so the regulator on transistors ran unloaded. Its operating point came out at vreg = 1.80 V, and vreg was still falling through 1.69 V at the end of a 2 us run, 84 mV from where it ended.

The behavioural DCO now draws the ring's current measured by the dco bench, and the settling run starts the bias block and the regulator from the same snapshot as the step run. With the model's frequency following vreg at the measured 743 MHz/V, vreg then wandered between 1.495 and 1.503 V over a 2.6 us run, the model's frequency followed it by several megahertz, and the phase wandered by 500 ps, so the run never settled within 100 ps. The sequencer also raised fast_start while it held the preset codes, which shorted the regulator's reference filter. A preset start no longer raises fast_start, but the wander stayed, so its cause lies in the regulator's response to the DC stand-in for the ring's current and has not been isolated. The behavioural DCO now takes no vreg term. The DCO's supply sensitivity is judged by the dco bench's row and, once built, by the model's supply-jitter row.

A fault of the behavioural blocks showed in the same run. The behavioural divider reads its ratio only once the logic first moves the ratio bits, so a reference held back from the start leaves the divider stuck. The settling run therefore starts its reference as soon as supply_good rises.

Seen on the loop bench's settling run, schematic, at tt.
