# DCO duty and fine span at the crossings

The dco bench runs at every crossing, and the output range, band overlap, range overlap, current and temperature ratio are met at all four. Two rows are not.

The output duty near 0.8 GHz is 53.1% at ss, -40 C, 1.71 V, and 46.8% at ff, 125 C, 1.71 V and 46.0% at ff, -40 C with high passives, against 48.5 to 51.5%. It is 49.8% at ss, 125 C with low passives. This is the output stage's corner spread described in the note on DCO output duty, now seen on both sides of the window. The comparator and its restoring inverters take more off the ring's duty at ff than at ss, and at ss and -40 C the duty lands above the window instead. The bypass bench sees the same DCO duty (52.9% at ss, -40 C, 46.6% at ff, 125 C, 45.5% at ff, -40 C with high passives) and still keeps every output phase above 560 ps.

The fine span at the band nearest 0.75 GHz is 2.12 band steps at ss, -40 C and 2.86 at ff, -40 C with high passives, against 3. At ss, -40 C the fine step is only 0.30 MHz, about half of its typical value, and with high passives the MIM band units grow with the capacitor corner while the MOS fine units do not.

The reworked DCO with a duty-correction loop, wider fine units and narrower band units is the fix for both rows. It stays out of the IP until the bypass bench lets its duty loop settle (see the note on the duty loop and the IP's operating point). No circuit was changed here, so both rows stay unmet at these crossings.

## Supply sensitivity at ss, -40 C

At ss, -40 C, 1.71 V the bench printed vreg_sens_mhz_per_v = -1970 and temp_ratio = 1.005, which are not properties of the ring. The bench takes the vreg step and the temperature ends from fresh 60 ns transients, each started from an operating point at the 0.75 GHz codes, and measures between 40 and 60 ns. A rerun of that start with an 800 ns transient shows that at this crossing the regulator has not recovered from the ring's start in that window. vreg is 1.378 V at 40 ns, falls to 1.322 V at 100 ns and is still rising at 780 ns (1.391 V), and the ring runs 0.851 GHz at 40 ns, 0.734 GHz at 100 ns and 0.749 GHz at 780 ns, where the main run had measured 0.752 GHz at the same codes. The fresh runs therefore read the regulator's recovery, not the DCO. At the other crossings the fresh run lands within 2.2% of the main run (0.761 against 0.753 GHz at ff, 125 C, for example).

This is a bench fault, and the same start probably also gives the unusable figure at ss, -40 C in the CI corners, which was put down to dropout. It was not rerun there. The bench now compares the fresh run at nominal vdd with the main run at the same codes and gives neither vreg_sens_mhz_per_v nor temp_ratio when they differ by more than 5%, so those rows fail at ss, -40 C for want of a figure instead of passing or failing on the regulator's recovery. At tt, 25 C the two differ by 1.8% and every figure is unchanged. The real figure needs the vreg step and the temperature ends taken from the running main transient, or vreg preloaded as the bypass bench does. A longer window is not enough, because the regulator needs over 1 us there and four such runs would take the bench past its CPU budget.

Shown by the dco bench at the four crossings (schematic) and a rerun of the fresh start at ss, -40 C, 1.71 V with vreg, the ring current and vstarve saved.
