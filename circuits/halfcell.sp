* girb half bit cell: one inverter and its access device
.subckt halfcell bit wl in out vdd vss
xpd out in vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xpu out in vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpg bit wl out vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* wire loads: one cell height of bitline, half a cell width of wordline
cbit bit vss 0.3f
cwl wl vss 0.25f
.ends
