# The band step and the first step after lock

The search took the band step as the count difference of the two bands either side of 8 N times FINE_PER_COUNT. A count is worth 12.5 MHz, about one band, so the product can only be a multiple of 23 codes, which is 0, 23 or 46 for a true step near 24. Band tracking was also on from the first cycle of lock. In the logic bench at N = 6.37 with the DCO 3.5% slower once the search ends (band_step_at_lock), the fine code came to lock at 192, beyond its middle half. The band stepped 20 ns after lock with the search's 46 codes where the loop then measured 30, and the output moved 1.39% off its target with lock high.

The band step is now measured as the architecture gives it. At the first lock detected on a new band the sequencer enters MEASURE, the band steps to its neighbour on the side of the integrator's code with FINE_PER_COUNT as a first guess, and after 1 us under the acquisition gains the integrator's change is stored. The band then steps back with that step and is measured a second time, which brings the fine code back to where the search left it and corrects the first guess. A single step was tried first. With the wide bands of holdover_drift_rising its 1 us left the step 60 codes where the loop settled near 68, the step had moved the fine code to 198, and the first tracking step in lock moved the output 0.89%. Lock detection runs again after the measurement, and band tracking waits 1 us in lock before it acts. The count product in band search is gone.

The case now moves the output by at most 0.17% in its first 3 us of lock, and the largest excursion of any case in the bench is the same 0.17%. A cold start takes 2.6 to 3.4 us longer (15.2 us at N = 7.5 against 12.6). Logic bench, behavioural model in Icarus.
