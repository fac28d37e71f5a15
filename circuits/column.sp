* typed by girb/netlist.py (python3 -m girb.netlist); do not edit by hand

.subckt column bl blb wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 pch_b rsel_b wsel rbl rblb wbl wblb vdd vss
xa0 bl wl0 qb0 q0 vdd vss halfcell
xb0 blb wl0 q0 qb0 vdd vss halfcell
xa1 bl wl1 qb1 q1 vdd vss halfcell
xb1 blb wl1 q1 qb1 vdd vss halfcell
xa2 bl wl2 qb2 q2 vdd vss halfcell
xb2 blb wl2 q2 qb2 vdd vss halfcell
xa3 bl wl3 qb3 q3 vdd vss halfcell
xb3 blb wl3 q3 qb3 vdd vss halfcell
xa4 bl wl4 qb4 q4 vdd vss halfcell
xb4 blb wl4 q4 qb4 vdd vss halfcell
xa5 bl wl5 qb5 q5 vdd vss halfcell
xb5 blb wl5 q5 qb5 vdd vss halfcell
xa6 bl wl6 qb6 q6 vdd vss halfcell
xb6 blb wl6 q6 qb6 vdd vss halfcell
xa7 bl wl7 qb7 q7 vdd vss halfcell
xb7 blb wl7 q7 qb7 vdd vss halfcell
xa8 bl wl8 qb8 q8 vdd vss halfcell
xb8 blb wl8 q8 qb8 vdd vss halfcell
xa9 bl wl9 qb9 q9 vdd vss halfcell
xb9 blb wl9 q9 qb9 vdd vss halfcell
xa10 bl wl10 qb10 q10 vdd vss halfcell
xb10 blb wl10 q10 qb10 vdd vss halfcell
xa11 bl wl11 qb11 q11 vdd vss halfcell
xb11 blb wl11 q11 qb11 vdd vss halfcell
xa12 bl wl12 qb12 q12 vdd vss halfcell
xb12 blb wl12 q12 qb12 vdd vss halfcell
xa13 bl wl13 qb13 q13 vdd vss halfcell
xb13 blb wl13 q13 qb13 vdd vss halfcell
xa14 bl wl14 qb14 q14 vdd vss halfcell
xb14 blb wl14 q14 qb14 vdd vss halfcell
xa15 bl wl15 qb15 q15 vdd vss halfcell
xb15 blb wl15 q15 qb15 vdd vss halfcell
xpre bl blb pch_b vdd precharge
xmux bl blb rbl rblb wbl wblb rsel_b wsel vdd vss colmux
.ends
