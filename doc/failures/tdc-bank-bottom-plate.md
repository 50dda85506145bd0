# TDC bank switches on the bottom plate

The first bank had each MIM capacitor from mid to its own NMOS switch, with the switch source on vss. When mid fell on a start edge, the floating plate of every off capacitor followed it below vss, and the off switch conducted once the plate passed about -0.5 V. Off capacitors then loaded the cell for part of the edge, so the span from code 0 to code 63 was only 1.6:1, and the step depended on history. At code 0 the first edge after a DC start took 169 ps a cell and the next one 95 ps.

We moved each switch between mid and its capacitor, with the capacitor's other plate on vss. An off switch now sees mid only from its drain and never turns on, and an on capacitor joins once mid falls below its stored level. Both edges at code 0 then gave 129 ps, and the span grew to 2.4:1.

Seen on a development deck of the 28-cell line with the stand-in bias, schematic, at tt (1.8 V, 25 C).
