# DCO range at the temperature ends

With vreg held near 1.5 V, the band map at tt covers 0.343 to 0.717 GHz at -40 C and 0.512 to 1.077 GHz at 125 C. Neither end covers 0.5 to 0.8 GHz. The ring moves by about 50% between the two temperatures while the 16 bands span about 2.1:1, so no placement of the bands can cover both ends.

This is not fixed yet. The starving current and the unstarved PMOS pull-ups both change with temperature, and which of them sets the drift has not been separated. Until then the dco testbench measures the top code when no band reaches 0.8 GHz, so it still prints every figure and the output rows show the shortfall.

Shown by the dco testbench at tt, -40 C and 125 C (schematic).
