# Small configuration for the datasheet table tests
include = "datasheet_limits.toml"

[[spec]]
name = "offset"
figure = "dc.offset_mv"
unit = "mV"
samples = 3
stretch = true

[[spec]]
name = "area"
figure = "core.area_um2"
unit = "um2"
stretch = true
