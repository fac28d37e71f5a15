* girb bitline precharge and equaliser
.subckt precharge bl blb pch_b vdd
* pull-ups bring a fully written bitline to within 10 mV of vdd in about 0.5 ns at ss_cold, well inside the low phase
xpull_bl bl pch_b vdd vdd sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpull_blb blb pch_b vdd vdd sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* equaliser, half width: it only shares charge between the two lines
xequal bl pch_b blb vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
.ends
