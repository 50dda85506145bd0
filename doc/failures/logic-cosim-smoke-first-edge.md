# The cosim smoke test expected the enables before any clock edge

tests/rtl/cosim.sh expected en_dco 300 ps after the reset falls (1.05 ns in the smoke deck), but it rose at 10.39 ns. The d_cosim wrapper now passes the logic's outputs only once the reset has fallen and then the divider and the reference have each had a rising edge, because Verilator starts the reset synchronisers at zero, so their outputs have no falling edge and every register takes its reset value on its domain's first clock edge.

The check now expects en_dco 300 ps after the first reference edge that follows the reset, between 10.3 and 10.5 ns. ngspice with Verilator, no corner.
