# Closed loop: the snapshot's DCO off the dco bench's code

The dco bench gives band 14 and fine code 114 for 0.750 GHz at tt, but the snapshot of the DCO, regulator, bias and divider ran at 0.767 GHz with those codes, 32 fine codes high. The dco bench loads the DCO with one divider cell and the switch, while in the snapshot it drives the whole chain and its retiming flop and no switch. That difference in load is the likely cause, but it has not been isolated. A step run from that snapshot would have started 17 MHz from lock.

The loop bench now retakes the snapshot with the fine code moved by the measured error until the core runs within two fine codes of 0.75 GHz (fine code 80 or 81 at tt). With the snapshot at 1.2 us it could not aim closer, because the regulator was still settling (vreg 1.4966 V at 1.2 us, 1.5003 V at 3 us and 1.5005 V at 4 us in one 4 us run at fine code 81), and two snapshots a code apart differed by 1.8 MHz. In the settling run vreg moved 7 mV over 2.4 us, which at the DCO's 743 MHz/V moved the DCO model by about 5 MHz and showed as a slow phase wander of 400 ps, so the run never settled within 100 ps. The snapshot is now taken at 3 us. The gap between the bench's load and the IP's stays open for the DCO's own bench to close.

Seen on the loop bench's snapshots, schematic, at tt.
