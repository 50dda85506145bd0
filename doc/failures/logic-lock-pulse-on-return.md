# Lock pulses when the reference returns

lock was lock_q && !lor. lock_q is a reference-domain flop, so it is frozen while the reference is away, and lor falls in the divider's domain 2 to 4 reference periods after the reference returns, while lock_q falls only when the sequencer has entered its reference check. Between the two, lock rose again for up to a reference period. The logic bench's sweep of 14 outages after lock from 2000 to 2039 ns (lor_return_sweep) saw 8 such pulses, and lor_after_lock_n8p0 and holdover_drift_rising saw one each. The status word also read the raw lor and lock from the reference domain.

lor now stays high until the reference domain acknowledges it. The acknowledgement is a flop set once lor_ref is high, the sequencer is in its reference check and lock_q is low, and it reaches lor_detect through two flops in the divider's domain. lor falls only when the samples differ again and the acknowledgement has arrived, so lock_q is already low when it does. The status word uses lor_ref and lock_q as seen there. The sampling flop of lor_detect got a second flop in front of it, which takes the first one's value on the falling edge of the divider output halved. That gives the first flop half a sample period to resolve without adding a sample period to the flag, which stays between 4.8 and 7.2 reference periods in the bench's outages.

With the new logic the sweep and both older cases see no lock pulse, and relock takes 2.97 us after the return (logic bench, behavioural model in Icarus).
