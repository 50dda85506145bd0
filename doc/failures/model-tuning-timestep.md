# Model bench: time step too small at a code change at ss

At ss the tuning deck stopped with "Timestep too small" exactly at the second code change, whatever the codes were and wherever that change fell (95, 97 and 100 ns were tried), and the node named was whichever source changed there. In one run the simulator went on instead, and the ring's output stuck high from that instant, so the band 15 point had no edges. The first change and tt and ff were never affected. With the code drivers' source edges at 100 ps instead of 50 ps every change went through, so the model bench's sources now use 100 ps edges. We did not find why the second 50 ps edge fails. The deck still fails rather than report when a segment has no edges.
