* typed by girb/netlist.py (python3 -m girb.netlist); do not edit by hand

.subckt array wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 pch_b rsel_b0 rsel_b1 rsel_b2 rsel_b3 wsel0 wsel1 wsel2 wsel3 din0 din1 din2 din3 wen se le dout0 dout1 dout2 dout3 pending0 pending1 pending2 pending3 replica_bl replica_wl vdd_array vdd vss
xwd0 din0 wen wbl0 wblb0 vdd vss write_driver
xsa0 rbl0 rblb0 pch_b se le dout0 pending0 vdd vss sense_amp
xcol0 bl0 blb0 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 pch_b rsel_b0 wsel0 rbl0 rblb0 wbl0 wblb0 vdd_array vss column
xcol1 bl1 blb1 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 pch_b rsel_b1 wsel1 rbl0 rblb0 wbl0 wblb0 vdd_array vss column
xcol2 bl2 blb2 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 pch_b rsel_b2 wsel2 rbl0 rblb0 wbl0 wblb0 vdd_array vss column
xcol3 bl3 blb3 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 pch_b rsel_b3 wsel3 rbl0 rblb0 wbl0 wblb0 vdd_array vss column
xwd1 din1 wen wbl1 wblb1 vdd vss write_driver
xsa1 rbl1 rblb1 pch_b se le dout1 pending1 vdd vss sense_amp
xcol4 bl4 blb4 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 pch_b rsel_b0 wsel0 rbl1 rblb1 wbl1 wblb1 vdd_array vss column
xcol5 bl5 blb5 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 pch_b rsel_b1 wsel1 rbl1 rblb1 wbl1 wblb1 vdd_array vss column
xcol6 bl6 blb6 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 pch_b rsel_b2 wsel2 rbl1 rblb1 wbl1 wblb1 vdd_array vss column
xcol7 bl7 blb7 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 pch_b rsel_b3 wsel3 rbl1 rblb1 wbl1 wblb1 vdd_array vss column
xwd2 din2 wen wbl2 wblb2 vdd vss write_driver
xsa2 rbl2 rblb2 pch_b se le dout2 pending2 vdd vss sense_amp
xcol8 bl8 blb8 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 pch_b rsel_b0 wsel0 rbl2 rblb2 wbl2 wblb2 vdd_array vss column
xcol9 bl9 blb9 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 pch_b rsel_b1 wsel1 rbl2 rblb2 wbl2 wblb2 vdd_array vss column
xcol10 bl10 blb10 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 pch_b rsel_b2 wsel2 rbl2 rblb2 wbl2 wblb2 vdd_array vss column
xcol11 bl11 blb11 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 pch_b rsel_b3 wsel3 rbl2 rblb2 wbl2 wblb2 vdd_array vss column
xwd3 din3 wen wbl3 wblb3 vdd vss write_driver
xsa3 rbl3 rblb3 pch_b se le dout3 pending3 vdd vss sense_amp
xcol12 bl12 blb12 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 pch_b rsel_b0 wsel0 rbl3 rblb3 wbl3 wblb3 vdd_array vss column
xcol13 bl13 blb13 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 pch_b rsel_b1 wsel1 rbl3 rblb3 wbl3 wblb3 vdd_array vss column
xcol14 bl14 blb14 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 pch_b rsel_b2 wsel2 rbl3 rblb3 wbl3 wblb3 vdd_array vss column
xcol15 bl15 blb15 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 pch_b rsel_b3 wsel3 rbl3 rblb3 wbl3 wblb3 vdd_array vss column
xreplica replica_bl replica_wl pch_b vdd_array vss replica_column
.ends
