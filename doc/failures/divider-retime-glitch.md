# Divider output edge on every input cycle

The first divider took its retiming flop's data from mod0. The flop is a TSPC stage that inverts, so out stayed high for N - 1 input cycles of every N. At each clk_in rising edge the output stage pulled out down until the precharged node had discharged, and out dipped to about 0.8 V. The divider testbench at tt counted every dip as an output edge and measured one or two input cycles per period at all three frequencies.

The flop now samples mod0_b, the inverted mod0 that the ratio latches already use. out is then high for one input cycle per period and never has to stay high across a clock edge, so the dip cannot occur. The same testbench then measured 8 input cycles per period at ratio 8.
