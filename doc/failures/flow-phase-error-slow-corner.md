# The routed logic missed setup at the slow corner

The first run of the logic through OpenROAD-flow-scripts missed setup at ss 100 C 1.60 V with the 5% derate by 2.16 ns, where the synthesis estimate of the logic bench had read +0.78 ns. The worst paths were the loop filter's phase error (line_word to error_short, error_for_kp and error_for_ki), the trim's two counts (-1.44 ns), the read port's reg_rdata from the trims (-1.74 ns) and the trim outputs pvt_cap and tdc_coarse (-0.65 ns).

The flow maps every adder onto the kit's full and half adder cells, whose sum output takes about 1.1 ns at this corner, and the 28-tap count of the TDC word became a chain of them. The read port and the trim outputs had only the half period after the trims' falling edge, less the 1.8 ns of the reference tree, and the outputs carried a 2 ns output delay that the analog blocks do not need.

We left the adders to ABC (ADDER_MAP_FILE empty), which alone brought the unplaced phase error from -2.93 to +0.37 ns. The word is now counted in seven groups of four taps ahead of its flops (line_groups), where the TDC input leaves part of the period unused, so the filter and the trim add seven 3-bit counts. That moved the unplaced phase error to +2.70 ns. The read port takes the trims from a rising-edge copy, and each output is constrained for its receiver: the codes and enables must settle by the next rising reference edge, the ratio 1.5 ns ahead of it, and reg_rdata 2 ns ahead of it.

Later the clock tree went from clkbuf_16 to clkbuf_4 and clkbuf_8 for power, and its latency grew from 1.8 to 2.1 ns at this corner. The ratio's top bit, which resets to 1, sat in a rising-edge set flop behind a clock inverter, because the kit has no falling-edge set flop, and it missed its 1.5 ns ahead of the divider's load window by 47 ps. That bit is now held inverted, so every ratio flop is a falling-edge reset flop.

| Run | Slow setup slack | Worst path |
|---|---|---|
| first routed run | -2.16 ns | line_word to the filter's error |
| adders to ABC, grouped counts, outputs per receiver | +0.197 ns | n_word to the modulator's falling-edge fraction flop |
| smaller clock buffers, tdc_cal and band_search gated | -0.047 ns | ratio[3] to its port |
| the ratio's top bit held inverted (flow bench) | +0.084 ns | reg_addr to reg_rdata |

Every row is a flow run (flow/run.sh) timed by the flow bench's corner sessions, routed and extracted.
