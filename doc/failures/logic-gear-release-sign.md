# The half step at a gear release lost its sign

When the proportional term moved into stage 3, the half step that the integrator takes as the gear drops was written as `value[21:0] >>> 1`. A part-select is unsigned, so the shift brought in a zero, and a negative term became a large positive one. In tb_caddis_logic the integrator jumped from 127 to 209 codes at the end of the gear, which then set off a band step during acquisition and 266 cycles of raised gain where 200 were expected.

The part-select is now taken as signed before the shift. tb_loop_filter has a case for it: kp 32 geared at e = -8 half-LSB, where the integrator must move from 100 to 84 codes at the release. Icarus, no corner.
