# DCO ring with twice-minimum PMOS length

The first ring used L = 0.3 um for both devices of each inverter. At 1.5 V the pfet_01v8 gives about 36 uA/um at that length against 114 uA/um at 0.15 um, so the pull-up set the speed. The bare ring (Wn = 16 um, Wp = 64 um, no banks) ran at only 1.5 GHz, and with the banks needed for the range it could not reach the top of the range at 0.6 MHz fine steps and a fine span of three band steps within the 3 mA budget.

We kept the NMOS at 0.3 um and moved the PMOS to 0.15 um, which raised the bare ring to about 3 GHz and left room for the starving and the banks. The PMOS flicker noise is higher for it, which the phase-noise estimate must pick up.

Shown by exploratory ring decks at tt, 25 C, before the dco testbench existed.
