# Closed loop: the model's phase step started from a stale PFD state

The loop bench runs its step run's 1 ns phase step on the model too. The first model runs did not follow the step at all.

The loop's behavioural TDC in model/blocks.spice had been written for the first bring-up and was never updated for the registered TDC word and the compensation mode. It now wraps the model bench's own TDC and PFD from model/loop_model.spice, with the trimmed step at every code, so the loop bench and the model bench share one model.

With that in place the fine code still ran the wrong way. The behavioural divider gives its first edge within a nanosecond of the start, while supply_good is still low. The PFD took that edge as a divider edge with no reference edge before it, held dn high, and from then on paired each reference edge with the divider edge of the cycle before. The loop read a 9 ns lead instead of a 1 ns lag. The same early edge also counted as the logic's first divider edge, so the logic released its outputs at the reference edge and the divider loaded the logic's reset ratio of 0. The divider model now takes mid_cycle=1 in this run, which starts its count at 8 as a divider restarted in the middle of its cycle, so that its first edge comes eight DCO cycles in and the reference's edge can be placed 1 ns before it, as in the step run.

Seen in the model step run at tt, model.
