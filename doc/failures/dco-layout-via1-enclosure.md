# DCO layout via1 enclosure

The first clean build of the layout failed DRC with 337 via.5a and 539 m2.5 markers in the kit's KLayout deck, and 14,019 via.5a-via.4a and 2,175 met2.5-met2.4 markers in Magic's full rules. Every via1 had been drawn as a 0.26 um square, so metal1 and metal2 enclosed its 0.15 um cut by 0.055 um on all four sides. The rules ask for 0.085 um on one of every two adjacent sides.

Via1 is now drawn 0.26 um wide and 0.32 um tall, which gives 0.085 um above and below the cut and keeps 0.055 um at the sides. The width is kept because the source and drain strips of a 0.15 um finger are only 0.48 um apart (0.44 um for a single finger), and a 0.32 um square would leave 0.12 um of metal1 between two vias side by side. The taller via stays inside the 0.42 um strips of the smallest devices.

Shown by `signoff run signoff/caddis_dco.toml --only drc` before and after the change.
