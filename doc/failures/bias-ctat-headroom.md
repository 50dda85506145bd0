# CTAT leg out of headroom at ss and -40 C

The first CTAT leg put the gate-source voltage of an nfet (W 16 um, L 2 um, at 5 uA) across Rctat through an nfet follower, with a pfet diode (W 8 um, L 2 um) on the follower's drain to mirror the current to ibias_dco. At -40 C the pfet diode needs well over 1 V and the sensed Vgs about 0.6 V, which leaves no room for the follower, worst at ss with 1.71 V. The loop saturated there and the voltage on Rctat rose from -40 C to 27 C instead of falling, so the CTAT current grew over that range, and the mix could not be flattened below 12% at tt and 25% at ss (operating points from -40 C to 125 C, schematic).

We moved the sense device into weak inversion (W 80 um, L 1 um, at a quarter unit, about 1.3 uA), which lowers its Vgs to about 0.5 V and steepens its fall with temperature, and widened the pfet diode to W 64 um, L 1 um. Rctat became 540 squares (about 180 kOhm). With 0.9 of the PTAT unit added, ibias_dco now moves by 1.3% at tt, 2.2% at ss and 1.1% at ff from -40 C to 125 C (bias bench, idco_drift_pct, schematic).

An alternative was tried and dropped, which split a PTAT current between an nfet diode and a resistor and subtracted the diode's share at the output. The diode then carries a current that grows with temperature, so its Vgs barely falls and the resistor current is nearly flat.
