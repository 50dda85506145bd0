# Register writes lost behind the reset synchroniser

tb_loop_closed writes kc and q_delay through the register port just after supply_good rises. With the reset synchroniser in place, the kc write landed in the two reference edges in which the registers are still held in reset, so the run with kc = 0 locked exactly like the run with cancellation and the test's comparison failed.

The testbench now waits three reference cycles before it writes, and doc/registers.md states the same wait for software. Icarus, no corner.
