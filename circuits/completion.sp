* girb completion: the hold latch enable, up once all four sense amplifiers have decided
.subckt completion clk pending0 pending1 pending2 pending3 le vdd vss
* down at the clk fall, before se falls
xdone01 pending0 pending1 done01 vdd vss completion_nor2
xdone23 pending2 pending3 done23 vdd vss completion_nor2
* clk sits at the foot of the nand3 stack, because it is high long before the last pending line falls
xle_n done01 done23 clk le_b vdd vss completion_nand3
xle le_b le vdd vss completion_inv

* wire estimates, 0.15 fF/um
* the block is placed in the gap between bit 1's and bit 2's stacks (x 40.4 to 53.2 um), at the height of the
* pending and le pins on each sense amplifier's left edge (x = 21.8 b + 9.6 um), routed on met3 over the stacks
* pending0 across bit 0's and bit 1's stacks, 36 um
cpending0 pending0 vss 5.4f
* pending1 across bit 1's stack, 12 um
cpending1 pending1 vss 1.8f
* pending2 from the gap's right edge, 5 um
cpending2 pending2 vss 0.75f
* pending3 across bit 2's stack and the gap to bit 3, 24 um
cpending3 pending3 vss 3.6f
* le from bit 0's pin to bit 3's, 66 um
cle le vss 10f
* clk from the control at the macro's left edge, 60 um
cclk clk vss 9f
.ends

* nor2, its output edge on the le path rises through the series pmos, at 1.2 um: 1.7 um brought le within 45 ps
* of the decision node's top at ff_hot (le_after_decision), and 0.84 um added 50 ps to le at tt
* the pmos are off in standby with the pending lines high, so they are 0.18 long against leakage
.subckt completion_nor2 a b y vdd vss
xna y a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xnb y b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpa n1 a vdd vdd sky130_fd_pr__pfet_01v8 w=1.2 l=0.18 ad=0.348 as=0.348 pd=2.98 ps=2.98
xpb y b n1 vdd sky130_fd_pr__pfet_01v8 w=1.2 l=0.18 ad=0.348 as=0.348 pd=2.98 ps=2.98
.ends

* nand3, skewed for its falling edge, which is on the le path: 4.0 series nmos into the le driver's 9.8 um of gate
* the pmos only raise le_b at the clk fall, ahead of se; the clk one does that into the le driver's gate, so that le
* falls about 0.8 ns before se at tt (le_lead_ps), and the other two are minimum
.subckt completion_nand3 a b c y vdd vss
xna y a n1 vss sky130_fd_pr__nfet_01v8 w=4.0 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xnb n1 b n2 vss sky130_fd_pr__nfet_01v8 w=4.0 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xnc n2 c vss vss sky130_fd_pr__nfet_01v8 w=4.0 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpa y a vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpb y b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpc y c vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
.ends

* le driver for 26 fF: four hold latches' 0.84 gate pairs, 3.9 fF each with their wire in the cell, and 10 fF of le
* the pmos drives the rising edge on the le path, at 5 um, where 9 um gained 3 ps of le_after_decision at ff_hot for 0.02 pJ an access;
* it is off in standby with le low, so 0.18 long
* le falls at the clk fall with time to spare, so the nmos is small
.subckt completion_inv a y vdd vss
xn y a vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xp y a vdd vdd sky130_fd_pr__pfet_01v8 w=5.0 l=0.18 ad=1.45 as=1.45 pd=10.58 ps=10.58
.ends
