# DCO LVS against the estimated wire loads

The first LVS of the drawn DCO failed with "the schematic holds ideal elements, which can't be drawn: Cw_ring1, Cw_ring2, Cw_ring3, Cw_vstarve, Cw_ibias and 42 more". These are the schematic's estimated wire loads, 47 capacitors from each net to vss, which the extraction replaces.

The drawn DCO is matched against build/layout/dco_schematic.spice, which `make layout` writes from the schematic netlist without its `Cw_` cards. The schematic itself keeps its wire loads while the IP's configuration still simulates the schematic DCO.

Shown by `signoff run signoff/caddis_dco.toml --only lvs`.
