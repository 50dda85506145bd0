# DCO range at the temperature ends

With vreg held near 1.5 V, the band map of the first cut at tt covered 0.343 to 0.717 GHz at -40 C and 0.512 to 1.077 GHz at 125 C. Neither end covered 0.5 to 0.8 GHz. The ring moved by about 50% between the two temperatures while the 16 bands spanned about 2.1:1, so no placement of the bands could cover both ends. The ring was only starved on its falling edge, so both the starving current (a beta-multiplier current that rises about 1.5 times over the range) and the unstarved pull-ups set the drift.

The ring is now fully set by its sink current, and a 3-bit range trim scales that current from 1 to 2.84 times in seven steps of about 26%, which the band search sets before the band. At tt the testbench covers 0.315 to 1.27 GHz at -40 C and 0.361 to 1.35 GHz at 125 C. At the codes for 0.75 GHz the frequency moves 1.09 to 1.10 times between -40 C and 125 C (faster hot), with the bias block that carries the CTAT leg for a flat ibias_dco. With an ideal 10 uA ibias and ideal vreg the ring alone moves 1.11 to 1.15 times at tt, ss and ff. The ring with the beta-multiplier current alone was not run, and it would add that current's rise of about 1.5 times.

Shown by the dco testbench at tt, -40, 25 and 125 C (signoff sim, schematic), and by decks of the DCO alone with ideal ibias and vreg at tt, ss and ff.
