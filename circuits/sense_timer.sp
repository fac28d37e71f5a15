* girb sense timer: the replica wordline driver and the se gate on the replica bitline
* after Amrutur and Horowitz, 'A replica technique for wordline and sense control in low-power SRAMs'
.subckt sense_timer rd_en replica_bl replica_wl se vdd vss

* replica wordline
* rd_en is wl_en gated by a read, two stages as the predecoder's and3; these two stand for the row nand2 and
* the wordline driver, scaled from 42 fF of wordline to the 13 fF of the replica cells' access gates and the
* drawn strap, which rises 15 to 65 ps before a real wordline (sense bench, every corner)
xwl_n wl_b rd_en vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xwl_p wl_b rd_en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.18 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xdrive_n replica_wl wl_b vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* off in standby with the replica wordline low, so 0.18 long against leakage
xdrive_p replica_wl wl_b vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.18 ad=0.4872 as=0.4872 pd=3.94 ps=3.94

* se gate
* one inverter on the replica bitline drives se itself, because three stages took 250 ps at tt and set se by
* gate delay rather than by the cells; its pmos is wide for the 30 fF of se, which puts the trip above half of
* vdd, and 0.18 long because it is off in standby with the replica bitline precharged
xse_n se replica_bl vss vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78
xse_p se replica_bl vdd vdd sky130_fd_pr__pfet_01v8 w=3.6 l=0.18 ad=1.044 as=1.044 pd=8.18 ps=8.18

* wire estimates, 0.15 fF/um
* the replica wordline from the driver to the foot of the replica column's strap, 3 um
creplica_wl replica_wl vss 0.5f
* se from the replica column at the far end back across the 16 columns, 90 um
cse se vss 13.5f
.ends
