# Loop model: an OSDI model card that loses its first parameter

In the first model runs the loop drove the fine code to 0 and stayed there. A test deck of the DCO model alone at band 7 and fine code 0 ran at 0.754 GHz, which is what the Verilog-A file's default period gives, where the fitted law gives 0.522 GHz. In ngspice 45 a card written as `.model name dco_phase(t_base=...)`, with no space before the parenthesis, silently drops its first parameter, here the base period. The other parameters, and subcircuit parameters in braces, are taken (`showmod` shows them).

The deck now writes the DCO's card with a space before the parenthesis, and a unit test checks the form. The loop bench's behavioural DCO in model/blocks.spice wrote its card in the same dropped form, so it ran at its default frequency rather than the fitted one. It now uses the phase-integrating DCO with its card written with the space.

Seen in the model deck at tt with block figures typed in from the loop bench's tt run.
