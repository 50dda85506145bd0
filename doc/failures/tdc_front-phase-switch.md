# Phase switched on the rising edge cut the low-phase measurement

The low phase is measured from the delayed falling edge of the reference to the delayed rising edge, so its stop comes 2 to 4.5 ns after a rising reference edge. When phase was launched from the rising edge, as the pfd bench and the first tdc_cal did, the pass gates in tdc_front changed over while that measurement was still running. Depending on the path, stop then rose at the switch itself or never, and the next high-phase start found the line already running.

A code slot now launches phase and PVT_CAP 0.5 ns after a falling reference edge. Phase rises after the falling edge that ends the high phase, and falls with the next code after the following falling edge, once the low-phase stop has passed. In both directions start and stop hold their level across the switch, because the undelayed path has finished and the delayed one has not started. The logic reads the high-phase word on the next rising edge and the low-phase word on the rising edge after that.

Seen by working the edges of tdc_front through both switch times, then in the tdc bench, schematic, at tt (1.8 V, 25 C).
