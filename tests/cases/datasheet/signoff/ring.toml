include = "signoff/ring.limits.toml"

[[bench]]
name = "ring_osc"
deck = "benches/ring_osc.sp"

[[spec]]
name = "ring_top"
figure = "ring_osc.f_top_mhz"
min = 749
unit = "MHz"
about = "the extracted ring alone, band code 7 at 1.15 V"

[[spec]]
name = "ring_area"
figure = "ring.area_um2"
max = 40000
unit = "um2"
about = "the ring as drawn"
