# Regulator under the DCO's largest current

The ldo bench judged its dropout with its own ideal load of 0 and 4 mA, and its only run with the real DCO as the load sat near 0.75 GHz. The DCO draws most at its top setting (range 7, band 15, fine 255), and nothing showed the regulator's headroom there.

The bench's run at no load now also starts the DCO at that setting from an operating point with its ring on, runs it for 300 ns, and takes its mean current over the last 100 ns. That current then loads the regulator as the ideal load in an operating point with the DCO off, and the bench prints vdd minus vreg as dropout_dco_mv, judged by the row ldo_dropout_dco against the same 285 mV as ldo_dropout.

| Corner | DCO at its top setting | Mean current | dropout_dco_mv | dropout_mv at no load |
|---|---|---|---|---|
| tt, 25 C | 1.20 GHz | 2.14 mA | 313.0 mV | 306.4 mV |
| ss, 125 C | 1.05 GHz | 1.85 mA | 297.1 mV | 288.2 mV |

At the DC level the regulator gives up 6.6 mV at tt and 8.9 mV at ss for the DCO's largest current, 3 to 5 Ohm. A running ring loads it harder, because it draws its current in pulses and the regulator is still recovering from the ring's start for over 1 us, so the figure is the least dropout the DCO can cause, which is the side the row bounds.

Shown by the ldo bench at tt and ss, iload 0 (signoff sim, schematic).
