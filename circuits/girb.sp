* typed by girb/netlist.py (python3 -m girb.netlist); do not edit by hand

* The macro is four slices, one a bit, each with three more columns on its sense and
* write lines. Both are drawn cells, whose wiring comes from their extraction.
.subckt girb_core clk cs we addr0 addr1 addr2 addr3 addr4 addr5 din0 din1 din2 din3 dout0 dout1 dout2 dout3 vdd_array vdd vss

* control and decoders
xctl clk cs we addr0 addr1 addr2 addr3 addr4 addr5 din0 din1 din2 din3 a0 a1 a2 a3 a4 a5 a0_b a1_b a2_b a3_b a4_b a5_b d0 d1 d2 d3 pch_b wl_en rd_en wr_en wen vdd vss control
xrow a2 a3 a4 a5 a2_b a3_b a4_b a5_b wl_en wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 vdd vss row_decoder
xcdec a0 a1 a0_b a1_b rd_en wr_en rsel_b0 rsel_b1 rsel_b2 rsel_b3 wsel0 wsel1 wsel2 wsel3 vdd vss column_decoder
xreplica replica_bl replica_wl pch_b vdd_array vss replica_column
xtimer rd_en replica_bl replica_wl se vdd vss sense_timer
xdone clk pending0 pending1 pending2 pending3 le vdd vss completion

* bit 0
xslice0 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 pch_b rsel_b0 wsel0 d0 wen se le dout0 pending0 rbl0 rblb0 wbl0 wblb0 vdd_array vdd vss slice
crbl0 rbl0 vss 2.25f
crblb0 rblb0 vss 2.25f
cwbl0 wbl0 vss 2.25f
cwblb0 wblb0 vss 2.25f
xcol1 bl1 blb1 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 pch_b rsel_b1 wsel1 rbl0 rblb0 wbl0 wblb0 vdd_array vss column
xcol2 bl2 blb2 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 pch_b rsel_b2 wsel2 rbl0 rblb0 wbl0 wblb0 vdd_array vss column
xcol3 bl3 blb3 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 pch_b rsel_b3 wsel3 rbl0 rblb0 wbl0 wblb0 vdd_array vss column

* bit 1
xslice1 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 pch_b rsel_b0 wsel0 d1 wen se le dout1 pending1 rbl1 rblb1 wbl1 wblb1 vdd_array vdd vss slice
crbl1 rbl1 vss 2.25f
crblb1 rblb1 vss 2.25f
cwbl1 wbl1 vss 2.25f
cwblb1 wblb1 vss 2.25f
xcol5 bl5 blb5 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 pch_b rsel_b1 wsel1 rbl1 rblb1 wbl1 wblb1 vdd_array vss column
xcol6 bl6 blb6 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 pch_b rsel_b2 wsel2 rbl1 rblb1 wbl1 wblb1 vdd_array vss column
xcol7 bl7 blb7 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 pch_b rsel_b3 wsel3 rbl1 rblb1 wbl1 wblb1 vdd_array vss column

* bit 2
xslice2 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 pch_b rsel_b0 wsel0 d2 wen se le dout2 pending2 rbl2 rblb2 wbl2 wblb2 vdd_array vdd vss slice
crbl2 rbl2 vss 2.25f
crblb2 rblb2 vss 2.25f
cwbl2 wbl2 vss 2.25f
cwblb2 wblb2 vss 2.25f
xcol9 bl9 blb9 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 pch_b rsel_b1 wsel1 rbl2 rblb2 wbl2 wblb2 vdd_array vss column
xcol10 bl10 blb10 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 pch_b rsel_b2 wsel2 rbl2 rblb2 wbl2 wblb2 vdd_array vss column
xcol11 bl11 blb11 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 pch_b rsel_b3 wsel3 rbl2 rblb2 wbl2 wblb2 vdd_array vss column

* bit 3
xslice3 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 pch_b rsel_b0 wsel0 d3 wen se le dout3 pending3 rbl3 rblb3 wbl3 wblb3 vdd_array vdd vss slice
crbl3 rbl3 vss 2.25f
crblb3 rblb3 vss 2.25f
cwbl3 wbl3 vss 2.25f
cwblb3 wblb3 vss 2.25f
xcol13 bl13 blb13 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 pch_b rsel_b1 wsel1 rbl3 rblb3 wbl3 wblb3 vdd_array vss column
xcol14 bl14 blb14 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 pch_b rsel_b2 wsel2 rbl3 rblb3 wbl3 wblb3 vdd_array vss column
xcol15 bl15 blb15 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 pch_b rsel_b3 wsel3 rbl3 rblb3 wbl3 wblb3 vdd_array vss column
.ends

* the array keeps its own supply pin, so that array standby stays measurable
.subckt girb clk cs we addr0 addr1 addr2 addr3 addr4 addr5 din0 din1 din2 din3 dout0 dout1 dout2 dout3 vdd_array vdd vss
xcore clk cs we addr0 addr1 addr2 addr3 addr4 addr5 din0 din1 din2 din3 dout0 dout1 dout2 dout3 vdd_array vdd vss girb_core
.ends
