# Loop model: the DCO's phase node at the operating point

The Verilog-A DCO integrates its frequency into a phase node with only a ddt term, so the operating point had no DC path to that node and ngspice reported a singular matrix before falling back on gmin stepping. Once that was fixed with a leak of 1e-21 S (a frequency error of 1e-12 Hz a cycle of phase), the stopped ring sat at sin(0), which put its output exactly on the divider's threshold. The divider's adc_bridge then toggled between the analog and event solutions and the first time step failed with "Too many analog/event-driven solution alternations".

The output is now taken a quarter cycle back, so a ring that has not started sits at 0 V. Seen in the first model runs at tt.
