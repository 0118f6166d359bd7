include = "tests/cases/datasheet_limits.toml"
name = "datasheet"

[[cell]]
name = "pixel"
layout = "build/gds/pixel.gds"

[[cell]]
name = "colsrc"
layout = "build/gds/colsrc.gds"

[[spec]]
name = "pedestal"
figure = "reset.pedestal_mV"
min = -30
max = 30
unit = "mV"
about = "reset pedestal"

[[spec]]
name = "level"
figure = "frame.column_reset_V"
max = 2.2
unit = "V"
samples = 3
about = "column at the reset sample"
