# PFD flop output fell with its clock

The second stage of each PFD flop was written as a NAND of the set node and the clock, with a PMOS on the clock pulling the output node up. That returns up (or dn) to low as soon as its clock input falls, reset or not. At tt the reset always came first, so it went unnoticed. At ss (1.71 V, 125 C) the delay behind the flops grows to about 3.5 ns, and with div leading by 1 ns the dn pulse ended when div fell, before up had risen. The pfd bench showed interval_error_ps = 10006, one sign error and a missing stop edge.

The clock PMOS was removed, so the output node is pulled up only by the set node going low on reset and holds its low level dynamically while the clock is low. The same bench at ss then gives sign_errors = 0 and interval_error_ps = 39.
