# Model bench: loop gains from the wrong range

The model bench set KP and KI from the DCO's fine gain at the reference range (range 3) and at the band that, in some other range, ran nearest the target. At tt and N 7.5 that was band 2 (chosen in range 5) read at range 3, and the gains came out at 43 and 50 where the range and band that the logic's search settles on (range 4, band 6) give 32 and 37. The bench now takes the range and band as the logic's search picks them (the range whose band 8 runs nearest the target, then the nearest band) and reads the fine gain there. Seen in the model bench at tt with the transistor-fitted law.
