* girb completion: the hold latch enable, up once all four sense amplifiers have decided
.subckt completion clk pending0 pending1 pending2 pending3 le vdd vss
* down at the clk fall, before se falls
xdone01 pending0 pending1 done01 vdd vss completion_nor2
xdone23 pending2 pending3 done23 vdd vss completion_nor2
xle_n clk done01 done23 le_b vdd vss completion_nand3
xle le_b le vdd vss completion_inv2

* wire estimates, 0.15 fF/um
* completion lines back from the four sense amplifiers, 90 um
cpending0 pending0 vss 13.5f
cpending1 pending1 vss 13.5f
cpending2 pending2 vss 13.5f
cpending3 pending3 vss 13.5f
* le across the 16 columns, 50 um
cle le vss 7f
.ends

* nor2, series pmos at 2x for one gate input
.subckt completion_nor2 a b y vdd vss
xna y a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xnb y b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpa n1 a vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.18 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xpb y b n1 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.18 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
.ends

* nand3, series nmos at 3x
.subckt completion_nand3 a b c y vdd vss
xna y a n1 vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xnb n1 b n2 vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xnc n2 c vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xpa y a vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xpb y b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xpc y c vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
.ends

* 2x inverter for le, 20 fF
.subckt completion_inv2 a y vdd vss
xn y a vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xp y a vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.18 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
.ends
