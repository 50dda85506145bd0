# NMOS bank switches kicked the PVT_CAP lines

With NMOS switches between mid and the bank, the cells of the line did not have one delay. In a compensation cycle at code 32 the first cells took about 250 ps each and the last ones 165 ps. Each PVT_CAP bit drives the gates of 28 switches straight from a logic output, and the switch channels couple into that net. The reset wave pushed pvt_cap5 up to 2.15 V, and the cells firing along the line pulled it down to 1.45 V. An NMOS switch passing the bank from about 1.4 V down to mid near 0.9 V is barely on with its gate at 1.8 V, so the bank joined late and by an amount that followed the gate voltage. The bank also precharged only to 1.3 to 1.4 V through the switch in subthreshold, depending on how long ago its cell was reset. The step read from a DC start (173 ps) was therefore not the step the counts saw.

The switches are now PMOS with their bodies on vdd, driven active low by an inverter for each bit in the TDC level. A PMOS passes the bank from vdd down through the whole timed edge and precharges it to vdd on reset. The gate lines now move by less than 80 mV, and the cells of the line lie within 193 to 199 ps at code 32. Because the bank now takes part over the full edge, the fixed capacitance (C6) and the starving current (200 fingers) were raised to keep one code near 1% of the step.

Seen on the tdc bench deck with probes on pvt_cap5, mid and the taps, schematic, at tt (1.8 V, 25 C).
