# Range search leaves the target on band 15

At N = 7.5 the band search keeps range 3 and band 15 (0.742 GHz in the bench's DCO model) and locks with the fine code near 144, although range 4 holds 0.75 GHz at band 7. The range search keeps the highest range whose band-8 count is at most 8 N, so a target above the middle of that range always ends near its top band. Lock comes, but band tracking has no band above 15, and in the drift case that slows the DCO by 10% over 50 us the fine code pins and loss of lock fires. The same drift at N = 5.0 (band 12 of range 1) steps the band twice and holds lock.

The fix applies the band search's neighbour trial to the range as well. The range search now keeps the nearer of the last range below 8 N and the one above it, so at N = 7.5 it keeps range 4 at band 7, and the same drift case steps the band five times and holds lock.
