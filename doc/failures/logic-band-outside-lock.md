# Relock from a band out of reach

Band tracking acted only in lock, and nothing ran the band search again after the cold start. In the logic bench with the wide bands and the DCO slowed by 12% during a 2 us holdover (holdover_drift), the loop came back on the held band 9, the integrator ran up to 255 and stayed there, and lock never returned. The same happened with the DCO 12% faster at N = 5.0 (holdover_drift_rising). A write of N from 7.5 to 5.0 in lock (write_n5p0) ended the same way, with sel still on the DCO, and so did 5.0 to 8.0 (write_n8p0).

While the loop acquires, the band now steps once the integrator reaches either end of the fine bank, with the integrator moved by the band step on the same edge. We watch the integrator rather than the fine code there, because the raised proportional gain takes the fine code to an end for two to six cycles at the start of 14 of the 18 earlier cases, and a step on that would move a band that was right. A write of N with the loop closed holds the codes, returns sel to the reference, and runs the range and band search again.

With the new logic both holdover cases relock, on band 11 and band 7, 3.95 and 2.90 us after the reference returns, and both writes lock 8.76 us after the write with sel back on the DCO only after the new lock. All four cases fail on the earlier logic. Logic bench, behavioural model in Icarus, no corner.
