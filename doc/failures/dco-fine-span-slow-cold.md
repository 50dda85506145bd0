# DCO fine span at ss, -40 C

The fine span at the band nearest 0.75 GHz was 1.53 band steps at ss, -40 C, against the 3 that band tracking and acquisition need. A fine unit there moved the ring by 0.27 MHz while a band step was near 46 MHz. The fine bank is nmos varactors whose gate is the ring node and whose source and drain sit on the fine bit. A varactor only adds capacitance while the ring node is above its threshold, and at ss, -40 C the ring swings on 1.43 V against a high threshold, so each unit switches far less capacitance than at tt. The band units are MIM capacitors and switch the same charge at every corner, so the ratio of band step to fine step is largest at ss, -40 C.

Both banks were resized together, because a wider fine unit alone raises the fine step at tt. The fine step at tt must stay within 0.6 MHz at both temperature ends, and it is largest at 125 C.

| Fine unit | Band unit | Fine span at ss, -40 C | Fine step at tt, 125 C | Run |
|---|---|---|---|---|
| 0.42 um | 2.8 um | 1.53 | 0.667 MHz | the cell before this change |
| 0.74 um | 2.65 um | not finished (a segment too short for the slowest setting) | 0.658 MHz | dco bench |
| 0.6 um | 2.65 um | 2.61 | not run | dco bench |
| 0.6 um | 2.3 um | 3.81 | 0.372 MHz | dco bench |

The cell now has fine units of 0.6 um and band units of 2.3 um. The smaller band step also leaves less range overlap, which is still 126% or more of a band's span at every corner and temperature end.

Shown by the dco bench at ss, -40 C and tt, 125 C (signoff sim, schematic).
