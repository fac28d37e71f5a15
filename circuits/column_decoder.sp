* girb column decoder: read selects low-active, write selects high-active
.subckt column_decoder a0 a1 a0_b a1_b rd_en wr_en rsel_b0 rsel_b1 rsel_b2 rsel_b3
+ wsel0 wsel1 wsel2 wsel3 vdd vss

* read legs
xr0 rd_en a0_b a1_b rsel_b0 vdd vss column_decoder_nand3
xr1 rd_en a0 a1_b rsel_b1 vdd vss column_decoder_nand3
xr2 rd_en a0_b a1 rsel_b2 vdd vss column_decoder_nand3
xr3 rd_en a0 a1 rsel_b3 vdd vss column_decoder_nand3

* write legs
xw0 wr_en a0_b a1_b wsel0 vdd vss column_decoder_and3
xw1 wr_en a0 a1_b wsel1 vdd vss column_decoder_and3
xw2 wr_en a0_b a1 wsel2 vdd vss column_decoder_and3
xw3 wr_en a0 a1 wsel3 vdd vss column_decoder_and3

* select wires, 15 um each to the mux legs at 0.15 fF/um
crsel0 rsel_b0 vss 2.3f
crsel1 rsel_b1 vss 2.3f
crsel2 rsel_b2 vss 2.3f
crsel3 rsel_b3 vss 2.3f
cwsel0 wsel0 vss 2.3f
cwsel1 wsel1 vss 2.3f
cwsel2 wsel2 vss 2.3f
cwsel3 wsel3 vss 2.3f
.ends

* drives eight 1 um read-leg pmos gates (four legs) directly
.subckt column_decoder_nand3 en a b y vdd vss
xna y en n1 vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xnb n1 a n2 vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xnc n2 b vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xpa y en vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xpb y a vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xpc y b vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
.ends

* minimum nand3, then an inverter for eight 1 um write-leg nmos gates
.subckt column_decoder_and3 en a b y vdd vss
* a and b stay as they are, because the control's address replica ends in copies of these gates;
* en stays at 0.84, because a wider one loads the control's small wr_en inverter more than it gains
xna y_b en n1 vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xnb n1 a n2 vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xnc n2 b vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xpa y_b en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xpb y_b a vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xpc y_b b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* the pmos is off in standby with wsel low, so it is 0.18 long (under 1 nA against 110 nA at 0.15 at
* ff_hot) and 3.36 wide for the drive lost to the length
xn y y_b vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xp y y_b vdd vdd sky130_fd_pr__pfet_01v8 w=3.36 l=0.18 ad=0.9744 as=0.9744 pd=7.3 ps=7.3
.ends
