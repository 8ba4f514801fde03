include = "signoff/ticsa_slice.limits.toml"

[library]
cells = ["ticsa_slice", "ticsa_slice_pair", "ticsa_senseamp"]
layout = "build/layout/{cell}.gds"

[[cell]]
name = "ticsa_senseamp"
layout = ""

[[bench]]
name = "offset"
deck = "benches/offset.sp"

[[bench]]
name = "kit_rules"
cell = "ticsa_slice"
command = "python3 layout/kit_rules.py build/layout/ticsa_slice.gds"

[[spec]]
name = "kit_rules_slice"
figure = "kit_rules.violations"
max = 0
about = "Substrate-tie distance (LU.b) of the slice, own script"
