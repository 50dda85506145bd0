# LDO dropout at ss with no load

With no load vreg sat about 9 mV above 5/6 vdd at ss (1.434 V against 1.425 V at 1.71 V), so the ldo bench read 276 to 278 mV of dropout against the 285 mV row. At 4 mA it sat on 5/6 vdd.

The cause is the OTA's systematic offset. With no load the pass gate sits far above the diode side of the PMOS mirror, and the unequal drain voltages of the mirror pair shift the input by a few mV, which the feedback gain of 1.5 carries to vreg.

Rbottom of the reference divider is now 392 um against 400 um for Rtop, so the reference sits about 0.9% under 5/9 vdd. With the offset on top, vreg sits 0.4% under 5/6 vdd with no load and 1% under at 4 mA (1.494 V and 1.485 V at tt). At ss the bench now reads 288.2 mV of dropout with no load and 299.3 mV at 4 mA. The no-load offset also shrank a little when the feedback floor rose to 26 uA.

Shown by the ldo bench at tt and ss, iload 0 and 4m (schematic).
