kind = "models"

[[spec]]
name = "access_time"
figure = "read.access_ns"
max = 4.0
unit = "ns"
about = "Read access, clock edge to valid data"

[[spec]]
name = "bitline_split"
figure = "read.split_mv"
min = 100
unit = "mV"
about = "Bitline differential at sense enable"

[[spec]]
name = "offset_sigma"
figure = "offset.offset_mv"
max = 15
unit = "mV"
about = "Sense amplifier input offset, sigma | no trim"

[[spec]]
name = "model_agreement"
figure = "model.access_error_pct"
max = 10
unit = "%"
about = "Timed model against transistor access time"

[[spec]]
name = "slice_area"
figure = "ticsa_slice.area_um2"
unit = "um2"
about = "Drawn column slice, reported and not bound"
stretch = true
