kind = "analog"
kit = "sky130"

[[corner]]
name = "tt"
process = "tt"
vdd = 1.8
temp = 27

[[corner]]
name = "ss_cold"
process = "ss"
vdd = 1.62
temp = -40
res = "high"
cap = "high"

[[bench]]
name = "slice"
deck = "benches/slice.sp"

[[spec]]
name = "slice_read_write"
figure = "slice.bits_ok"
min = 4
about = "Drawn slice alone"
