# Closed loop: the TDC's activity moves the DCO through the bias block

In the step run at tt, in a trial with the duty-loop DCO in the IP, the phase error changed by up to 185 ps a cycle more than the fine code explained, in two bursts about 300 ns apart, and the loop dipped to -2.8 ns after a 1 ns step while the model of the same step stayed within -1.2 ns. A 0.7 us rerun of the step run's deck with the bias lines saved showed why. Once the reference arrives, the TDC measures every cycle, and ibias_tdc falls from 837 mV (its level with the line idle, as in the snapshot) to 819 mV over the run. Meanwhile ibias_dco moves by up to 1.5 mV, and the ring's starving sink follows it. The bursts of extra phase error coincide with ibias_dco at its highest (738.1 to 738.7 mV against 736.8 mV at the start), which is a ring about 1.5% fast.

Two things are wrong. The bias block's DCO output follows the load on its TDC output, and the ring is sensitive enough to its bias that 1.5 mV moves it by about 11 MHz, far more than a fine code. In a locked chip the TDC's average load is steady, but its bias still moves with the size of each measurement, so the coupling turns phase error into frequency error outside the filter. The step run also starts with the TDC idle, so every run from a snapshot shows this settling for its first microsecond.

The bias block needs its DCO output isolated from its TDC output (separate mirrors from the reference branch with enough output resistance, or a filter on ibias_dco), and the snapshot should be taken with the TDC measuring. Neither is done yet, so model_agreement stays unmet (see doc/failures/loop-model-agreement.md).

Seen in the loop bench's step run at tt (schematic) and a rerun of its deck to 0.7 us with ibias_dco, ibias_tdc and the DCO's vstarve saved.
