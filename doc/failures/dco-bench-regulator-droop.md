# DCO testbench measures during the regulator droop

The dco testbench enables the DCO 2 ns into each run and measures from 30 ns, on the assumption that the regulator holds vreg. With the ldo schematic it does not. When the DCO turns on (about 1.1 mA), vreg falls from 1.505 V to 1.43 V at 25 ns and 1.29 V at 100 ns, and it is back at only 1.486 V after 1.4 us. Every figure of the testbench is therefore taken near 1.43 V at 25 C (1.37 to 1.42 V at 125 C), so the frequencies read a few percent low and the vreg step for the sensitivity is applied on a moving rail.

The testbench then became one long transient that waited 700 ns for the regulator before it stepped any code. It now starts with en high at the operating point, so the regulator starts loaded and no wait is needed. The ring would sit at its metastable point there, so en is pulsed low for 0.5 ns at 1 ns to start it from a known state. The run is paused at the end of every segment so that the next codes can be chosen from what was measured. The vreg step for the sensitivity is made with fast_start high, because the reference filter would otherwise hold vreg for tens of microseconds.

Shown by a single 1.5 us transient of the dco testbench circuit at tt, 25 C, band 12.
