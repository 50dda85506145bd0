# Verilator rejected the cosim parameters set with -G

The first caddis_cosim declared its configuration as sized parameters (`parameter logic [7:0] KP`). Building it with `ngspice vlnggen -- -GKP=40 ...` stopped on WIDTHTRUNC warnings, because Verilator takes every -G value as a 32-bit constant and stops on warnings by default.

The parameters are now plain `int` and are cut to their port widths inside the wrapper, so any decimal -G value builds. This showed up in the vlnggen build of tests/rtl/cosim.sh, which has no corner.
