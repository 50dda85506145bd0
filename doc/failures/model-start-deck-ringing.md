# Model fit: the final DCO's bias current rings in the start deck

With the final DCO, whose ibias input is filtered, the model bench stopped at ss and N 7.999 with "the value did not settle before the end of the record". The start deck's current into the DCO's ibias pin alternated between 8.24 and 9.01 uA from one 1 ns time point to the next for the whole run, which is the trapezoidal rule ringing on the filter's node, while its mean had settled at 8.62 uA.

The start deck now runs on Gear, where the current reads a steady 8.62 uA and settles 2.30 us after the bias block's enable (the TDC's line settles in 1.30 us). Seen in the model bench at ss, N 7.999.
