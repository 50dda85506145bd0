# DCO ring device lengths

The first ring used L = 0.3 um for both devices of each inverter. At 1.5 V the pfet_01v8 gives about 36 uA/um at that length against 114 uA/um at 0.15 um, so the pull-up set the speed. The bare ring (Wn = 16 um, Wp = 64 um, no banks) ran at only 1.5 GHz, and with the banks needed for the range it could not reach the top of the range at 0.6 MHz fine steps and a fine span of three band steps within the 3 mA budget.

We kept the NMOS at 0.3 um and moved the PMOS to 0.15 um, which raised the bare ring to about 3 GHz and left room for the starving and the banks.

Once the ring was fed from a shared starving sink, the NMOS moved to 0.15 um as well. The ring now has to pass the top range current on what is left of vreg above the sink, about 1.3 V at ss and 1.425 V, and with 0.3 um devices the sink fell out of saturation there and the vreg sensitivity rose to 750 MHz/V. The frequency follows the sink current, so the ring devices' own flicker noise matters less than before, and the sink is long and large instead. The phase-noise estimate must take its noise from the sink.

Shown by exploratory ring decks at tt, 25 C, and at ss, -40 C with vreg at 1.425 V.
