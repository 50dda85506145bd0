# Model bench: the TDC line deck cut short at ss

At ss (125 C) the model bench stopped in its TDC line deck with "the start edge at 41 ns did not run the line". That window holds PVT_CAP 48 at coarse code 1, where a cell takes about 345 ps, so the last tap rose 10.2 ns after the reference edge. The deck only looked for it within 10 ns of the edge, and the reference's high phase, which carries the start through the line in compensation mode, was also only 10 ns long. The codes changed 11 ns after the edge, close behind the wavefront.

The deck now holds the reference high for 12 ns of each 20 ns window, changes the codes 17 ns after the edge (the last tap falls 2.5 ns after the reference does, so the line is at rest by then), and looks for the taps up to that instant. The window at PVT_CAP 32 and coarse code 1 is dropped, because two codes fit the straight-line law as well as three did (0.005% error at tt), and the deck is a fifth shorter.

At ss the line deck then gave 236.8, 345.0, 317.5, 278.1 and 271.5 ps for PVT_CAP 16 and 48 at coarse 1 and for coarse 0, 2 and 3 at PVT_CAP 32 (schematic). The timing deck that follows stopped next, because the front end's delayed reference arrives 5.1 ns after the edge at ss and the deck only accepted 5 ns; it now accepts up to 8 ns, within a reference period.
