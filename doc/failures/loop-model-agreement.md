# Closed loop: the model does not follow the transistors' phase step

The loop bench compares the phase error at each of the first 100 reference edges of its step run (every block on transistors, restarted in lock, reference 1 ns early) with the model's run of the same step, and model_agreement asks for at most 20% of the step. At tt the largest difference was 267% with the output switch in the snapshot's core (see attempt 2). Both runs set the same fine codes for the first seven cycles (140, 140, 140, 140, 141, 157, 163), yet the transistor run falls behind the model from the first cycle on, by 560 ps at cycle 8, with the same codes. It then runs ahead, falls to -3.3 ns around cycle 45 and swings back to +0.8 ns by cycle 100, while the model settles slowly from -1.2 ns.

Three attempts on the way, each at tt:

1. The first model runs used the loop's old behavioural TDC and a divider that gave an edge while supply_good was low, and the model's loop ran away (doc/failures/loop-model-step-start.md). With the model bench's own TDC and PFD and a divider started mid-cycle, the model follows the step: 290%.
2. The snapshot's core lacks the output switch's load on dco_out, so the step run starts ten fine codes from lock (doc/failures/loop-snapshot-switch-load.md). With the switch in the core: 267%. That core's operating point failed at ff, so the loop bench keeps the core without the switch, and its figure at tt is the 290% of the first attempt.
3. A trial with the duty-loop DCO in the IP (doc/failures/dco-duty-loop-ip-operating-point.md): 182%, with the same shape. On that DCO the response to a fine code step was measured on its own (16 codes up and down at 0.66 GHz, tt). It settles with a lag of 1.3 to 6 ns and no phase kick, which at a 1 MHz loop bandwidth costs under 2 degrees of margin and does not explain the difference. The TDC read the same count for either sign (count = (|error| - 0.2 ns) / 199 ps from 0.6 to 4 ns at PVT_CAP 32, coarse 2), so the transistor TDC has a dead zone of about one step that the model's lacks, which does not explain it either.

The cause found is the bias block: once the TDC measures every cycle, ibias_tdc settles 18 mV lower over the run and ibias_dco moves with it by up to 1.5 mV, which moves the ring by up to about 1.5% outside the loop's control (doc/failures/loop-tdc-activity-moves-dco.md, seen in the trial). The model has no such path. The row stays unmet until the bias block isolates the DCO's output from the TDC's.
