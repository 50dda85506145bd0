# Closed loop: the TDC's activity and the DCO's bias

In a trial of the loop bench's step run with the duty-loop DCO, the phase error changed by up to 185 ps a cycle more than the fine code explained. A rerun of that deck showed ibias_tdc falling from 837 mV to 819 mV once the TDC measured every cycle, and ibias_dco moving by up to 1.5 mV, which is about 1.5% on the ring. The bias block was suspected of passing the TDC's load on to its DCO output.

A run of the bias block with the real TDC does not show that coupling. The deck has the bias block, the PFD and the TDC (front end and the 28-cell line) at tt, 27 C, PVT_CAP 32 and coarse 1, with the DCO's bias input (its diode, filter and mirror) on ibias_dco. From 100 ns the TDC measures a 1 ns interval every 10 ns.

| Case | ibias_tdc | ibias_dco |
|---|---|---|
| TDC measuring every 10 ns for 300 ns, against idle | 0.58 mV higher | mean within 0.1 uV, 1.7 uV peak to peak |
| 0.5, 1, 2 and 4 uA pulled from ibias_tdc (operating points) | 5.5, 11.2, 23.0 and 49.5 mV lower | 0.12 uV lower in every case |

The bias block's outputs are isolated from each other far better than the trial suggested, so the trial's 1.5 mV on ibias_dco did not come through the bias block from the TDC's load. The snapshot that the step run restarts from carries a one-finger diode (W 1 um, L 0.5 um) on ibias_tdc in place of the line's 28 tails, whose gates hang about 23 pF on that node, so the step run starts with ibias_tdc on the wrong load and settles from there. Where the trial's movement of ibias_dco came from was not traced further.

The DCO now filters its own bias on the mirror gate (560 kOhm and 10.9 pF, a corner near 26 kHz). A disturbance on ibias_dco above that corner reaches the ring attenuated, and a slower one lies well inside the loop's 1 MHz bandwidth.

Shown by a 400 ns deck of the bias block, PFD and TDC described above, run outside CI (schematic), and its operating points with the extra current on ibias_tdc.
