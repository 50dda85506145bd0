# Sense flop lost its word at ff 125 C

The sense flop's q is driven only while stop is high, and floats while stop is low. With the new code slot, stop for the low phase follows the delayed reference, so after the high-phase word is taken the line's stop sits low from 2.2 ns after the falling edge until the next rising edge, when the logic reads the word. At ff 125 C the floating ones leaked away in that time, and the bench read a high-phase count of 1 where the low phase gave 27.

Each cell now has a keeper on q (a minimum inverter and a long, weak feedback pair), so q holds from one stop edge to the next whatever stop does. The keeper is about a sixth of the output stage, so it does not hold back a new word.

Seen on the tdc bench, schematic, at ff (1.89 V, 125 C, ref_duty 0.49).
