* girb control: input latches and flops, clocked nand gating, se delay chain
.subckt control clk cs we addr0 addr1 addr2 addr3 addr4 addr5 din0 din1 din2 din3 pending0 pending1 pending2 pending3
+ a0 a1 a2 a3 a4 a5 a0_b a1_b a2_b a3_b a4_b a5_b d0 d1 d2 d3
+ pch_b wl_en rd_en wr_en wen se le vdd vss

* latch enable
* the latches close on the clk pin itself (pmos side) and one nor later (nmos side),
* for hold at the pin, and reopen only once precharge is back on and the timer has run out
xidle pch_b timer idle vdd vss control_nor2
xbusy idle busy vdd vss control_inv4
xopen clk busy open vdd vss control_open

* cs latch
* cs gates the access at the edge itself, so it cannot wait for a second stage
xcs cs clk busy open cs_l vdd vss control_latch

* we, address and data flops
* a latch as above, then a second stage that follows it only while clk is high, so that the
* decoders and write drivers see one change a cycle, just after the edge and before wl_en rises
xwe we clk busy open we_l we_lb vdd vss control_flop
xaddr0 addr0 clk busy open a0 a0_b vdd vss control_flop
xaddr1 addr1 clk busy open a1 a1_b vdd vss control_flop
xaddr2 addr2 clk busy open a2 a2_b vdd vss control_flop
xaddr3 addr3 clk busy open a3 a3_b vdd vss control_flop
xaddr4 addr4 clk busy open a4 a4_b vdd vss control_flop
xaddr5 addr5 clk busy open a5 a5_b vdd vss control_flop
xdin0 din0 clk busy open d0 d0_b vdd vss control_flop
xdin1 din1 clk busy open d1 d1_b vdd vss control_flop
xdin2 din2 clk busy open d2 d2_b vdd vss control_flop
xdin3 din3 clk busy open d3 d3_b vdd vss control_flop

* clock buffer and access gating
xck1 clk clk_b vdd vss control_inv
xck2 clk_b clk_buf vdd vss control_inv2
xacc_n clk_buf cs_l access_b vdd vss control_nand2_x2
xacc access_b access vdd vss control_inv2

* timer chain, tapped for the end of precharge off
xt1 access t1 vdd vss control_delay
xt2 t1 t2 vdd vss control_delay
xt3 t2 t3 vdd vss control_delay
xt4 t3 t4 vdd vss control_delay
xt5 t4 t5 vdd vss control_delay
xt6 t5 timer vdd vss control_delay

* precharge off from access until the inverted tap rises
xpch access_b t5 pch_b vdd vss control_nand2_pch

* wordline, mux and write enables wait for pch_b itself
xgo_n access pch_b go_b vdd vss control_nand2
xwl_en go_b wl_en vdd vss control_inv4
xrd_n wl_en we_lb rd_b vdd vss control_nand2
xrd rd_b rd_en vdd vss control_inv
xwr_n wl_en we_l wr_b vdd vss control_nand2
xwr wr_b wr_en vdd vss control_inv
xwen_n wl_en we_l wen_b vdd vss control_nand2
xwen wen_b wen vdd vss control_inv2

* sense enable in reads, falls one stage after precharge is back on
xse_n timer we_lb se_b vdd vss control_nand2
xse se_b se vdd vss control_inv4

* hold latch enable, after se and down at the clk fall
xle1 timer le1 vdd vss control_delay
xle2 le1 le2 vdd vss control_delay
xle_n access we_lb le2 le_b vdd vss control_nand3
xle le_b le vdd vss control_inv2

* wires across the twelve input stages, about 60 um each
cclk clk vss 9f
cbusy busy vss 9f
copen open vss 9f

* strobes across the 16 columns and data to the write drivers, about 50 um and 30 um
cpch_b pch_b vss 8f
cse se vss 7f
cle le vss 7f
cwen wen vss 7f
cd0 d0 vss 4f
cd1 d1 vss 4f
cd2 d2 vss 4f
cd3 d3 vss 4f
.ends

* input latch, transparent while open is high and both clk and busy are low
.subckt control_latch d clk busy open y vdd vss
* minimum input buffer, which also adds hold margin against the nor delay on open
* the first stage follows the pin through the low phase, so every device here is kept small
xbn1 d1 d vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xbp1 d1 d vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xbn2 d2 d1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xbp2 d2 d1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* pass gate, minimum nmos and a series pmos pair on clk and busy at 2x
xgn d2 open q vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xgp1 d2 clk gp vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xgp2 gp busy q vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* storage, minimum; the feedback is off while open, so the pass gate never fights it
xsn qb q vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsp qb q vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xkp1 k1 qb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xkp2 q open k1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xkn1 q qb k2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xkn2 k2 clk vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xkn3 k2 busy vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* output, 2x for the access nand
xon y qb vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xop y qb vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
.ends

* flop: the input latch, then a second stage set or cleared while clk is high
.subckt control_flop d clk busy open y y_b vdd vss
* input buffer, pass gate and storage as in control_latch
xbn1 d1 d vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xbp1 d1 d vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xbn2 d2 d1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xbp2 d2 d1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xgn d2 open q vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xgp1 d2 clk gp vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xgp2 gp busy q vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xsn qb q vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsp qb q vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xkp1 k1 qb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xkp2 q open k1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xkn1 q qb k2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xkn2 k2 clk vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xkn3 k2 busy vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* second stage, clk nearest the output so that a pull-down starts from a discharged middle node
xset hold_b clk set_mid vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xset_q set_mid q vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xclear hold clk clear_mid vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xclear_q clear_mid qb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* keepers; while clk is high, the pull-up of the side that the first stage wants low is cut by
* q or qb, so the minimum stacks need not fight it, and while clk is low both pull-ups are on,
* so neither side floats while the first stage follows the pin
xkeep_q up_b q vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xkeep_sb up_b clk vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xkeep_pb hold_b hold up_b vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xkeep_nb hold_b hold vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xkeep_qb up qb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xkeep_s up clk vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xkeep_p hold hold_b up vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xkeep_n hold hold_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* outputs, 2x for decoder inputs and wire
xon y hold_b vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xop y hold_b vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xobn y_b hold vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xobp y_b hold vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
.ends

* latch-enable nor; the wide clk pull-down alone closes the nmos side of twelve pass gates
.subckt control_open clk busy y vdd vss
xna y clk vss vss sky130_fd_pr__nfet_01v8 w=2.52 l=0.15 ad=0.7308 as=0.7308 pd=5.62 ps=5.62
xnb y busy vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpa n1 clk vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xpb y busy n1 vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
.ends

* delay stage, long channel for about 150 ps at tt
.subckt control_delay a y vdd vss
xn y a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.45 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xp y a vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.45 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
.ends

* minimum inverter, pmos at twice the nmos for even edges
.subckt control_inv a y vdd vss
xn y a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xp y a vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
.ends

* 2x inverter for a few gates and a short wire
.subckt control_inv2 a y vdd vss
xn y a vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xp y a vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
.ends

* 4x inverter for wl_en (16 row gates), se and busy
.subckt control_inv4 a y vdd vss
xn y a vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xp y a vdd vdd sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 ad=0.9744 as=0.9744 pd=7.3 ps=7.3
.ends

* nand2, series nmos at 2x so the fall matches a minimum inverter
.subckt control_nand2 a b y vdd vss
xna y a n1 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xnb n1 b vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xpa y a vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xpb y b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
.ends

* access nand, 2x since it drives the big pch_b nand as well
.subckt control_nand2_x2 a b y vdd vss
xna y a n1 vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xnb n1 b vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xpa y a vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xpb y b vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
.ends

* drives pch_b directly, about 70 fF of precharge gates and wire
.subckt control_nand2_pch a b y vdd vss
xna y a n1 vss sky130_fd_pr__nfet_01v8 w=2.52 l=0.15 ad=0.7308 as=0.7308 pd=5.62 ps=5.62
xnb n1 b vss vss sky130_fd_pr__nfet_01v8 w=2.52 l=0.15 ad=0.7308 as=0.7308 pd=5.62 ps=5.62
xpa y a vdd vdd sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 ad=0.9744 as=0.9744 pd=7.3 ps=7.3
xpb y b vdd vdd sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 ad=0.9744 as=0.9744 pd=7.3 ps=7.3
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

* nor2, series pmos at 4x; its one load is busy's inverter
.subckt control_nor2 a b y vdd vss
xna y a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xnb y b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpa n1 a vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xpb y b n1 vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
.ends
