# DCO layout MIM spacing to the switch stubs

DRC flagged capm.2b_a in the kit's deck (3 markers, metal3 bottom plate to other metal3 under 1.2 um) and capm.11 in Magic (15 markers, MIM to unrelated metal3 under 1.34 um). In each band bank row the first capacitor group began 0.6 um after the last metal3 stub of the band switches beside it.

Every MIM group is now placed 1.6 um further along its row, so its bottom plate is at least 2.2 um from a stub of another net. Groups within a row were already 2 um apart plate to plate.

Shown by `signoff run signoff/caddis_dco.toml --only drc`.
