* typed by girb/netlist.py (python3 -m girb.netlist); do not edit by hand

.subckt column bl blb wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 pch_b rsel_b wsel rbl rblb wbl wblb vdd vss
xr0 bl blb wl0 vdd vss bitcell
xr1 bl blb wl1 vdd vss bitcell
xr2 bl blb wl2 vdd vss bitcell
xr3 bl blb wl3 vdd vss bitcell
xr4 bl blb wl4 vdd vss bitcell
xr5 bl blb wl5 vdd vss bitcell
xr6 bl blb wl6 vdd vss bitcell
xr7 bl blb wl7 vdd vss bitcell
xr8 bl blb wl8 vdd vss bitcell
xr9 bl blb wl9 vdd vss bitcell
xr10 bl blb wl10 vdd vss bitcell
xr11 bl blb wl11 vdd vss bitcell
xr12 bl blb wl12 vdd vss bitcell
xr13 bl blb wl13 vdd vss bitcell
xr14 bl blb wl14 vdd vss bitcell
xr15 bl blb wl15 vdd vss bitcell
xpre bl blb pch_b vdd precharge
xmux bl blb rbl rblb wbl wblb rsel_b wsel vdd vss colmux
.ends
