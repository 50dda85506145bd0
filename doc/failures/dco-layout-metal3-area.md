# DCO layout spine shorter than the metal3 area rule

The same DRC run gave one m3.6 marker (KLayout) and three met3.6 markers (Magic) at one place on the left edge. The spine of boost, which appears in one row only, joined a single track and was a 0.4 um square, 0.16 um2 against the 0.24 um2 minimum.

boost no longer has a spine, because its track already joins everything on it, and every spine is now drawn at least 0.8 um long.

Shown by `signoff run signoff/caddis_dco.toml --only drc`.
