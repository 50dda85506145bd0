# DCO bench stop at ss, 125 C

At ss, 125 C the dco bench quit with "a measurement or a code search failed", and the stop was put down to a fine bank too weak to hold 0.75 GHz. The search had not failed. In a run of the bench on the cell of that time, one of the tries at 0.8 GHz asked for the first rise after td = 2.11607 us and got 2.116069 us back. ngspice can return the crossing that straddles td, about a picosecond early, and the strict test `rise_first < from` after the measure then set the failure flag.

The bench now holds that rise to its window with a 5 ps tolerance, in the main run and in the fresh runs, and every test that can stop it prints a line beginning with "stop:" that names the check, the setting and the time. A setting too slow for three periods in one segment now gets up to two more segments instead of a stop. With this the bench runs to its end at ss, 125 C on the present cell.

Shown by the dco bench at ss, 125 C (signoff sim, schematic), before and after the change.
