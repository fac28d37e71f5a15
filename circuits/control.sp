* girb control: input latches and flops, replica-timed wordline enable, precharge timer
.subckt control clk cs we addr0 addr1 addr2 addr3 addr4 addr5 din0 din1 din2 din3
+ a0 a1 a2 a3 a4 a5 a0_b a1_b a2_b a3_b a4_b a5_b d0 d1 d2 d3
+ pch_b wl_en rd_en wr_en wen vdd vss

* latch enable
* the latches close on the clk pin itself (pmos side) and one nor later (nmos side), and reopen
* only once precharge is back on and the timer has run out
xidle pch_b timer idle vdd vss control_nor2
xbusy idle busy vdd vss control_inv2
xopen clk busy open vdd vss control_open

* cs latch
xcs cs clk busy open cs_l vdd vss control_latch

* access
* the clock of the second stages, the replica and precharge; a latched cs low keeps it low
xacc_n clk cs_l access_b vdd vss control_nand2_x2
xacc access_b access vdd vss control_inv3

* we and address flops
xwe we clk busy open access we_l we_lb vdd vss control_flop
xaddr0 addr0 clk busy open access a0 a0_b vdd vss control_flop
xaddr1 addr1 clk busy open access a1 a1_b vdd vss control_flop
xaddr2 addr2 clk busy open access a2 a2_b vdd vss control_flop
xaddr3 addr3 clk busy open access a3 a3_b vdd vss control_flop
xaddr4 addr4 clk busy open access a4 a4_b vdd vss control_flop
xaddr5 addr5 clk busy open access a5 a5_b vdd vss control_flop

* data flops, loaded only in writes
* a second latch on the we pin gates their second stages, so that reads leave d0 to d3 still
xwrite we clk busy open write write_b vdd vss control_input_latch
xdin0 din0 clk busy open access write d0 vdd vss control_flop_data
xdin1 din1 clk busy open access write d1 vdd vss control_flop_data
xdin2 din2 clk busy open access write d2 vdd vss control_flop_data
xdin3 din3 clk busy open access write d3 vdd vss control_flop_data

* replica of the address path
* a second stage set in every access, whose output makes the slow falling edge of a flop into the
* longest address route and the fanout of a0, the heaviest line
xreplica access access_b replica vdd vss control_replica
xrload1 replica vdd vss control_load_nand3
xrload2 replica vdd vss control_load_nand3
xrload3 replica vdd vss control_load_and3
xrload4 replica vdd vss control_load_and3
xready replica ready vdd vss control_inv_low

* precharge off
xpch access_b t3 pch_b vdd vss control_nand2_pch

* wordline, mux and write enables
* wl_en waits for the replica as well as precharge off; clk rather than access ends it, since a
* latched cs low already holds pch_b low
xgo_n clk pch_b ready go_b vdd vss control_nand3
xwl_en go_b wl_en vdd vss control_inv3
xrd_n wl_en we_lb rd_b vdd vss control_nand2_x2
* rd_en also runs to the sense timer at the far end of the array
xrd rd_b rd_en vdd vss control_inv3
xwr_n wl_en we_l wr_b vdd vss control_nand2
xwr wr_b wr_en vdd vss control_inv
xwen_n wl_en we_l wen_b vdd vss control_nand2
xwen wen_b wen vdd vss control_inv2

* timer chain from wl_en, which holds precharge off and the latches closed until the wordline has fallen
xt1 wl_en t1 vdd vss control_delay
xt2 t1 t2 vdd vss control_delay
xt3 t2 t3 vdd vss control_delay
xt4 t3 timer vdd vss control_delay

* wire estimates for the drawn macro, all at 0.15 fF/um
* the control sits below the row decoder at the array's corner, beside the column periphery

* across the thirteen input stages and the replica, 60 um
cclk clk vss 9f
cbusy busy vss 9f
copen open vss 9f
caccess access vss 9f
cwrite write vss 3f
ccs_l cs_l vss 3f

* a2 to a5 and complements, 60 um up the row decoder to two predecoder gates each
ca2 a2 vss 9f
ca2_b a2_b vss 9f
ca3 a3 vss 9f
ca3_b a3_b vss 9f
ca4 a4 vss 9f
ca4_b a4_b vss 9f
ca5 a5 vss 9f
ca5_b a5_b vss 9f

* a0, a1 and complements, 40 um across to the column decoder
ca0 a0 vss 6f
ca0_b a0_b vss 6f
ca1 a1 vss 6f
ca1_b a1_b vss 6f

* the replica's own route, as long as the a2 to a5 routes
creplica replica vss 9f

* we_l and we_lb to the enable gates, 30 um
cwe_l we_l vss 4.5f
cwe_lb we_lb vss 4.5f

* data along the bottom to each bit's write driver, 20 um out of the control and 23 um a bit
* (28, 51, 74 and 96 um)
cd0 d0 vss 4.2f
cd1 d1 vss 7.7f
cd2 d2 vss 11f
cd3 d3 vss 14.4f

* rd_en along the column periphery to the sense timer, 90 um
crd_en rd_en vss 13.5f

* strobes across the 16 columns, 50 um
cpch_b pch_b vss 8f
cwen wen vss 7f
.ends

* input latch, transparent while open is high and both clk and busy are low
.subckt control_input_latch d clk busy open q qb vdd vss
* pin delay, a transmission gate held on
* each pin reaches the pass gate through it, so that a pin changing at the clk edge arrives after
* open has closed the nmos side; 0.3 um long for 0.9 V of storage margin at ss_cold with a 400 ps
* clk edge, and no more, since it lengthens the setup path (0.75 ns for write at ss_cold); its gates
* are tied, yet it adds 12 fJ to the control bench's cycle with cs low at tt
xdn d vdd slow vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdp d vss slow vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* pass gate, minimum, since setup is long
xgn slow open q vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xgp1 slow clk gp vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xgp2 gp busy q vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* storage and feedback, minimum
* the feedback is off while open, so the pass gate never fights it; its nmos side holds only
* while clk is high, since nothing reads q after the clk fall
xsn qb q vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsp qb q vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xkp1 k1 qb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xkp2 q open k1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xkn1 q qb k2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xkn2 k2 clk vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends

* cs latch: the input latch with an output for one access nand input and 20 um
.subckt control_latch d clk busy open y vdd vss
xlatch d clk busy open q qb vdd vss control_input_latch
xon y qb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xop y qb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.18 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
.ends

* flop: the input latch, then a second stage set or cleared while access is high
.subckt control_flop d clk busy open access y y_b vdd vss
xlatch d clk busy open q qb vdd vss control_input_latch

* second stage, minimum stacks
* access nearest the output, so that a pull-down starts from a discharged middle node
xset hold_b access set_mid vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xset_q set_mid q vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xclear hold access clear_mid vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xclear_q clear_mid qb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* keepers, minimum but for 0.55 um cross-coupled pmos that pull the slow side up
* while access is high, the pull-up of the side that the first stage wants low is cut by q or qb,
* so the stacks need not fight it; while access is low both pull-ups are on, so neither side
* floats while the first stage follows the pin or cs stays low
xkeep_q up_b q vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xkeep_sb up_b access vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xkeep_pb hold_b hold up_b vdd sky130_fd_pr__pfet_01v8 w=0.55 l=0.18 ad=0.1595 as=0.1595 pd=1.68 ps=1.68
xkeep_nb hold_b hold vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xkeep_qb up qb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xkeep_s up access vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xkeep_p hold hold_b up vdd sky130_fd_pr__pfet_01v8 w=0.55 l=0.18 ad=0.1595 as=0.1595 pd=1.68 ps=1.68
xkeep_n hold hold_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* outputs for two to four decoder inputs and 40 to 60 um, 15 to 22 fF
xon y hold_b vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xop y hold_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.18 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xobn y_b hold vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xobp y_b hold vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.18 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
.ends

* data flop: control_flop with write at the foot of both stacks and one output
.subckt control_flop_data d clk busy open access write y vdd vss
xlatch d clk busy open q qb vdd vss control_input_latch

* second stage, minimum stacks
xset hold_b access set_mid vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xset_q set_mid q set_low vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xset_w set_low write vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xclear hold access clear_mid vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xclear_q clear_mid qb clear_low vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xclear_w clear_low write vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* keepers as in control_flop
* in a read both pull-ups stay on through write, since the stacks are off
xkeep_q up_b q vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xkeep_sb up_b access vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xkeep_wb up_b write vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xkeep_pb hold_b hold up_b vdd sky130_fd_pr__pfet_01v8 w=0.55 l=0.18 ad=0.1595 as=0.1595 pd=1.68 ps=1.68
xkeep_nb hold_b hold vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xkeep_qb up qb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xkeep_s up access vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xkeep_w up write vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xkeep_p hold hold_b up vdd sky130_fd_pr__pfet_01v8 w=0.55 l=0.18 ad=0.1595 as=0.1595 pd=1.68 ps=1.68
xkeep_n hold hold_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* output for one write driver input and up to 96 um, 9 to 20 fF
xon y hold_b vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xop y hold_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.18 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
.ends

* replica second stage
* control_flop's second stage and outputs with q tied high, so that every access sets it; reset
* clears it between accesses
.subckt control_replica access reset y_b vdd vss
* sizes as in control_flop
xset hold_b access set_mid vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xset_q set_mid vdd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xclear hold access clear_mid vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xclear_q clear_mid vss vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xkeep_q up_b vdd vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xkeep_sb up_b access vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xkeep_pb hold_b hold up_b vdd sky130_fd_pr__pfet_01v8 w=0.55 l=0.18 ad=0.1595 as=0.1595 pd=1.68 ps=1.68
xkeep_nb hold_b hold vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xkeep_qb up vss vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xkeep_s up access vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xkeep_p hold hold_b up vdd sky130_fd_pr__pfet_01v8 w=0.55 l=0.18 ad=0.1595 as=0.1595 pd=1.68 ps=1.68
xkeep_n hold hold_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xon y hold_b vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xop y hold_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.18 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xobn y_b hold vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xobp y_b hold vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.18 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* reset at twice the keeper's width, so that it wins against the held hold
xreset hold reset vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
.ends

* column decoder nand3 input, sizes of column_decoder_nand3
.subckt control_load_nand3 a vdd vss
xn vss a vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xp vdd a vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
.ends

* column decoder and3 input, sizes of column_decoder_and3 and row_decoder_and3
.subckt control_load_and3 a vdd vss
xn vss a vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xp vdd a vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
.ends

* latch-enable nor
* the wide clk pull-down alone closes the nmos side of thirteen pass gates; the pull-up only
* reopens them at the end of the cycle
.subckt control_open clk busy y vdd vss
xna y clk vss vss sky130_fd_pr__nfet_01v8 w=2.52 l=0.15 ad=0.7308 as=0.7308 pd=5.62 ps=5.62
xnb y busy vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpa n1 clk vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xpb y busy n1 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
.ends

* delay stage, about 150 ps at tt
* a minimum inverter starved by long devices tied on, so that the long gates never switch
.subckt control_delay a y vdd vss
xn y a n1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xns n1 vdd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1.0 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xp y a p1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xps p1 vss vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=1.0 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
.ends

* minimum inverter, pmos at twice the nmos for even edges
.subckt control_inv a y vdd vss
xn y a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xp y a vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.18 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
.ends

* inverter with a low trip point, strong nmos and weak pmos, so that the replica must fall
* well past half before ready rises
.subckt control_inv_low a y vdd vss
xn y a vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xp y a vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends

* 2x inverter for busy, wen and rd_en, 20 to 30 fF
.subckt control_inv2 a y vdd vss
xn y a vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xp y a vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.18 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
.ends

* 3x inverter for access and wl_en, 27 to 42 fF
.subckt control_inv3 a y vdd vss
xn y a vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xp y a vdd vdd sky130_fd_pr__pfet_01v8 w=2.52 l=0.18 ad=0.7308 as=0.7308 pd=5.62 ps=5.62
.ends

* nand2, series nmos at 2x so the fall matches a minimum inverter
.subckt control_nand2 a b y vdd vss
xna y a n1 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xnb n1 b vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xpa y a vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.18 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xpb y b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.18 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
.ends

* access nand, 2x for the access inverter, the pch_b nand and the replica reset
.subckt control_nand2_x2 a b y vdd vss
xna y a n1 vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xnb n1 b vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xpa y a vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xpb y b vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
.ends

* pch_b driver, 2x for about 78 fF of precharge gates and wire
* wl_en waits far longer than pch_b needs to rise, so the drive is kept low for energy
.subckt control_nand2_pch a b y vdd vss
xna y a n1 vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xnb n1 b vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xpa y a vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.18 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xpb y b vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.18 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
.ends

* nand3, series nmos at 3x
.subckt control_nand3 a b c y vdd vss
xna y a n1 vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xnb n1 b n2 vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xnc n2 c vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xpa y a vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xpb y b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xpc y c vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
.ends

* nor2, series pmos at 2x for one gate input
.subckt control_nor2 a b y vdd vss
xna y a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xnb y b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpa n1 a vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.18 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xpb y b n1 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.18 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
.ends
