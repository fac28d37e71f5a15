* typed by girb/netlist.py (python3 -m girb.netlist); do not edit by hand

.subckt slice wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 pch_b rsel_b wsel din wen se le dout pending rbl rblb wbl wblb vdd_array vdd vss
xcol bl blb wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 pch_b rsel_b wsel rbl rblb wbl wblb vdd_array vss column
xwd din wen wbl wblb vdd vss write_driver
xsa rbl rblb pch_b se le dout pending vdd vss sense_amp
.ends
