# ibias_tdc settling into the TDC's gate load

With the TDC's reference diode and 28 starving tails (about 23 pF of gate) on ibias_tdc, the block without a boost reached 1% of its final tail current only 1.96 us after en at tt, and 2.17 us at ss. Two parts add up. The 10 uA output has to slew 23 pF to about 0.84 V, and the last part then settles with the diode's own time constant, roughly 250 ns here, so the 1% band comes late. The first bias bench had timed the current into a small diode, which settles in 0.2 us and hid both.

We added a start boost. A short pfet (Mboost) from pmos_gate charges the node through a pfet switch until a copy of the TDC's reference diode (Mboost_sense, W 1 um, L 0.5 um) sinks more than 1.5 units of the core current. An inverter and Mboost_latch then cut the comparator's pull-up, so the boost fires once per enable and draws nothing afterwards. en low rearms it through Mboost_reset.

Three details mattered on the way:

- A comparator device narrower than the TDC's diode (W 0.42 um) tripped above the final current at tt, because of its higher threshold, and the tail current overshot by about 18%.
- A boost mirror of L = 2 um hung 2 pF of gate on pmos_gate. The core's start-up overshoot then lasted 0.5 us and dragged the comparator's reference with it. The boost device is now W 12 um, L 0.5 um.
- An nfet switch driven by the comparator output throttled the boost at ss, because its gate drive fell as the node rose. The switch is now a pfet driven by boost_done.

The trip point was then chosen from a sweep of the pull-up width. A comparator that trips late lets the boost overshoot, and one that trips early leaves a long tail, so the sweep has its best region near 1.5 units, with 0.73 us at worst one step (0.1 unit) below it and 0.57 us one step above. The bias bench now gives 0.24 us at tt, 0.51 us at ss and 0.51 us at ff, and at most 0.51 us at -40 C and 125 C of every corner (schematic). The bias bench deck with mismatch switched on (seeds 1 to 12 at tt, 1 to 8 at ss and -40 C, schematic) gave 0.24 to 0.83 us. A re-enable within about 1 us of a disable starts with the node still charged, so the boost ends at once and settling then takes about 1.1 us at ss. The sequencer enables the bias once after supply-good, so that case is not in the bench.
