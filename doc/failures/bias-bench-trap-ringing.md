# Trapezoidal ringing in the bias bench

At ss and 125 C the first run of the new bias bench reported 3.3 us of settling on ibias_dco, although that output had settled within 0.4 us. With method=trap the meter currents into the loads alternated by about 2% from one time point to the next for the whole run, so the 1% band was crossed until the end. The bench now runs with method=gear, and at the same corner ibias_dco then settles 0.27 us after en.
