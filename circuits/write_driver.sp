* girb write driver
.subckt write_driver din wen wbl wblb vdd vss
* data inverter, minimum size: it drives one nand input
* its pmos is off while din is high, so it is 0.18 long against leakage and 1.0 wide to keep its drive
xdin_n din_b din vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdin_p din_b din vdd vdd sky130_fd_pr__pfet_01v8 w=1.0 l=0.18 ad=0.29 as=0.29 pd=2.58 ps=2.58

* enable gating for wblb (din high)
* 0.84 um nand, whose stacked nmos are then about as strong as one pmos, and a 1:2 inverter for the line driver gates
* the inverter's pmos is off while wen is low, so it is 0.18 long against leakage and 2.0 wide to keep its drive
xnand_blb_na nand_blb wen stack_blb vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xnand_blb_nb stack_blb din vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xnand_blb_pa nand_blb wen vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xnand_blb_pb nand_blb din vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xdrive_blb_n drive_blb nand_blb vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xdrive_blb_p drive_blb nand_blb vdd vdd sky130_fd_pr__pfet_01v8 w=2.0 l=0.18 ad=0.58 as=0.58 pd=4.58 ps=4.58

* enable gating for wbl (din low)
xnand_bl_na nand_bl wen stack_bl vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xnand_bl_nb stack_bl din_b vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xnand_bl_pa nand_bl wen vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xnand_bl_pb nand_bl din_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xdrive_bl_n drive_bl nand_bl vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xdrive_bl_p drive_bl nand_bl vdd vdd sky130_fd_pr__pfet_01v8 w=2.0 l=0.18 ad=0.58 as=0.58 pd=4.58 ps=4.58

* line drivers
* the 1.5 um pull-down in series with the 1.0 um mux leg takes the bitline to near 0 V, far under the cell trip point
* the 1.0 um pull-up holds an idle write line high, so an open write leg never discharges its bitline
xline_wblb_n wblb drive_blb vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xline_wblb_p wblb drive_blb vdd vdd sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xline_wbl_n wbl drive_bl vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xline_wbl_p wbl drive_bl vdd vdd sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends
