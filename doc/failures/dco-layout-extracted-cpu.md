# Cost of the extracted DCO in simulation

Magic extracts every finger as a MOSFET of its own, so the extracted DCO has 1,297 transistors against the schematic's 112 instances (the fine bank alone is 765 fingers of 0.6 um). The dco_alone bench took 5.2 CPU-minutes for its 400 ns run at tt, -40 C, against 0.6 on the merged netlist. The dco bench's 4.5 us run would take about an hour on the flat netlist, far past its 15 minute time-out.

`make layout` now merges the fingers that share their nets, model, width and length into one card with `m` (caddis/extracted.py), which leaves 179 cards, and caddis_dco.toml signs off on that netlist with its `extracted` key. Every capacitor of the extraction is kept.

The first merge summed each finger's ad and as as written. Magic lists some fingers with source and drain the other way round, and their drain area was then added to the merged source. That run gave 0.7701 GHz where the flat netlist gave 0.7734 GHz. With the areas of reversed fingers swapped before they are summed, the merged netlist gives 0.77339 GHz against 0.77344 GHz.

Shown by `signoff sim signoff/caddis_dco.toml dco_alone --corner tt --at temp=-40` on both netlists.
