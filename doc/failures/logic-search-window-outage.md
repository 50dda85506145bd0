# A count window that saw the reference missing

Band search kept counting while the sequencer checked the returned reference, and only the trial in hand when the check ended was restarted. A window that closed within about 25 reference cycles of the reference's return therefore counted the divider's edges of the whole outage and was judged as valid. In the logic bench at N = 7.5 with the reference stopped for 1 us and 20 cycles left in the second range trial's window (lor_range_trial_end), the range-2 trial was judged 250 ns after the return on 117 counts where the same trial counts 46 without the outage, so the search ended at range 1 and band 15, and there was no lock in 40 us. With 12 cycles left in the second band trial's window (lor_band_trial_end) the band-4 trial counted 147 where it counts 57 without the outage, and the search kept band 4 where an undisturbed search keeps band 7.

The search is now held from the first cycle that lor_ref is high to the end of the reference check, and the trial in hand waits in its settle meanwhile and starts its window again afterwards. A window closed after the reference's return reads the divider's count through two synchronising flops, and lor_ref rises two cycles after the return, so the hold arrives before such a count can be judged. Both cases now keep range 4 and band 7 and lock 17.1 and 17.2 us after supply_good, within the 21 us their outages allow (logic bench, behavioural model in Icarus).
