# Closed loop on transistors: the start from preset voltages

The loop bench starts the whole IP from preset codes and voltages. Four tries so far, all at tt with the schematic netlists:

1. Operating point with the logic's outputs and vreg held by .ic. The logic's outputs are 0 at the operating point (d_cosim starts every output at 0 before the logic has run), so the .ic fought 32 output stages, gmin stepping failed, and ngspice took a mid-rail solution with 330 mA flowing. The regulator's reference filter (about 87 us) was left near 0 V, and vreg fell from 1.64 V to 1.0 V in 400 ns.
2. uic with .ic from an operating point of the bias block and the regulator alone. The first step moved the regulator's mirror and gate far from their preset values (every MOSFET's internal body nodes start at 0 V under uic), the pass device turned off, and vreg fell from 1.50 V to 1.31 V in 80 ns.
3. The logic's outputs made to agree with the preset levels at the operating point: an inversion mask (OUT_INVERT in rtl/sim/caddis_cosim.sv) paired with per-bit bridge polarity in the deck. The operating point of the whole IP still does not converge, with or without the divider, the switch or the PFD, under gmin or source stepping, and the run ended with vreg at 0.72 V (2.2 us, 31.9 CPU-minutes).
4. As 3, with the regulator's reference held at its divider voltage at the operating point and fast_start high while the preset codes are held for 60 cycles.

The common cause is the regulator's slow start against the ring's current, which the architecture's 2.6 us regulator slot hides in a cold start. The fix to aim at is a regulator that holds vreg within about 20 mV when the DCO starts, and an operating point of the whole IP that converges (the dynamic nodes of the TSPC divider and the sense flops float at DC).

The fix is not in the regulator. Every transistor run now starts from a node snapshot of a 3 us run of the DCO, regulator, bias and divider at ratio 8 (one `.ic` card with every named node, and no `uic`), so vreg starts where it runs and the ring where it was. The reference's delay is set from the divider's next edge in the snapshot's run, so the phase step at the first reference edge is the one chosen. One run from such a start to settling plus 1 us is still over 30 CPU-minutes, so the loop bench uses the two-run form (see the README).
