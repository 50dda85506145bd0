# DCO netlist lost its out port

With range[2:0] added, the dco port line is longer than the width at which xschem wraps its netlist lines. In simulation mode xschem writes the top cell's wrapper as a comment (`**.subckt ...`) and the continuation as `*+ out`. The build's sed uncomments only the `**.subckt` and `**.ends` lines, so the wrapped part stayed a comment and the subcircuit had no `out` port. Any deck then fails on the port count.

The rule that makes build/schematic/CELL.spice must also turn `*+ ` into `+ ` (for example `-e 's/^\*+ /+ /'` in the same sed). Other continuation lines are written as `+ ` and are not touched by it.

Shown by `make build/schematic/dco.spice` after the range ports were added.
