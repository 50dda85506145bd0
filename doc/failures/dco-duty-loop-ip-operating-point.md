# DCO with a duty-correction loop: the operating point in the IP

A reworked DCO with a duty-correction loop in its output stage (the averages of out and out_b, an OTA on one sink unit integrating their difference onto 2 pF, and a trimmed pull-up and pull-down on diff_out), wider fine units (0.74 um) and narrower band units (2.65 um) met every dco row at tt, ss and ff at both temperature ends on its own bench, with the duty at 49.4 to 50.4%. In the loop bench's snapshot deck of the DCO, regulator, bias and divider, which solves its operating point with the bias block off, dynamic gmin stepping failed and true gmin stepping ended on a false solution: the logic's output stages sat at mid-rail, the supply drew 89 mA, and vreg started at 1.71 V and then sank to 0.65 V at tt and 0.57 V at ss, so the snapshot found no usable DCO edges. The fallback with the bias block on from the start failed the same way at tt with the bench's codes. A .nodeset on the loop's integrator and averaging nodes did not help, and a supply ramp from 0 V leaves the regulator off, because its reference filter is far slower than the ramp.

## Cause

With the bias block off, the DCO's sink carries no current and the duty loop's OTA has no tail current. The three ring nodes and the loop's integrator (correction) are then set only by leakage, and the integrator closes a loop of very high gain through the output stage at nanoampere currents. Newton finds no such point, and the false solution is an artefact of gmin stepping, because every output stage that sat at mid-rail is driven by a source at a rail. The point is only just out of reach: at ff the same deck also fails with the duty loop left out, and the nmos of the first output inverter (0.95 or 1.2 um wide) decides whether it converges.

It is not a second state of the circuit. The duty loop has no path with positive feedback. With the integrator at either rail the trim devices force diff_out, the averages move apart, and the OTA drives the integrator back. Two restarts of the tt snapshot with the integrator moved from 0.90 V to 0.3 V and to 1.6 V came back within 0.3 us to 0.897 V, with vreg unmoved and the ring running at 0.74 to 0.75 GHz throughout. The duty was 29 to 55% in the first 50 ns and 49.9 to 50.0% after 0.5 us (0.85 CPU-minutes each). The cell therefore stays as it is.

## Fix

The first snapshot run holds the three ring nodes and the integrator at mid-rail with an .ic card through its operating point only, so ngspice solves the rest consistently and releases them at the first time step. The bias block then starts at 1 ns and en_dco pulses as before. The operating point check that picks the start now runs one transient step, because ngspice's op ignores .ic. Retakes restart from the snapshot's own card, as before.

With this the operating point converges in dynamic gmin stepping with the bias block off at tt, ss and ff. The snapshot (loop bench's lock_snapshot, schematic, with the block figures measured at the corner) runs at:

| Corner | GHz | vreg (V) | Fine code | Tries | CPU-minutes |
|---|---|---|---|---|---|
| tt, 25 C | 0.7502 | 1.483 | 126 | 2 | 4.9 |
| ss, 125 C | 0.7489 | 1.408 | 147 | 3 | 5.5 |
| ff, -40 C | 0.7506 | 1.557 | 116 | 2 | 5.1 |

Over the last 80 ns of each snapshot the output's duty is 49.96% at tt, 50.27% at ss and 49.76% at ff, and the supply draws 2.5 to 2.6 mA. The integrator sits at 0.898, 0.932 and 0.453 V, so at ff it has moved well away from the level it was held at.

The loop bench at tt (schematic, 25 C) then ran to its end. Its settling run settled 1.73 us into 3.6 us with tie_pp_ps at 31.8 ps, and its step run from the snapshot counted no count errors and no correction sign errors, for 47.7 CPU-minutes over two processes.

## Still out of the IP

The start card and this cell were never landed, so the IP's netlists do not carry them, and the DCO now has an open-loop output stage instead (doc/failures/dco-output-duty.md). With the output switch added to the snapshot's core, the same DCO gave snapshots at 750.03 MHz at tt, 750.14 MHz at ss and 750.00 MHz at ff, the model bench locked with it at ss (N 7.5) and ff (N 5.0) with fits within 0.38%, and the loop bench at tt settled 1.73 us into its run with tie_pp_ps 31.5 ps and no count or sign errors (55.2 CPU-minutes on a loaded machine). The bypass bench at ss, 125 C, however, gave a shortest output phase of 378.8 ps against 560, because it starts the DCO fresh and measures its duty 89 ns later, long before the duty loop settles (34.7% there). The bench must let the loop settle, or start the integrator at its running level, before this DCO can replace the present one.
