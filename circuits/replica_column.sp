* typed by girb/netlist.py (python3 -m girb.netlist); do not edit by hand

.subckt replica_column replica_bl replica_wl pch_b vdd vss
xa0 replica_bl replica_wl vdd q0 vdd vss halfcell
xb0 blb replica_wl q0 vdd vdd vss halfcell
xa1 replica_bl replica_wl vdd q1 vdd vss halfcell
xb1 blb replica_wl q1 vdd vdd vss halfcell
xa2 replica_bl replica_wl vdd q2 vdd vss halfcell
xb2 blb replica_wl q2 vdd vdd vss halfcell
xa3 replica_bl vss vdd q3 vdd vss halfcell
xb3 blb vss q3 vdd vdd vss halfcell
xa4 replica_bl vss vdd q4 vdd vss halfcell
xb4 blb vss q4 vdd vdd vss halfcell
xa5 replica_bl vss vdd q5 vdd vss halfcell
xb5 blb vss q5 vdd vdd vss halfcell
xa6 replica_bl vss vdd q6 vdd vss halfcell
xb6 blb vss q6 vdd vdd vss halfcell
xa7 replica_bl vss vdd q7 vdd vss halfcell
xb7 blb vss q7 vdd vdd vss halfcell
xa8 replica_bl vss vdd q8 vdd vss halfcell
xb8 blb vss q8 vdd vdd vss halfcell
xa9 replica_bl vss vdd q9 vdd vss halfcell
xb9 blb vss q9 vdd vdd vss halfcell
xa10 replica_bl vss vdd q10 vdd vss halfcell
xb10 blb vss q10 vdd vdd vss halfcell
xa11 replica_bl vss vdd q11 vdd vss halfcell
xb11 blb vss q11 vdd vdd vss halfcell
xa12 replica_bl vss vdd q12 vdd vss halfcell
xb12 blb vss q12 vdd vdd vss halfcell
xa13 replica_bl vss vdd q13 vdd vss halfcell
xb13 blb vss q13 vdd vdd vss halfcell
xa14 replica_bl vss vdd q14 vdd vss halfcell
xb14 blb vss q14 vdd vdd vss halfcell
xa15 replica_bl vss vdd q15 vdd vss halfcell
xb15 blb vss q15 vdd vdd vss halfcell
xpre replica_bl blb pch_b vdd precharge
xmux replica_bl blb rbl rblb wbl wblb vdd vss vdd vss colmux
.ends
