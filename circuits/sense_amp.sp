* girb sense amplifier: current-controlled latch with output hold latch
* after thesis "SRAM unit cell optimisation with 250 nm CMOS technology and 2 Kb SRAM design", sections 2.5.4 and 2.6
.subckt sense_amp rbl rblb pch_b se le dout pending vdd vss
* sense line precharge and equaliser
xpre_rbl rbl pch_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xpre_rblb rblb pch_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xpre_equal rbl pch_b rblb vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* reset high while se is low
xreset sense se vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xreset_b sense_b se vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xreset_equal sense se sense_b vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* latch, nmos at the input pair's area so that it adds little offset
xlatch_p sense sense_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.3 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xlatch_pb sense_b sense vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.3 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xlatch_n sense sense_b foot vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.3 ad=0.29 as=0.29 pd=2.58 ps=2.58
xlatch_nb sense_b sense foot_b vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.3 ad=0.29 as=0.29 pd=2.58 ps=2.58

* input pair, long for matching; the rbl side pulls sense low when the cell holds a 1
xin foot rbl tail vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.3 ad=0.29 as=0.29 pd=2.58 ps=2.58
xin_b foot_b rblb tail vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.3 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtail tail se vss vss sky130_fd_pr__nfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* decision inverters, strong nmos for a trip point near mid-rail (0.81 V at tt, 0.84 V at fs_hot), so that neither
* fires while both sides sag together; at a 200 mV split the losing side stays above 0.9 V at every corner
* the pmos is off in reset, so it is 0.18 long against leakage; it is 1.1 wide for a sharp rising edge into the
* completion nor2 and the hold latch (half to 90 % in about 65 ps at tt, against 115 ps at 0.5)
xone_n one sense vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xone_p one sense vdd vdd sky130_fd_pr__pfet_01v8 w=1.1 l=0.18 ad=0.319 as=0.319 pd=2.78 ps=2.78
xzero_n zero sense_b vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xzero_p zero sense_b vdd vdd sky130_fd_pr__pfet_01v8 w=1.1 l=0.18 ad=0.319 as=0.319 pd=2.78 ps=2.78

* completion, high until one or zero rises; the completion block holds le low until every bit has decided
* 0.84 nmos for a fast fall into up to 36 um of wire and the completion nor2's 1.7 pmos gate; the series pmos only
* restore it during precharge, so they are small
xpend_n1 pending one vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xpend_n2 pending zero vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xpend_p1 pend_mid one vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpend_p2 pending zero pend_mid vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* hold latch, set or cleared through le
* it is written only by a resolved decision, so dout holds across the reset of the amplifier
xset hold_b one set_mid vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xset_le set_mid le vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xclear hold zero clear_mid vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xclear_le clear_mid le vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* keepers; each pmos is off in one of the two held states, so it is 0.18 long against leakage
* keep_pb alone lifts hold_b and the dout buffer's gates after a clear, so it is twice as wide as keep_p and both
* dout edges follow le alike; at 0.84 the set stack still overcomes it at fs_hot with 1.8 times margin in width
xkeep_p hold hold_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xkeep_n hold hold_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xkeep_pb hold_b hold vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.18 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xkeep_nb hold_b hold vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* dout buffer for 20 fF and a standard-cell inv_2
* the pmos is off while dout is low, so it is 0.18 long against leakage and 2.4 wide to keep its drive
xout_n dout hold_b vss vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xout_p dout hold_b vdd vdd sky130_fd_pr__pfet_01v8 w=2.4 l=0.18 ad=0.696 as=0.696 pd=5.38 ps=5.38
.ends
