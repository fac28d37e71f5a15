include = "signoff/girb.limits.toml"

[[bench]]
name = "macro"
deck = "benches/macro.sp"

[[bench]]
name = "snm"
deck = "benches/snm.sp"

[[bench]]
name = "leakage"
deck = "benches/leakage.sp"

[[spec]]
name = "cell_leakage"
figure = "leakage.cell_na"
max = 3.0
unit = "nA"
corners = ["ss_cold"]
about = "One bit cell's leakage"
