# Divider-domain flops unknown after a reset held from time zero

The first runs of the logic bench held supply_good low from time zero. Icarus gives no edge for a variable that starts at 0, so the asynchronous resets of the divider and divider-halved domains never fired, those flops kept their unknown power-up state, and lor, dco_range and band went unknown once the DCO started. The reference domain looked fine only because its flops also see the reset level on their clock edges.

The bench now starts supply_good unknown and drives it low 1 ns later, which is what a supply that comes up gives, so every asynchronous reset sees its edge. The outputs_known check counts any unknown code or flag after reset in every case.
