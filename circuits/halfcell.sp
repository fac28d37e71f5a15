* girb half bit cell: one inverter and its access device
.subckt halfcell bit wl in out vdd vss
* pull-down: smallest width whose worst read SNM keeps 3 sigma of mismatch above 150 mV (make sizing)
xpd out in vss vss sky130_fd_pr__nfet_01v8 w=0.58 l=0.15 ad=0.1682 as=0.1682 pd=1.74 ps=1.74
* load: 0.19 long because 0.15 leaks 3.6 nA a cell at ff 1.98 V 85 C, over the 1.05 nA share
xpu out in vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.19 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* access: minimum size, the weakest read disturb for the area
xpg bit wl out vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends
