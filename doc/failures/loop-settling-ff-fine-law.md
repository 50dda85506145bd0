# Loop settling run: a slow wander at ff from the DCO model's fine law

In the clean-clone CI run of the loop bench at ff, the settling run never settled by the bench's test. The output's time error, averaged over each reference cycle, overshot to -449 ps, came back within 160 ps by 1.2 us and then wandered between -40 and +158 ps to the end of the 2.4 us run, with the fine code at 137 to 141. The bench exited with an error, which voided its step and lor figures at ff too. An earlier run with nearly the same trace had passed the test by a few ps.

## What the run shows

We reran the settling run alone from the CI run's own snapshot at ff, recording ibias_tdc and the TDC's line and sign bits as well. It gave the same trace and the same figures (17.4 CPU-minutes).

ibias_tdc starts at 0.936 V, the value in the snapshot's card, and falls to 0.831 V by 1.3 us, where it stays. The TDC words follow it: early in the run a count is worth 160 to 175 ps, and 200 ps once the bias has settled. The first microsecond therefore runs at up to 25% more TDC gain than the design. The card's value comes from the snapshot's retakes. The first 3 us run of the core had ibias_tdc at 0.85 to 0.89 V, with a ripple of about 15 mV over some 50 ns, and each retake from a snapshot lifted it to 0.93 to 0.945 V. This is not the cause of the wander, which goes on long after the bias has settled. Leaving ibias_tdc out of the settling run's card was worse still, because the operating point then put the node at 1.41 V.

The TDC words after 1.3 us read as the line's law predicts, with the modulator's pattern at N 7.5 (0, -1/2, 0, +1/2 of a DCO period) on top of the phase error. The cycle model (`caddis/cycle_model.py`), given that pattern, the filter's cancellation and the line's step and offset, settles in 1.0 to 1.1 us with 20 to 60 ps of residual wander for every offset we tried, so the TDC's quantization alone does not make a 200 ps wander.

The DCO model does. The DCO's frequency in each reference cycle, against its fine code, read 749.70 MHz at code 138, 750.31 MHz at 139 and 750.19 MHz at 140, so the model ran slower at 140 than at 139. Its law gives the steps 138 to 139, 139 to 140 and 140 to 141 as +1.06, -0.35 and +1.06 MHz, against the mean of 0.49 MHz a code for which the gains are set. The law's bit weights at ff put bit 0 at 1.64 ps, while the tuning deck's point with bit 0 alone is 0.36 ps from fine code 0. Every bit from 0 to 6 is 1.28 ps heavier than its own step, because one least-squares fit of all terms spreads the law's bend at the all-ones and band points over every bit alike. That is small for the high bits and large for the low ones. Near the lock code the loop saw twice its designed gain on one code step and a negative gain on the next, and hunted between them.

## Attempts

Each is the settling run alone at ff from the CI run's snapshot, schematic, 2.4 us.

| DCO model's fine law | Settled after | tie_pp_ps | CPU minutes |
|---|---|---|---|
| the fitted bit weights, as in CI | not within the run | 185.5 | 17.4 |
| the fitted bit weights, ibias_tdc solved at the operating point | 0.93 us | 157.7 | 18.4 |
| each bit's own step from fine code 0 | 1.84 us | 294.1 | 14.6 |
| the law's mean code step on every bit | 1.05 us | 57.5 | 15.6 |

The second run passed only because the wander happened to stay inside the band around its final mean; the trace still wandered by 140 ps to the end. The bits' own steps are no better. Each comes from a 15 ns window after a large code step, whose tail makes the low bits light at every corner (bits 0 to 3 at 0.4 to 0.7 of their binary share in the CI run's decks), and the law then has steps of 0.17 to 1.15 MHz beside the lock code.

## Fix

The settling run's DCO model now takes the law's mean code step on every fine bit, which is also the gain the loop's registers are designed for. The model bench keeps the fitted bit weights, which its fine-bits fault needs to see a reversed bank. How well the block fits measure the low bits stays open there.

The linear law also moved the model's frequency at the start codes. At ss, where the start was 16 codes above the target, the hold then worked against the first divider edge's own lag of about 1.4 ns and left only 0.64 ns of phase error at the start of acquisition, against the 1 ns the bench asks for. The start is now below the target at every corner.

The snapshot's aim was mended beside this. At ff the core's own DCO wanders by about 3 MHz over some 60 ns, which the tuning deck does not show, so a frequency read over 20 ns could be six codes off and the aim took four tries. The frequency is now read over 120 ns before the snapshot instant, and from the second try on the correction uses the core's own gain between its last two tries.

The loop bench at ff with this fix (`signoff sim signoff/caddis.toml loop --corner ff`, schematic) settled 1.25 us into its 2.4 us settling run, with tie_pp_ps 146.2 ps. At tt and ss the bench settled at 1.24 and 1.28 us, with 125.0 and 183.3 ps. A wander of about 100 ps peak to peak is left after settling, as the phase crosses the flat steps that the line's quantization and the modulator's pattern at N 7.5 make around the lock point.

Found with the settling run alone at ff (`python3 -m caddis.loop` pieces in the environment of a signoff bench), schematic, from the clean-clone CI run's snapshot.
