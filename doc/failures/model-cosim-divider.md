# Behavioural divider inside d_cosim

The first behavioural loop used its own d_cosim instance for the divider counter, beside the logic's. ngspice crashed with a segmentation fault as soon as both were loaded. d_cosim opens each library with RTLD_GLOBAL, and two Verilated libraries export the same symbols, so the second one binds to the first one's code.

We moved the counter into the logic's library (model/caddis_model_cosim.sv), which holds one d_cosim instance. The behavioural loop then locked, but about once a microsecond the divider output missed a rising edge and one reference cycle saw a 5 ns error. The counter alone is correct in Icarus over every ratio sequence we drove, and a d_cosim deck with only the counter and clean sources shows no miss, so the miss comes from d_cosim's event handling when a divider output and a reference-domain output are produced close together. d_cosim cannot abandon a timestep, and its comments say so.

The transistor loop is not affected: its logic changes outputs only after reference edges. For the model the divider will move to XSPICE primitives, which the event queue backs up correctly. Seen in the behavioural loop at tt (build step "behavioural", 4 us run).
