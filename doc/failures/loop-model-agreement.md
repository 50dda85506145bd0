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

Loop bench runs outside CI, schematic, measured the mended comparison: at tt with the DCO before its bias filter, and at tt and ff with the final DCO. At ss the bench stops in its snapshot with the final DCO (doc/failures/loop-snapshot-final-dco-ss.md).

| Over 100 cycles, divided by 1.667 ns | earlier DCO, tt | final DCO, tt | final DCO, ff |
|---|---|---|---|
| model_error_pct, transistors against the model | 137% | 65.7% | 58.6% |
| design_error_pct, transistors against the design | 74% | 50.8% | 88.9% |
| model_design_error_pct, model against the design | 65% | 61.0% | 42.5% |
| IP probe against 0.75 GHz | +5.3 MHz, still moving 8 MHz after the restart | -0.11 MHz, steady after 12 ns | -2.6 MHz |
| the DCO's departure from its code's frequency in the step run | -12.7 to +8.0 MHz | -8.8 to +0.6 MHz | up to 9.0 MHz |

With the earlier DCO the IP was not at rest when it restarted, and the TDC's activity moved its bias (doc/failures/loop-tdc-activity-moves-dco.md). With the final DCO the probe runs steady at the lock code and ibias_dco holds within 1.2 mV through the step run, yet once the reference starts the DCO still slows by 3.5 MHz within three cycles at an unchanged fine code, while ibias_tdc falls by 26 mV over the run and the DCO's starved rail rises by 0.8 mV. The path from the TDC's activity to the ring is not found yet. These figures are in the step run's `frequencies.txt`.

The model departs from the design about as much as the transistors do. With the final DCO, the model and the transistors both end near -1.2 to -1.3 ns at cycle 100, where the design returns to -0.3 ns, and the model's response matches the linear loop within 10% only with half the designed gains and a 2.5 MHz offset. So the larger part of what is left is common to the model and the transistors (the logic, the modulator's cancellation or the TDC's count at small errors), and the smaller part is the transistors' slower start.

## Attempts after the comparison was mended

1. The model's DCO with a linear fine law in place of the fine bits' measured weights, against the earlier DCO's step run: 136% (model against the design 62%).
2. The model's TDC without the line's offset, against the same run: 126% (55%).
3. The final DCO, whose bias is filtered from the TDC's activity, in the whole loop bench at tt: 65.7%.

Against the final DCO's step run the same two model variants gave 65.8% (linear fine law, model against the design 54.6%) and 74.5% (no TDC offset, 58.8%), so neither the fine bits' weights nor the offset holds the model away from the transistors.

The row stays unmet. The next step is the tail that the model and the transistors share: a run of the model with the cancellation off, and one with an ideal TDC, would show which of them holds the loop at -1.2 ns.
