# DCO layout script hid Magic's snap command

The first version of layout/dco.tcl had a helper `proc snap {value}` that rounds a coordinate to the 5 nm grid. Magic's Tcl commands live in the same global namespace, so the helper replaced Magic's own `snap` command, which the kit's device generators call as `snap internal` while they draw. Every generator call then stopped with `wrong # args: should be "snap value"` (128 times in the log), and the GDS held wires but almost no devices.

The helper is now `on_grid`. A layout script must not define a proc with the name of a Magic command (snap, box, paint, label, move, select and so on).

Shown by `make layout` and the log in build/layout/dco.log.
