kind = "models"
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

[[spec]]
name = "macro_corners"
figure = "macro.bits_ok"
min = 128
about = "Pattern written and read back"

[[spec]]
name = "read_access"
figure = "macro.access_ns"
max = 6
unit = "ns"
corners = ["ss_cold"]
at = {temp = [-40, 85]}
about = "Clock-to-data read access"

[[spec]]
name = "read_snm"
figure = "snm.read_mv"
min = 150
unit = "mV"
about = "Read static noise margin"

[[spec]]
name = "read_snm_mismatch"
figure = "snm.read_mv"
min = 50
unit = "mV"
samples = 100
statistic = "3sigma"
corners = ["tt"]
about = "Read static noise margin, mean minus 3 sigma"

[[spec]]
name = "model_access"
figure = "model.access_error_pct"
max = 15
unit = "%"
corners = ["tt"]
about = "Model access time against the extracted slice"

[[spec]]
name = "standby_low"
figure = "standby.array_na"
max = 300
unit = "nA"
corners = ["ss_cold"]
stretch = true
about = "Array standby current"
