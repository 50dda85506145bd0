# DCO testbench measures during the regulator droop

The dco testbench enables the DCO 2 ns into each run and measures from 30 ns, on the assumption that the regulator holds vreg. With the ldo schematic it does not. When the DCO turns on (about 1.1 mA), vreg falls from 1.505 V to 1.43 V at 25 ns and 1.29 V at 100 ns, and it is back at only 1.486 V after 1.4 us. Every figure of the testbench is therefore taken near 1.43 V at 25 C (1.37 to 1.42 V at 125 C), so the frequencies read a few percent low and the vreg step for the sensitivity is applied on a moving rail.

The testbench is now one long transient. The regulator is settled at the operating point with the DCO off, the DCO starts at 2 ns, and the codes are stepped only after 700 ns, once the regulator has recovered. The run is paused at the end of every 24 ns segment so that the next codes can be chosen from what was measured. The vreg step for the sensitivity is made with fast_start high, because the reference filter would otherwise hold vreg for tens of microseconds.

Shown by a single 1.5 us transient of the dco testbench circuit at tt, 25 C, band 12.
