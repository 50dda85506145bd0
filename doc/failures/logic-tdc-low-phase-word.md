# The two-cycle trim loses the low-phase word

With one code every two cycles, the trim measures one phase of the reference in each cycle. In the first cut the low-phase word was measured first. It is stopped by the delayed rising edge, so it lands about 4 ns after that edge, and the high-phase word of the next cycle lands about 7 ns after the same edge and overwrites it in the sense flops. A rising-edge sample never sees the low-phase word. This was found by working through the front end's timing before the walk was written, not in a run.

The first fix took the word on the falling reference edge as well (q_low). That left a half-period input path with about 1 ns of margin at tt, which the synthesis estimate flagged, and it did not address the phase switch (see the note on the compensation reading cut phase windows).

The logic now launches phase and the trim codes on the falling reference edge, and each code measures the high phase first and the low phase second. The high window ends on a falling edge and its word is taken on the next rising edge. The low window on the delayed reference ends about 3.9 ns after the following rising edge, and no stop comes after it until the next code's high window ends, so its word is stable for about 13 ns and is taken on the rising edge after that. Both words now come in on rising edges like every other TDC word, and q_low and its timing exception are gone. The price is one more code of lag in the walk, which the hold rule absorbs because every sum is kept with its code.

| Run | Cases | Failures | setup_slack_est_ns | Worst setup path |
|---|---|---|---|---|
| earlier logic (q_low, phase on the rising edge) | 18 | 25 | -4.072 | q_low capture |
| falling-edge launch | 18 | 0 | -3.658 | loop filter integrator to fine |

Both rows are from `python3 -m caddis.logic` (Icarus with the behavioural model, then the synthesis estimate at ss 100 C 1.60 V). The first row was run with the earlier logic against the bench's current front-end model, which selects the windows by the level of phase. In the second run the trim's own worst setup path (the kept sum to the decision) has 1.82 ns of slack and the half-period paths into the falling-edge launch flops have 3.4 ns.
