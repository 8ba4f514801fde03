include = "signoff/ticsa.limits.toml"

[library]
cells = ["ticsa_bitcell", "ticsa_timing", "ticsa_slice", "sg13g2_inv_1"]
schematic = "build/xschem/{cell}.spice"

[[cell]]
name = "ticsa_slice"
layout = "build/layout/ticsa_slice.gds"
parasitics = "c"

[[cell]]
name = "sg13g2_inv_1"
schematic = ""

[[bench]]
name = "read"
deck = "benches/read.sp"

[[bench]]
name = "offset"
deck = "benches/offset.sp"

[[bench]]
name = "fragment"
deck = "benches/fragment.sp"

[[bench]]
name = "bitcell_write"
deck = "benches/bitcell_write.sp"

[[bench]]
name = "model"
command = "python3 benches/model.py"

[[spec]]
name = "fragment_mismatch"
figure = "fragment.errors"
max = 0
unit = "bits"
about = "Bit-order words and the March C- fragment, fixed-seed mismatch"
samples = 2

[[spec]]
name = "cell_write_sf"
figure = "bitcell_write.flipped"
min = 1
about = "Bitcell alone with its bitline load writes both values"
corners = ["sf"]
