# Start-up load in a model bin with a negative Pclm

The first cut's start-up pull-up (pfet, W 0.42 um, L 20 um) falls in bin 41 of the continuous pfet models that the benches simulate on (pshort_model.41, L from 8 to 20.2 um, W from 0.42 to 0.55 um). Its channel-length modulation term Pclm is a fit that crosses zero near L = 20 um, and at ss it is -0.00102. A plain ngspice deck with the model check on stops there ("Fatal: Pclm = -0.00102272 is not positive") and aborts the operating point. Signoff's own initialisation sets ng_nomodcheck, so its benches ran on through the fault, and only a deck of our own (the loop bench's dco run at ss) showed it. The kit's binned library puts the same device in its bin 99, whose Pclm stays just above zero, so that library alone would not have caught it.

We shortened the device to L = 15 um, where the bin's own length and width terms give a Pclm near 0.2. The pull-up is about 0.7 uA instead of 0.5 uA, so Mstart_sense was widened from 1 um to 4 um to keep the kick node low once the core runs. The model check (`make modelcheck`, caddis/modelcheck.py) runs every cell's operating point at tt, ss and ff on both libraries with the check on, at the corner's temperature and at -40 C and 125 C. It first runs the first cut's device alone at ss and fails if that does not stop, because the check would then be off. The first cut fails it with the Pclm fatal above, and the new cell passes.
