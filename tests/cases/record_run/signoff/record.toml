# record test configuration
include = "signoff/record.limits.toml"
name = "record"

[library]
cells = ["tia_core", "poststage", "offset_loop", "bias"]
schematic = "spice/{cell}.spice"

[[cell]]
name = "tia_core"
layout = "build/layout/tia_core.gds"
