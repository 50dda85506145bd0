# Line reset slower than the timed edge

Once the bank switches were PMOS and the starving current was raised, the reset of a cell took about 236 ps while the timed edge took 200 ps. The reset wave then never caught a start edge, so every short start pulse in normal mode ran the whole line, and the tdc power came to 2.2 mW against the 1 mW row. In compensation mode the last cells were reset only a few hundred ps before the next start edge reached them.

We widened the mid pull-up M1 from 8 to 16 um and the output NMOS M5 from 1.5 to 3 um. The reset now catches a normal-mode start pulse (about 750 ps wide at zero offset) within six cells, and the power drops to 0.61 mW.

Seen on the tdc bench deck in normal mode at code 32, schematic, at tt (1.8 V, 25 C).
