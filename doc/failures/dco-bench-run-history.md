# DCO testbench results depended on run order

The first testbench altered the codes and ran one transient after another. Band 15 at fine code 0 read 0.697 GHz in the full sweep but 0.712 GHz when run alone. The plates of switched-off band capacitors float, so each operating point inherited their voltages from the previous run.

The testbench then called reset before it applied each setting. It is now one transient in segments, so the plates keep their real history. Only the two temperature ends at its close are fresh transients, and they run with `option temp` and without reset, because reset would also restore the codes.

Shown by the dco testbench at tt, 25 C.
