# Range 0 kept without a trial

The range search is a binary search from range 4 that keeps the nearer of the last range below 8 N and the one above it. When all three trials (ranges 4, 2 and 1) counted above 8 N, no range below had been seen and range 0 was kept without ever being counted. At N = 5.0 with f_base from 0.352 to 0.363 GHz (about 0.81 to 0.84 GHz at the reset codes), range 1 at band 8 counts just above 40, and the search ended on range 0 and band 15, whose top lies below 0.5 GHz, so the loop never locked (range_zero_n5p0_f352, f357 and f363).

The search now counts range 0 at band 8 whenever every range so far has counted above 8 N, and keeps the nearer of range 0 and range 1 as it does for any pair. The three cases now lock on range 1 (band 8, 6 and 6) 16.0 us after supply_good (logic bench, behavioural model in Icarus). The extra trial costs 74 cycles and only comes at a fast corner.
