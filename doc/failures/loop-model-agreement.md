# Closed loop: the model does not follow the transistors' phase step

The loop bench compares the phase error at each of the first 100 reference edges of its step run (every block on transistors, restarted in lock, reference 1 ns early) with the model's run of the same step, and model_agreement asks for at most 20% of the step. The first comparisons read 148 to 290%. They started the two runs from different states, so the comparison was mended before any circuit cause was looked for.

## The comparison as it was

- The model was fitted to the frequency of the snapshot's core, which lacks the output switch, while the IP restarts at its own frequency. The model now runs at the frequency of an IP probe, a restart of every block on transistors with no reference edge, measured over its second half.
- The snapshot may sit three fine codes from 0.75 GHz. The model and the designed response now take the IP's own offset, so all three start alike.
- The transistor TDC reads (|error| - offset) / step, and the model never saw the offset. The line deck now fits it from three normal-mode words (142 ps at tt) and the model's TDC carries it.
- The loop bench's behavioural DCO was a trapezoid-integrated quadrature oscillator, and the model's integrates phase. Every loop run now uses the phase-integrating one.
- The divider's first cycle runs at the preset ratio 8, so the loop sees 1.667 ns from edge 1 on. Every figure is now divided by that step.
- The snapshot's core carried one diode on ibias_tdc, where the line has about 27 pF of tail gates. It now carries the line's whole load.
- There was no designed response. The bench now prints it beside both runs, with design_error_pct for each.

## What the runs show

In a loop bench run at tt outside CI, with the DCO before its bias filter, the snapshot took four tries to land at fine code 150, and the IP probe ran at 755.34 MHz, 5.3 MHz above 0.75 GHz. The probe's own frequency rose from 750.7 to 758.4 MHz over its first 40 ns and settled near 755 MHz, so the IP is not at rest when it restarts.

| Comparison over 100 cycles, divided by 1.667 ns | tt |
|---|---|
| model_error_pct, transistors against the model | 137% |
| design_error_pct, transistors against the design | 74% |
| model_design_error_pct, model against the design | 65% |

The transistor run undershoots to -2.53 ns at cycle 40, where the design reaches -1.37 ns, then swings back to -0.03 ns at cycle 75 and down again to -1.2 ns at cycle 88. The step run's table of the DCO's frequency in each cycle against the one its fine code gives (the probe's frequency plus 0.293 MHz a code) shows why: in the first three cycles, with the code still at 150, the DCO ran 2.8 to 3.4 MHz below the probe, and over the run it departed from its code's frequency by -12.7 to +8.0 MHz. A fit of the DCO's frequency to a first-order lag of its code explains none of it (4.5 MHz rms left over), so the ring is moved by something outside the loop, which is the bias coupling that the TDC's activity causes (doc/failures/loop-tdc-activity-moves-dco.md).

The model departs from the design too. Its response matches the linear loop within 7% only with 70% of the designed gain and a 7.0 MHz offset in place of 5.3 MHz, so part of the model's own departure is in the model and not in the transistors.

## Attempts after the comparison was mended

Each attempt reran the model's step run against the same transistor step run at tt.

1. The model's DCO with a linear fine law in place of the fine bits' measured weights: 136% (model against the design 62%).
2. The model's TDC without the line's offset: 126% (55%).
3. The final DCO, with its bias filtered from the TDC's activity, in the whole loop bench at tt: see below.

The row stays unmet. The next steps are to find the model's missing 30% of loop gain (the fine bits' weights near the lock code, and the TDC's count at small errors) and to restart the IP closer to rest, with the switch's load in the snapshot's core.
