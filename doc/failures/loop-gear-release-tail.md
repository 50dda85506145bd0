# Loop settling run: a slow tail after the gear's release at tt

In a CI run of the loop bench with the gear on for 100 cycles and a 2.8 us settling run, the tt run never settled by the bench's rule. The averaged time error came within 30 ps of its value by cycle 56 and held there while the gear was on, then drifted by 390 ps over the 50 cycles after the release and was still moving back at the end of the run. The ss and ff runs of the same CI run settled at 0.99 and 0.81 us. Runs outside CI with the gear on for 50 cycles settled at 1.30 us (tt), 0.80 us (ss) and 1.54 us (ff) into 2.2 us runs.

With the gear on for 50 cycles and a 3.0 us run, tt settled 2.10 us into the run: after the release the averaged error rose by 400 ps over 50 cycles and took about 1.2 us to come back within 100 ps of its final value, while ss settled at 0.67 us. The settling run now lasts 3.6 us. The tail after the release, whose size depends on the corner, is not understood yet, and a release that does not disturb the phase is the fix to aim at.
