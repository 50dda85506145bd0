# The flow cost more than its 20 CPU-minutes

The first flow runs took 22.8, 20.7 and 23.7 CPU-minutes, against the 20 that the flow bench may spend. Detailed routing took 15.5 to 17.6 of them. Its pin access alone took 2.4 to 3.2 minutes and its first four iterations about 2.2 minutes each, starting from 2,200 to 3,300 violations. In every run one or two antenna violations were left after detailed routing, so the flow repaired them and ran pin access and detailed routing a second time, which cost another 3.5 to 4.5 minutes.

Repairing antennas after global routing with a 20% margin on the ratio did not help. That run still left two violations after detailed routing, and global routing took 38 s longer, so we dropped it. A site of padding on each side of every cell did help. In the flow bench's run pin access fell to 1.2 minutes and the first routing pass to 7.8, and the whole flow to 15.5 CPU-minutes, with the second pass still there.

| Run | Flow CPU-minutes | Detailed routing | Second pass |
|---|---|---|---|
| no padding, density 0.55 | 20.7 | 15.5 | yes |
| no padding, diode margin after global routing | 23.7 | 17.6 | yes |
| a site of padding on each side, density 0.60 (flow bench) | 15.5 | 11.8 | yes |

The flow bench with the last setting took 16.0 CPU-minutes in all, its two timing sessions included (signoff sim, outside CI). The flow's own figures are the sums of its step logs.
