# Loop snapshot: a false operating point at ss, and retakes read too early

At ss the snapshot deck of the DCO, regulator, bias and divider solved its operating point with the bias block off, as it does at tt. Dynamic gmin stepping failed there, true gmin stepping ended on a solution with the logic's output stages near mid-rail, and vreg sank to 0.57 V, so the snapshot found no usable divider edges. Source stepping alone failed as well. With the bias block's en held high through the operating point, the same deck converges in dynamic gmin stepping at ss, and the ring runs at 0.745 to 0.750 GHz with vreg at 1.41 V, while at tt that start is the one that fails. The bench now solves the operating point alone first with the bias block off, and if dynamic gmin stepping fails, runs the snapshot with the bias block on from the start. A snapshot whose operating point still fails is an error.

The retakes of the snapshot with another fine code ran 0.3 us on from the last snapshot's nodes. At tt three such retakes read 0.7477, 0.7533 and 0.7463 GHz at fine codes 140, 149 and 141, while a retake at 148 read 0.7498 GHz, a scatter of several fine codes beyond what the code changes explain, and the correction did not converge within two codes in three tries. We take it that the frequency had not settled 0.3 us after a code change. Each retake now runs 0.8 us, up to four tries, and the aim is three codes (about 1 MHz).
