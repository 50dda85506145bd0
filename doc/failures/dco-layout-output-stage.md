# DCO output stage stopped toggling when its nets ran between rows

In a second floorplan the two comparators went into a row of their own with the ring tracks, and the latch and its drivers into the row above (and, in a third try, the comparators with the latch and drivers in one long row). Both drew clean and matched the schematic, but the dco_alone bench found no edges on out at tt. The ring ran at about 0.83 GHz and the latch toggled, yet drive_b never rose above 0.78 V: the latch's low phase lasted about 0.2 ns, and the driver's pull-up (W 2 um) and keeper (W 1 um) could not lift drive_b in that time. Against the first floorplan, which toggles at up to 1.02 GHz, the extraction had 40 to 48 fF on latch, latch_b, drive and drive_b (25 to 36 fF before) and 41 fF on out (23 fF).

The output stage keeps the first floorplan: the band and enable inverters with the comparators in one row, and the latch and drivers in the next, so that set_b and reset_b are the only nets of the stage that cross rows. The stage's devices were sized against 2 fF estimates on each of these nets, so it had little room for wiring. Once the fine bank was drawn in wide fingers, the ring itself ran at 0.834 GHz at ss, 125 C, and the stage stopped there in the same way, with 27 to 34 fF on latch, latch_b and drive_b. A probe over 110 to 140 ns showed latch falling only to 0.27 V and drive_b rising only to 0.88 V, while drive swung fully.

The latch's stacked pull-downs (four devices) went from 2 to 4 um, and the drivers of drive and drive_b from 2 and 1 um to 4 and 2 um, with the keepers left at 1 and 0.5 um so that they stay weak. With that, dco_alone gives 0.8333 GHz at ss, 125 C and 1.1885 GHz at ff, 125 C. The dco bench on the schematic at tt, ss and ff keeps every row it met before, and the duty at -40 C reads 51.36, 51.35 and 50.21%. The stage should still be checked whenever it is moved.

Shown by `signoff sim signoff/caddis_dco.toml dco_alone --corner C` at tt, ss and ff, `signoff sim signoff/caddis.toml dco --corner C` at the same corners, and probes of the same deck at tt, -40 C (ring1, set_b, reset_b, latch, latch_b, drive, drive_b and out over 50 to 52.5 ns) and at ss, 125 C (over 110 to 140 ns).
