# Drawn DCO output duty too high for the bypass at 0.8 GHz

With the drawn DCO, the bypass bench gave a shortest output phase of 540.6 ps at tt and 553.4 ps at ff against 560 ps, at both reference duties. The DCO itself ran at 56.2% and 54.7% duty there. At ss the bench gave no figure, because its range search took range 6, whose top setting read 0.807 GHz in the search's short window but 0.796 GHz in the code search, and the switching run then ran at 0.789 GHz.

## Cause

The output stage's two comparators set and reset a NAND latch, and out follows the latch's own output. The rising output follows the set edge through one side of the latch, while the falling output waits for the reset edge to raise latch_b and for latch_b to pull latch down. The stage was balanced with 2 fF estimates on these nets, and the drawing puts 27 fF on latch, 33 fF on latch_b, 38 and 34 fF on drive and drive_b, and 55 and 61 fF on set_b and reset_b. The extra latch stage on the falling path then takes far longer than on the schematic. The second comparator's reset_b also falls 40 to 46 ps after its crossing later than set_b does after its own, on the schematic as well as on the drawing.

We checked this on a deck of the extracted DCO with the bias block, the regulator, the divider cell and the switch and buffer at tt, 25 C, range 7, band 7, fine 170 (0.815 GHz), where the ring itself spends 51.0% of its period with ring1 above ring2.

| Change to the extracted netlist | Duty at out |
|---|---|
| none | 55.83% |
| wiring on latch, latch_b, drive and drive_b cut to a tenth | 51.73% |
| wiring on latch and latch_b cut to a tenth | 52.82% |
| wiring on drive and drive_b cut to a tenth | 55.04% |
| wiring on set_b and reset_b cut to a twentieth | 54.84% |

## Fix

The reset side's pull-up in the latch (MP24, latch_reset_p in the layout) is now 2.75 um against the set side's 2 um, in the schematic and the layout together, so latch_b rises early enough to make up for the extra stage. The bypass bench's range search also asks for 0.82 GHz from a range's top setting, because those short tries start on the preload fitted at the range before.

On the same deck, the reset pull-up gave these duties (the schematic columns use its own codes near 0.8 GHz, 0.860 GHz at tt and 0.826 GHz at ff):

| Reset pull-up | tt 25 C | ss 125 C | ff -40 C | schematic tt 25 C | schematic ff -40 C |
|---|---|---|---|---|---|
| 2 um | 55.83% | 56.61% | 54.62% | 52.06% | 50.13% |
| 2.5 um | 52.29% | | | | |
| 2.75 um | 51.03% | 49.56% | 50.83% | | 49.00% |
| 3 um | 49.98% | 48.19% | 49.95% | 50.23% | 48.64% |
| 4 um | 47.00% | | | | |

Widening both stacked pull-downs of the latch from 4 to 8 um instead gave 53.28% at tt. We kept 2.75 um, which leaves the schematic's cold corners furthest from the dco_duty row's 48.5% floor.

With the fix, the bypass bench on the drawn DCO gives 599.2 ps at tt, 619.0 ps at ss and 599.8 ps at ff, with the DCO at 51.6%, 50.0% and 51.1%. On the schematic, the dco bench now reads 49.9 / 51.0% at tt, 49.6 / 50.4% at ss and 48.9 / 51.3% at ff (-40 / 125 C), so dco_duty is met at the hot corners as well, and dco_reach on the drawn DCO stays at 0.761 GHz at ss, -40 C. The dco bench on the drawn DCO reads 52.6 / 49.8% at tt, 50.0% at ss, 125 C and 51.1 / 49.3% at ff, with its other rows as before. The model bench at tt and N 7.5 gave 42.51 ps rms and 247.2 ps pp, against 42.39 and 239.7 before.

Shown by `signoff sim signoff/caddis_drawn.toml bypass --corner C` before and after the fix, the deck above, `signoff sim` of the dco and bypass benches of `signoff/caddis.toml` and of the dco bench on a copy that gives the dco cell its layout, `signoff run signoff/caddis_dco.toml`, and `signoff sim signoff/caddis.toml model --corner tt --at n_target=7.5`.
