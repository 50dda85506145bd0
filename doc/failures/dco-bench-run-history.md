# DCO testbench results depended on run order

The first testbench altered the codes and ran one transient after another. Band 15 at fine code 0 read 0.697 GHz in the full sweep but 0.712 GHz when run alone. The plates of switched-off band capacitors float, so each operating point inherited their voltages from the previous run.

The testbench now calls reset before it applies each setting, so every run starts from the same operating point.

Shown by the dco testbench at tt, 25 C.
