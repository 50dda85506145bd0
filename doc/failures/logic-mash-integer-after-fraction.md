# An integer N after a fraction kept a ratio pattern

After a write of N from 7.5 to 5.0, the loop locked at the right frequency, but the logic bench counted 2011 cycles in lock at ratios other than 5. The fraction was now zero, but the first accumulator still held the 0.5 it had reached at N = 7.5. Added to the second accumulator every cycle, it kept producing carries, so the divider ran a pattern of 4, 5 and 6 that averaged 5, where the architecture asks for an integer N at its own ratio alone.

The modulator now clears both accumulators, its delayed carries and q_acc while band search holds the ratio at 8, which every write of N now starts. tb_mash11 has a case for it (N = 5.0 after 7.5 and a search, 256 cycles at ratio 5), which fails on the earlier modulator. Logic bench and Icarus testbench, no corner.
