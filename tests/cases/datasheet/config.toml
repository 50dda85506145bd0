include = "tests/cases/datasheet/limits.toml"

[[spec]]
name = "dco_current"
figure = "dco.current_ma"
max = 3
unit = "mA"
about = "DCO current from vreg at 0.75 GHz; schematic"

[[spec]]
name = "power"
figure = "loop.power_mw"
max = 16
unit = "mW"
about = "supply power in lock"
