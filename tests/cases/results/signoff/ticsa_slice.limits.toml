kind = "analog"

[[spec]]
name = "slice_offset_sigma"
figure = "offset.offset_mv"
max = 15
unit = "mV"
about = "Sense amplifier input offset sigma of the extracted slice, no trim"
