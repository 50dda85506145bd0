# One PVT_CAP code too large at ff -40 C

The tdc_code_size row failed at ff -40 C with 2.30%, where the held code 31 sits next to the bit-5 carry. Going from code 31 to 32 moved the step by 4.4 ps at tt -40 C (coarse code 1), while the codes on either side moved it by 2.7 to 2.8 ps. The bank itself is binary, but two things around it were not.

- Every PVT_CAP bit had the same 4/2 um inverter driving its gate line, although bit 5 carries 32 times the switch gates of bit 0 on its line. The bit-5 line bounced from -50 to +120 mV as the cells fired, against a few mV on bit 0, and a soft gate line lets the on switches load mid more. With the inverters scaled to the bit weights the carry dropped to 2.0 ps, now below one LSB.
- The estimated bank wires were 1 fF for bit 5 and 0.3 fF for bit 0, so the lower five bits together carried 2.2 fF of wire against 1.2 fF for bit 5, which is about half a unit capacitor of 2 fF.

We now size each code inverter with its bit (1/0.5 um for bit 0 up to eight 4/2 um fingers for bit 5) and estimate the bank wire as 0.1 fF for each unit capacitor. Codes 30 to 33 at tt -40 C then step by 2.56, 2.58 and 2.73 ps.

That left ff -40 C at 1.51%, with no carry error (2.93 ps from code 30 to 31 and 2.85 ps from 31 to 32) but a plain LSB of 1.5% of the step. There the trim takes coarse code 0, whose 110 starving fingers made the cell slow enough to need only code 31 of 63, and a slow cell turns each unit capacitor into more time. Coarse code 0 is now 130 fingers and code 1 keeps its 150 (the coarse bit-0 segment went from 40 to 20 fingers). Codes 2 and 3 carry 220 and 240, so the gate load on ibias_tdc is unchanged at 240 fingers a cell.

Seen on 60 ns decks of the tdc bench's netlist at fixed codes, tapping the step from tap 2 to tap 22 on the third start edge, and on the tdc bench, schematic, at tt (1.8 V, -40 C) and ff (1.89 V, -40 C).
