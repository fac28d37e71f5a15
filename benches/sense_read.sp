girb sense read: split at the sense lines at the se edge
* typed by girb/stimulus.py (python3 -m girb.stimulus); do not edit by hand

* control, row driver and bit 0 as in the macro; the other bits keep their periphery,
* columns and the cells of the read row as leaves, which load the wordline and the selects
.subckt sense_read clk cs we addr0 addr1 addr2 addr3 addr4 addr5 din0 din1 din2 din3 dout0 dout1 dout2 dout3 vdd_array vdd vss
xctl clk cs we addr0 addr1 addr2 addr3 addr4 addr5 din0 din1 din2 din3 a0 a1 a2 a3 a4 a5 a0_b a1_b a2_b a3_b a4_b a5_b d0 d1 d2 d3 pch_b wl_en rd_en wr_en wen vdd vss control
xrow a2 a3 a4 a5 a2_b a3_b a4_b a5_b wl_en wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 vdd vss row_decoder
xcdec a0 a1 a0_b a1_b rd_en wr_en rsel_b0 rsel_b1 rsel_b2 rsel_b3 wsel0 wsel1 wsel2 wsel3 vdd vss column_decoder
xreplica replica_bl replica_wl pch_b vdd_array vss replica_column
xtimer rd_en replica_bl replica_wl se vdd vss sense_timer
xdone clk pending0 pending1 pending2 pending3 le vdd vss completion
xslice0 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 pch_b rsel_b0 wsel0 d0 wen se le dout0 pending0 rbl0 rblb0 wbl0 wblb0 vdd_array vdd vss slice
crbl0 rbl0 vss 2.25f
crblb0 rblb0 vss 2.25f
cwbl0 wbl0 vss 2.25f
cwblb0 wblb0 vss 2.25f
xcol1 bl1 blb1 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 pch_b rsel_b1 wsel1 rbl0 rblb0 wbl0 wblb0 vdd_array vss column
xcol2 bl2 blb2 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 pch_b rsel_b2 wsel2 rbl0 rblb0 wbl0 wblb0 vdd_array vss column
xcol3 bl3 blb3 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 pch_b rsel_b3 wsel3 rbl0 rblb0 wbl0 wblb0 vdd_array vss column
xwd1 d1 wen wbl1 wblb1 vdd vss write_driver
xsa1 rbl1 rblb1 pch_b se le dout1 pending1 vdd vss sense_amp
crbl1 rbl1 vss 3f
crblb1 rblb1 vss 3f
cwbl1 wbl1 vss 3f
cwblb1 wblb1 vss 3f
xpre4 bl4 blb4 pch_b vdd_array precharge
xmux4 bl4 blb4 rbl1 rblb1 wbl1 wblb1 rsel_b0 wsel0 vdd_array vss colmux
cbl4 bl4 vss 6.8f
cblb4 blb4 vss 6.8f
xa_r5_c4 bl4 wl5 qb_r5_c4 q_r5_c4 vdd_array vss halfcell
xb_r5_c4 blb4 wl5 q_r5_c4 qb_r5_c4 vdd_array vss halfcell
cwl_c4 wl5 vss 0.5f
xpre5 bl5 blb5 pch_b vdd_array precharge
xmux5 bl5 blb5 rbl1 rblb1 wbl1 wblb1 rsel_b1 wsel1 vdd_array vss colmux
cbl5 bl5 vss 6.8f
cblb5 blb5 vss 6.8f
xa_r5_c5 bl5 wl5 qb_r5_c5 q_r5_c5 vdd_array vss halfcell
xb_r5_c5 blb5 wl5 q_r5_c5 qb_r5_c5 vdd_array vss halfcell
cwl_c5 wl5 vss 0.5f
xpre6 bl6 blb6 pch_b vdd_array precharge
xmux6 bl6 blb6 rbl1 rblb1 wbl1 wblb1 rsel_b2 wsel2 vdd_array vss colmux
cbl6 bl6 vss 6.8f
cblb6 blb6 vss 6.8f
xa_r5_c6 bl6 wl5 qb_r5_c6 q_r5_c6 vdd_array vss halfcell
xb_r5_c6 blb6 wl5 q_r5_c6 qb_r5_c6 vdd_array vss halfcell
cwl_c6 wl5 vss 0.5f
xpre7 bl7 blb7 pch_b vdd_array precharge
xmux7 bl7 blb7 rbl1 rblb1 wbl1 wblb1 rsel_b3 wsel3 vdd_array vss colmux
cbl7 bl7 vss 6.8f
cblb7 blb7 vss 6.8f
xa_r5_c7 bl7 wl5 qb_r5_c7 q_r5_c7 vdd_array vss halfcell
xb_r5_c7 blb7 wl5 q_r5_c7 qb_r5_c7 vdd_array vss halfcell
cwl_c7 wl5 vss 0.5f
xwd2 d2 wen wbl2 wblb2 vdd vss write_driver
xsa2 rbl2 rblb2 pch_b se le dout2 pending2 vdd vss sense_amp
crbl2 rbl2 vss 3f
crblb2 rblb2 vss 3f
cwbl2 wbl2 vss 3f
cwblb2 wblb2 vss 3f
xpre8 bl8 blb8 pch_b vdd_array precharge
xmux8 bl8 blb8 rbl2 rblb2 wbl2 wblb2 rsel_b0 wsel0 vdd_array vss colmux
cbl8 bl8 vss 6.8f
cblb8 blb8 vss 6.8f
xa_r5_c8 bl8 wl5 qb_r5_c8 q_r5_c8 vdd_array vss halfcell
xb_r5_c8 blb8 wl5 q_r5_c8 qb_r5_c8 vdd_array vss halfcell
cwl_c8 wl5 vss 0.5f
xpre9 bl9 blb9 pch_b vdd_array precharge
xmux9 bl9 blb9 rbl2 rblb2 wbl2 wblb2 rsel_b1 wsel1 vdd_array vss colmux
cbl9 bl9 vss 6.8f
cblb9 blb9 vss 6.8f
xa_r5_c9 bl9 wl5 qb_r5_c9 q_r5_c9 vdd_array vss halfcell
xb_r5_c9 blb9 wl5 q_r5_c9 qb_r5_c9 vdd_array vss halfcell
cwl_c9 wl5 vss 0.5f
xpre10 bl10 blb10 pch_b vdd_array precharge
xmux10 bl10 blb10 rbl2 rblb2 wbl2 wblb2 rsel_b2 wsel2 vdd_array vss colmux
cbl10 bl10 vss 6.8f
cblb10 blb10 vss 6.8f
xa_r5_c10 bl10 wl5 qb_r5_c10 q_r5_c10 vdd_array vss halfcell
xb_r5_c10 blb10 wl5 q_r5_c10 qb_r5_c10 vdd_array vss halfcell
cwl_c10 wl5 vss 0.5f
xpre11 bl11 blb11 pch_b vdd_array precharge
xmux11 bl11 blb11 rbl2 rblb2 wbl2 wblb2 rsel_b3 wsel3 vdd_array vss colmux
cbl11 bl11 vss 6.8f
cblb11 blb11 vss 6.8f
xa_r5_c11 bl11 wl5 qb_r5_c11 q_r5_c11 vdd_array vss halfcell
xb_r5_c11 blb11 wl5 q_r5_c11 qb_r5_c11 vdd_array vss halfcell
cwl_c11 wl5 vss 0.5f
xwd3 d3 wen wbl3 wblb3 vdd vss write_driver
xsa3 rbl3 rblb3 pch_b se le dout3 pending3 vdd vss sense_amp
crbl3 rbl3 vss 3f
crblb3 rblb3 vss 3f
cwbl3 wbl3 vss 3f
cwblb3 wblb3 vss 3f
xpre12 bl12 blb12 pch_b vdd_array precharge
xmux12 bl12 blb12 rbl3 rblb3 wbl3 wblb3 rsel_b0 wsel0 vdd_array vss colmux
cbl12 bl12 vss 6.8f
cblb12 blb12 vss 6.8f
xa_r5_c12 bl12 wl5 qb_r5_c12 q_r5_c12 vdd_array vss halfcell
xb_r5_c12 blb12 wl5 q_r5_c12 qb_r5_c12 vdd_array vss halfcell
cwl_c12 wl5 vss 0.5f
xpre13 bl13 blb13 pch_b vdd_array precharge
xmux13 bl13 blb13 rbl3 rblb3 wbl3 wblb3 rsel_b1 wsel1 vdd_array vss colmux
cbl13 bl13 vss 6.8f
cblb13 blb13 vss 6.8f
xa_r5_c13 bl13 wl5 qb_r5_c13 q_r5_c13 vdd_array vss halfcell
xb_r5_c13 blb13 wl5 q_r5_c13 qb_r5_c13 vdd_array vss halfcell
cwl_c13 wl5 vss 0.5f
xpre14 bl14 blb14 pch_b vdd_array precharge
xmux14 bl14 blb14 rbl3 rblb3 wbl3 wblb3 rsel_b2 wsel2 vdd_array vss colmux
cbl14 bl14 vss 6.8f
cblb14 blb14 vss 6.8f
xa_r5_c14 bl14 wl5 qb_r5_c14 q_r5_c14 vdd_array vss halfcell
xb_r5_c14 blb14 wl5 q_r5_c14 qb_r5_c14 vdd_array vss halfcell
cwl_c14 wl5 vss 0.5f
xpre15 bl15 blb15 pch_b vdd_array precharge
xmux15 bl15 blb15 rbl3 rblb3 wbl3 wblb3 rsel_b3 wsel3 vdd_array vss colmux
cbl15 bl15 vss 6.8f
cblb15 blb15 vss 6.8f
xa_r5_c15 bl15 wl5 qb_r5_c15 q_r5_c15 vdd_array vss halfcell
xb_r5_c15 blb15 wl5 q_r5_c15 qb_r5_c15 vdd_array vss halfcell
cwl_c15 wl5 vss 0.5f
.ends

vsupply vdd 0 {vdd}
* inputs through the source impedance
vclk clk_src 0 pwl(0 0 4.9062n 0 5.0938n {vdd} 14.9062n {vdd} 15.0938n 0)
rclk clk_src clk 50
vcs cs_src 0 pwl(0 0 2.9062n 0 3.0938n {vdd} 4.9062n {vdd} 5.0938n 0)
rcs cs_src cs 50
vwe we_src 0 pwl(0 {vdd} 2.9062n {vdd} 3.0938n 0 4.9062n 0 5.0938n {vdd})
rwe we_src we 50
vaddr0 addr0_src 0 pwl(0 {vdd} 2.9062n {vdd} 3.0938n 0 4.9062n 0 5.0938n {vdd})
raddr0 addr0_src addr0 50
vaddr1 addr1_src 0 pwl(0 0 2.9062n 0 3.0938n {vdd} 4.9062n {vdd} 5.0938n 0)
raddr1 addr1_src addr1 50
vaddr2 addr2_src 0 pwl(0 0 2.9062n 0 3.0938n {vdd} 4.9062n {vdd} 5.0938n 0)
raddr2 addr2_src addr2 50
vaddr3 addr3_src 0 pwl(0 {vdd} 2.9062n {vdd} 3.0938n 0 4.9062n 0 5.0938n {vdd})
raddr3 addr3_src addr3 50
vaddr4 addr4_src 0 pwl(0 0 2.9062n 0 3.0938n {vdd} 4.9062n {vdd} 5.0938n 0)
raddr4 addr4_src addr4 50
vaddr5 addr5_src 0 pwl(0 {vdd} 2.9062n {vdd} 3.0938n 0 4.9062n 0 5.0938n {vdd})
raddr5 addr5_src addr5 50
vdin0 din0_src 0 pwl(0 0 2.9062n 0 3.0938n {vdd} 4.9062n {vdd} 5.0938n 0)
rdin0 din0_src din0 50
vdin1 din1_src 0 pwl(0 0 2.9062n 0 3.0938n {vdd} 4.9062n {vdd} 5.0938n 0)
rdin1 din1_src din1 50
vdin2 din2_src 0 pwl(0 0 2.9062n 0 3.0938n {vdd} 4.9062n {vdd} 5.0938n 0)
rdin2 din2_src din2 50
vdin3 din3_src 0 pwl(0 0 2.9062n 0 3.0938n {vdd} 4.9062n {vdd} 5.0938n 0)
rdin3 din3_src din3 50
xdut clk cs we addr0 addr1 addr2 addr3 addr4 addr5 din0 din1 din2 din3 dout0 dout1 dout2 dout3 vdd vdd 0 sense_read
cload0 dout0 0 20f
xload0 dout0 0 0 vdd vdd dout0_next sky130_fd_sc_hd__inv_2
cload1 dout1 0 20f
xload1 dout1 0 0 vdd vdd dout1_next sky130_fd_sc_hd__inv_2
cload2 dout2 0 20f
xload2 dout2 0 0 vdd vdd dout2_next sky130_fd_sc_hd__inv_2
cload3 dout3 0 20f
xload3 dout3 0 0 vdd vdd dout3_next sky130_fd_sc_hd__inv_2

.ic v(xdut.xslice0.xcol_q0)=0
.ic v(xdut.xslice0.xcol_qb0)={vdd}
.ic v(xdut.xslice0.xcol_q1)=0
.ic v(xdut.xslice0.xcol_qb1)={vdd}
.ic v(xdut.xslice0.xcol_q2)=0
.ic v(xdut.xslice0.xcol_qb2)={vdd}
.ic v(xdut.xslice0.xcol_q3)=0
.ic v(xdut.xslice0.xcol_qb3)={vdd}
.ic v(xdut.xslice0.xcol_q4)=0
.ic v(xdut.xslice0.xcol_qb4)={vdd}
.ic v(xdut.xslice0.xcol_q5)=0
.ic v(xdut.xslice0.xcol_qb5)={vdd}
.ic v(xdut.xslice0.xcol_q6)=0
.ic v(xdut.xslice0.xcol_qb6)={vdd}
.ic v(xdut.xslice0.xcol_q7)=0
.ic v(xdut.xslice0.xcol_qb7)={vdd}
.ic v(xdut.xslice0.xcol_q8)=0
.ic v(xdut.xslice0.xcol_qb8)={vdd}
.ic v(xdut.xslice0.xcol_q9)=0
.ic v(xdut.xslice0.xcol_qb9)={vdd}
.ic v(xdut.xslice0.xcol_q10)=0
.ic v(xdut.xslice0.xcol_qb10)={vdd}
.ic v(xdut.xslice0.xcol_q11)=0
.ic v(xdut.xslice0.xcol_qb11)={vdd}
.ic v(xdut.xslice0.xcol_q12)=0
.ic v(xdut.xslice0.xcol_qb12)={vdd}
.ic v(xdut.xslice0.xcol_q13)=0
.ic v(xdut.xslice0.xcol_qb13)={vdd}
.ic v(xdut.xslice0.xcol_q14)=0
.ic v(xdut.xslice0.xcol_qb14)={vdd}
.ic v(xdut.xslice0.xcol_q15)=0
.ic v(xdut.xslice0.xcol_qb15)={vdd}
.ic v(xdut.xcol1.q0)=0
.ic v(xdut.xcol1.qb0)={vdd}
.ic v(xdut.xcol1.q1)=0
.ic v(xdut.xcol1.qb1)={vdd}
.ic v(xdut.xcol1.q2)=0
.ic v(xdut.xcol1.qb2)={vdd}
.ic v(xdut.xcol1.q3)=0
.ic v(xdut.xcol1.qb3)={vdd}
.ic v(xdut.xcol1.q4)=0
.ic v(xdut.xcol1.qb4)={vdd}
.ic v(xdut.xcol1.q5)=0
.ic v(xdut.xcol1.qb5)={vdd}
.ic v(xdut.xcol1.q6)=0
.ic v(xdut.xcol1.qb6)={vdd}
.ic v(xdut.xcol1.q7)=0
.ic v(xdut.xcol1.qb7)={vdd}
.ic v(xdut.xcol1.q8)=0
.ic v(xdut.xcol1.qb8)={vdd}
.ic v(xdut.xcol1.q9)=0
.ic v(xdut.xcol1.qb9)={vdd}
.ic v(xdut.xcol1.q10)=0
.ic v(xdut.xcol1.qb10)={vdd}
.ic v(xdut.xcol1.q11)=0
.ic v(xdut.xcol1.qb11)={vdd}
.ic v(xdut.xcol1.q12)=0
.ic v(xdut.xcol1.qb12)={vdd}
.ic v(xdut.xcol1.q13)=0
.ic v(xdut.xcol1.qb13)={vdd}
.ic v(xdut.xcol1.q14)=0
.ic v(xdut.xcol1.qb14)={vdd}
.ic v(xdut.xcol1.q15)=0
.ic v(xdut.xcol1.qb15)={vdd}
.ic v(xdut.xcol2.q0)=0
.ic v(xdut.xcol2.qb0)={vdd}
.ic v(xdut.xcol2.q1)=0
.ic v(xdut.xcol2.qb1)={vdd}
.ic v(xdut.xcol2.q2)=0
.ic v(xdut.xcol2.qb2)={vdd}
.ic v(xdut.xcol2.q3)=0
.ic v(xdut.xcol2.qb3)={vdd}
.ic v(xdut.xcol2.q4)=0
.ic v(xdut.xcol2.qb4)={vdd}
.ic v(xdut.xcol2.q5)={vdd}
.ic v(xdut.xcol2.qb5)=0
.ic v(xdut.xcol2.q6)=0
.ic v(xdut.xcol2.qb6)={vdd}
.ic v(xdut.xcol2.q7)=0
.ic v(xdut.xcol2.qb7)={vdd}
.ic v(xdut.xcol2.q8)=0
.ic v(xdut.xcol2.qb8)={vdd}
.ic v(xdut.xcol2.q9)=0
.ic v(xdut.xcol2.qb9)={vdd}
.ic v(xdut.xcol2.q10)=0
.ic v(xdut.xcol2.qb10)={vdd}
.ic v(xdut.xcol2.q11)=0
.ic v(xdut.xcol2.qb11)={vdd}
.ic v(xdut.xcol2.q12)=0
.ic v(xdut.xcol2.qb12)={vdd}
.ic v(xdut.xcol2.q13)=0
.ic v(xdut.xcol2.qb13)={vdd}
.ic v(xdut.xcol2.q14)=0
.ic v(xdut.xcol2.qb14)={vdd}
.ic v(xdut.xcol2.q15)=0
.ic v(xdut.xcol2.qb15)={vdd}
.ic v(xdut.xcol3.q0)=0
.ic v(xdut.xcol3.qb0)={vdd}
.ic v(xdut.xcol3.q1)=0
.ic v(xdut.xcol3.qb1)={vdd}
.ic v(xdut.xcol3.q2)=0
.ic v(xdut.xcol3.qb2)={vdd}
.ic v(xdut.xcol3.q3)=0
.ic v(xdut.xcol3.qb3)={vdd}
.ic v(xdut.xcol3.q4)=0
.ic v(xdut.xcol3.qb4)={vdd}
.ic v(xdut.xcol3.q5)=0
.ic v(xdut.xcol3.qb5)={vdd}
.ic v(xdut.xcol3.q6)=0
.ic v(xdut.xcol3.qb6)={vdd}
.ic v(xdut.xcol3.q7)=0
.ic v(xdut.xcol3.qb7)={vdd}
.ic v(xdut.xcol3.q8)=0
.ic v(xdut.xcol3.qb8)={vdd}
.ic v(xdut.xcol3.q9)=0
.ic v(xdut.xcol3.qb9)={vdd}
.ic v(xdut.xcol3.q10)=0
.ic v(xdut.xcol3.qb10)={vdd}
.ic v(xdut.xcol3.q11)=0
.ic v(xdut.xcol3.qb11)={vdd}
.ic v(xdut.xcol3.q12)=0
.ic v(xdut.xcol3.qb12)={vdd}
.ic v(xdut.xcol3.q13)=0
.ic v(xdut.xcol3.qb13)={vdd}
.ic v(xdut.xcol3.q14)=0
.ic v(xdut.xcol3.qb14)={vdd}
.ic v(xdut.xcol3.q15)=0
.ic v(xdut.xcol3.qb15)={vdd}
.ic v(xdut.q_r5_c4)=0
.ic v(xdut.qb_r5_c4)={vdd}
.ic v(xdut.q_r5_c5)=0
.ic v(xdut.qb_r5_c5)={vdd}
.ic v(xdut.q_r5_c6)={vdd}
.ic v(xdut.qb_r5_c6)=0
.ic v(xdut.q_r5_c7)=0
.ic v(xdut.qb_r5_c7)={vdd}
.ic v(xdut.q_r5_c8)=0
.ic v(xdut.qb_r5_c8)={vdd}
.ic v(xdut.q_r5_c9)=0
.ic v(xdut.qb_r5_c9)={vdd}
.ic v(xdut.q_r5_c10)={vdd}
.ic v(xdut.qb_r5_c10)=0
.ic v(xdut.q_r5_c11)=0
.ic v(xdut.qb_r5_c11)={vdd}
.ic v(xdut.q_r5_c12)=0
.ic v(xdut.qb_r5_c12)={vdd}
.ic v(xdut.q_r5_c13)=0
.ic v(xdut.qb_r5_c13)={vdd}
.ic v(xdut.q_r5_c14)={vdd}
.ic v(xdut.qb_r5_c14)=0
.ic v(xdut.q_r5_c15)=0
.ic v(xdut.qb_r5_c15)={vdd}
.ic v(xdut.xctl.xcs.q)=0
.ic v(xdut.xctl.xcs.qb)={vdd}
.ic v(xdut.xctl.xwe.q)={vdd}
.ic v(xdut.xctl.xwe.qb)=0
.ic v(xdut.xctl.xwe.hold)={vdd}
.ic v(xdut.xctl.xwe.hold_b)=0
.ic v(xdut.xctl.xaddr0.q)={vdd}
.ic v(xdut.xctl.xaddr0.qb)=0
.ic v(xdut.xctl.xaddr0.hold)={vdd}
.ic v(xdut.xctl.xaddr0.hold_b)=0
.ic v(xdut.xctl.xaddr1.q)=0
.ic v(xdut.xctl.xaddr1.qb)={vdd}
.ic v(xdut.xctl.xaddr1.hold)=0
.ic v(xdut.xctl.xaddr1.hold_b)={vdd}
.ic v(xdut.xctl.xaddr2.q)=0
.ic v(xdut.xctl.xaddr2.qb)={vdd}
.ic v(xdut.xctl.xaddr2.hold)=0
.ic v(xdut.xctl.xaddr2.hold_b)={vdd}
.ic v(xdut.xctl.xaddr3.q)={vdd}
.ic v(xdut.xctl.xaddr3.qb)=0
.ic v(xdut.xctl.xaddr3.hold)={vdd}
.ic v(xdut.xctl.xaddr3.hold_b)=0
.ic v(xdut.xctl.xaddr4.q)=0
.ic v(xdut.xctl.xaddr4.qb)={vdd}
.ic v(xdut.xctl.xaddr4.hold)=0
.ic v(xdut.xctl.xaddr4.hold_b)={vdd}
.ic v(xdut.xctl.xaddr5.q)={vdd}
.ic v(xdut.xctl.xaddr5.qb)=0
.ic v(xdut.xctl.xaddr5.hold)={vdd}
.ic v(xdut.xctl.xaddr5.hold_b)=0
.ic v(xdut.xctl.xdin0.q)=0
.ic v(xdut.xctl.xdin0.qb)={vdd}
.ic v(xdut.xctl.xdin0.hold)=0
.ic v(xdut.xctl.xdin0.hold_b)={vdd}
.ic v(xdut.xctl.xdin1.q)=0
.ic v(xdut.xctl.xdin1.qb)={vdd}
.ic v(xdut.xctl.xdin1.hold)=0
.ic v(xdut.xctl.xdin1.hold_b)={vdd}
.ic v(xdut.xctl.xdin2.q)=0
.ic v(xdut.xctl.xdin2.qb)={vdd}
.ic v(xdut.xctl.xdin2.hold)=0
.ic v(xdut.xctl.xdin2.hold_b)={vdd}
.ic v(xdut.xctl.xdin3.q)=0
.ic v(xdut.xctl.xdin3.qb)={vdd}
.ic v(xdut.xctl.xdin3.hold)=0
.ic v(xdut.xctl.xdin3.hold_b)={vdd}
.ic v(xdut.xslice0.xsa_hold)=0
.ic v(xdut.xslice0.xsa_hold_b)={vdd}
.ic v(xdut.xsa1.hold)=0
.ic v(xdut.xsa1.hold_b)={vdd}
.ic v(xdut.xsa2.hold)=0
.ic v(xdut.xsa2.hold_b)={vdd}
.ic v(xdut.xsa3.hold)=0
.ic v(xdut.xsa3.hold_b)={vdd}

.csparam vdd_v={vdd}
.csparam half={vdd/2}

.control
save v(clk) v(xdut.se) v(xdut.rbl0) v(xdut.rblb0) v(dout0) v(dout1) v(dout2) v(dout3)
save v(xdut.xslice0.xcol_q0) v(xdut.xslice0.xcol_qb0) v(xdut.xslice0.xcol_q1) v(xdut.xslice0.xcol_qb1) v(xdut.xslice0.xcol_q2) v(xdut.xslice0.xcol_qb2) v(xdut.xslice0.xcol_q3) v(xdut.xslice0.xcol_qb3)
save v(xdut.xslice0.xcol_q4) v(xdut.xslice0.xcol_qb4) v(xdut.xslice0.xcol_q5) v(xdut.xslice0.xcol_qb5) v(xdut.xslice0.xcol_q6) v(xdut.xslice0.xcol_qb6) v(xdut.xslice0.xcol_q7) v(xdut.xslice0.xcol_qb7)
save v(xdut.xslice0.xcol_q8) v(xdut.xslice0.xcol_qb8) v(xdut.xslice0.xcol_q9) v(xdut.xslice0.xcol_qb9) v(xdut.xslice0.xcol_q10) v(xdut.xslice0.xcol_qb10) v(xdut.xslice0.xcol_q11) v(xdut.xslice0.xcol_qb11)
save v(xdut.xslice0.xcol_q12) v(xdut.xslice0.xcol_qb12) v(xdut.xslice0.xcol_q13) v(xdut.xslice0.xcol_qb13) v(xdut.xslice0.xcol_q14) v(xdut.xslice0.xcol_qb14) v(xdut.xslice0.xcol_q15) v(xdut.xslice0.xcol_qb15)
save v(xdut.xcol1.q0) v(xdut.xcol1.qb0) v(xdut.xcol1.q1) v(xdut.xcol1.qb1) v(xdut.xcol1.q2) v(xdut.xcol1.qb2) v(xdut.xcol1.q3) v(xdut.xcol1.qb3)
save v(xdut.xcol1.q4) v(xdut.xcol1.qb4) v(xdut.xcol1.q5) v(xdut.xcol1.qb5) v(xdut.xcol1.q6) v(xdut.xcol1.qb6) v(xdut.xcol1.q7) v(xdut.xcol1.qb7)
save v(xdut.xcol1.q8) v(xdut.xcol1.qb8) v(xdut.xcol1.q9) v(xdut.xcol1.qb9) v(xdut.xcol1.q10) v(xdut.xcol1.qb10) v(xdut.xcol1.q11) v(xdut.xcol1.qb11)
save v(xdut.xcol1.q12) v(xdut.xcol1.qb12) v(xdut.xcol1.q13) v(xdut.xcol1.qb13) v(xdut.xcol1.q14) v(xdut.xcol1.qb14) v(xdut.xcol1.q15) v(xdut.xcol1.qb15)
save v(xdut.xcol2.q0) v(xdut.xcol2.qb0) v(xdut.xcol2.q1) v(xdut.xcol2.qb1) v(xdut.xcol2.q2) v(xdut.xcol2.qb2) v(xdut.xcol2.q3) v(xdut.xcol2.qb3)
save v(xdut.xcol2.q4) v(xdut.xcol2.qb4) v(xdut.xcol2.q5) v(xdut.xcol2.qb5) v(xdut.xcol2.q6) v(xdut.xcol2.qb6) v(xdut.xcol2.q7) v(xdut.xcol2.qb7)
save v(xdut.xcol2.q8) v(xdut.xcol2.qb8) v(xdut.xcol2.q9) v(xdut.xcol2.qb9) v(xdut.xcol2.q10) v(xdut.xcol2.qb10) v(xdut.xcol2.q11) v(xdut.xcol2.qb11)
save v(xdut.xcol2.q12) v(xdut.xcol2.qb12) v(xdut.xcol2.q13) v(xdut.xcol2.qb13) v(xdut.xcol2.q14) v(xdut.xcol2.qb14) v(xdut.xcol2.q15) v(xdut.xcol2.qb15)
save v(xdut.xcol3.q0) v(xdut.xcol3.qb0) v(xdut.xcol3.q1) v(xdut.xcol3.qb1) v(xdut.xcol3.q2) v(xdut.xcol3.qb2) v(xdut.xcol3.q3) v(xdut.xcol3.qb3)
save v(xdut.xcol3.q4) v(xdut.xcol3.qb4) v(xdut.xcol3.q5) v(xdut.xcol3.qb5) v(xdut.xcol3.q6) v(xdut.xcol3.qb6) v(xdut.xcol3.q7) v(xdut.xcol3.qb7)
save v(xdut.xcol3.q8) v(xdut.xcol3.qb8) v(xdut.xcol3.q9) v(xdut.xcol3.qb9) v(xdut.xcol3.q10) v(xdut.xcol3.qb10) v(xdut.xcol3.q11) v(xdut.xcol3.qb11)
save v(xdut.xcol3.q12) v(xdut.xcol3.qb12) v(xdut.xcol3.q13) v(xdut.xcol3.qb13) v(xdut.xcol3.q14) v(xdut.xcol3.qb14) v(xdut.xcol3.q15) v(xdut.xcol3.qb15)
save v(xdut.q_r5_c4) v(xdut.qb_r5_c4) v(xdut.q_r5_c5) v(xdut.qb_r5_c5) v(xdut.q_r5_c6) v(xdut.qb_r5_c6) v(xdut.q_r5_c7) v(xdut.qb_r5_c7)
save v(xdut.q_r5_c8) v(xdut.qb_r5_c8) v(xdut.q_r5_c9) v(xdut.qb_r5_c9) v(xdut.q_r5_c10) v(xdut.qb_r5_c10) v(xdut.q_r5_c11) v(xdut.qb_r5_c11)
save v(xdut.q_r5_c12) v(xdut.qb_r5_c12) v(xdut.q_r5_c13) v(xdut.qb_r5_c13) v(xdut.q_r5_c14) v(xdut.qb_r5_c14) v(xdut.q_r5_c15) v(xdut.qb_r5_c15)
save v(xdut.xctl.xcs.q) v(xdut.xctl.xcs.qb) v(xdut.xctl.xwe.q) v(xdut.xctl.xwe.qb) v(xdut.xctl.xwe.hold) v(xdut.xctl.xwe.hold_b) v(xdut.xctl.xaddr0.q) v(xdut.xctl.xaddr0.qb)
save v(xdut.xctl.xaddr0.hold) v(xdut.xctl.xaddr0.hold_b) v(xdut.xctl.xaddr1.q) v(xdut.xctl.xaddr1.qb) v(xdut.xctl.xaddr1.hold) v(xdut.xctl.xaddr1.hold_b) v(xdut.xctl.xaddr2.q) v(xdut.xctl.xaddr2.qb)
save v(xdut.xctl.xaddr2.hold) v(xdut.xctl.xaddr2.hold_b) v(xdut.xctl.xaddr3.q) v(xdut.xctl.xaddr3.qb) v(xdut.xctl.xaddr3.hold) v(xdut.xctl.xaddr3.hold_b) v(xdut.xctl.xaddr4.q) v(xdut.xctl.xaddr4.qb)
save v(xdut.xctl.xaddr4.hold) v(xdut.xctl.xaddr4.hold_b) v(xdut.xctl.xaddr5.q) v(xdut.xctl.xaddr5.qb) v(xdut.xctl.xaddr5.hold) v(xdut.xctl.xaddr5.hold_b) v(xdut.xctl.xdin0.q) v(xdut.xctl.xdin0.qb)
save v(xdut.xctl.xdin0.hold) v(xdut.xctl.xdin0.hold_b) v(xdut.xctl.xdin1.q) v(xdut.xctl.xdin1.qb) v(xdut.xctl.xdin1.hold) v(xdut.xctl.xdin1.hold_b) v(xdut.xctl.xdin2.q) v(xdut.xctl.xdin2.qb)
save v(xdut.xctl.xdin2.hold) v(xdut.xctl.xdin2.hold_b) v(xdut.xctl.xdin3.q) v(xdut.xctl.xdin3.qb) v(xdut.xctl.xdin3.hold) v(xdut.xctl.xdin3.hold_b) v(xdut.xslice0.xsa_hold) v(xdut.xslice0.xsa_hold_b)
save v(xdut.xsa1.hold) v(xdut.xsa1.hold_b) v(xdut.xsa2.hold) v(xdut.xsa2.hold_b) v(xdut.xsa3.hold) v(xdut.xsa3.hold_b)
tran 25p 11n 0 1n
let bad_presets = 0
meas tran level find v(xdut.xslice0.xcol_q0) at=2.5n
let bad_presets = bad_presets + (abs(level) gt 0.1) * (abs(level - vdd_v) gt 0.1)
meas tran level find v(xdut.xslice0.xcol_qb0) at=2.5n
let bad_presets = bad_presets + (abs(level) gt 0.1) * (abs(level - vdd_v) gt 0.1)
meas tran level find v(xdut.xslice0.xcol_q1) at=2.5n
let bad_presets = bad_presets + (abs(level) gt 0.1) * (abs(level - vdd_v) gt 0.1)
meas tran level find v(xdut.xslice0.xcol_qb1) at=2.5n
let bad_presets = bad_presets + (abs(level) gt 0.1) * (abs(level - vdd_v) gt 0.1)
meas tran level find v(xdut.xslice0.xcol_q2) at=2.5n
let bad_presets = bad_presets + (abs(level) gt 0.1) * (abs(level - vdd_v) gt 0.1)
meas tran level find v(xdut.xslice0.xcol_qb2) at=2.5n
let bad_presets = bad_presets + (abs(level) gt 0.1) * (abs(level - vdd_v) gt 0.1)
meas tran level find v(xdut.xslice0.xcol_q3) at=2.5n
let bad_presets = bad_presets + (abs(level) gt 0.1) * (abs(level - vdd_v) gt 0.1)
meas tran level find v(xdut.xslice0.xcol_qb3) at=2.5n
let bad_presets = bad_presets + (abs(level) gt 0.1) * (abs(level - vdd_v) gt 0.1)
meas tran level find v(xdut.xslice0.xcol_q4) at=2.5n
let bad_presets = bad_presets + (abs(level) gt 0.1) * (abs(level - vdd_v) gt 0.1)
meas tran level find v(xdut.xslice0.xcol_qb4) at=2.5n
let bad_presets = bad_presets + (abs(level) gt 0.1) * (abs(level - vdd_v) gt 0.1)
meas tran level find v(xdut.xslice0.xcol_q5) at=2.5n
let bad_presets = bad_presets + (abs(level) gt 0.1) * (abs(level - vdd_v) gt 0.1)
meas tran level find v(xdut.xslice0.xcol_qb5) at=2.5n
let bad_presets = bad_presets + (abs(level) gt 0.1) * (abs(level - vdd_v) gt 0.1)
meas tran level find v(xdut.xslice0.xcol_q6) at=2.5n
let bad_presets = bad_presets + (abs(level) gt 0.1) * (abs(level - vdd_v) gt 0.1)
meas tran level find v(xdut.xslice0.xcol_qb6) at=2.5n
let bad_presets = bad_presets + (abs(level) gt 0.1) * (abs(level - vdd_v) gt 0.1)
meas tran level find v(xdut.xslice0.xcol_q7) at=2.5n
let bad_presets = bad_presets + (abs(level) gt 0.1) * (abs(level - vdd_v) gt 0.1)
meas tran level find v(xdut.xslice0.xcol_qb7) at=2.5n
let bad_presets = bad_presets + (abs(level) gt 0.1) * (abs(level - vdd_v) gt 0.1)
meas tran level find v(xdut.xslice0.xcol_q8) at=2.5n
let bad_presets = bad_presets + (abs(level) gt 0.1) * (abs(level - vdd_v) gt 0.1)
meas tran level find v(xdut.xslice0.xcol_qb8) at=2.5n
let bad_presets = bad_presets + (abs(level) gt 0.1) * (abs(level - vdd_v) gt 0.1)
meas tran level find v(xdut.xslice0.xcol_q9) at=2.5n
let bad_presets = bad_presets + (abs(level) gt 0.1) * (abs(level - vdd_v) gt 0.1)
meas tran level find v(xdut.xslice0.xcol_qb9) at=2.5n
let bad_presets = bad_presets + (abs(level) gt 0.1) * (abs(level - vdd_v) gt 0.1)
meas tran level find v(xdut.xslice0.xcol_q10) at=2.5n
let bad_presets = bad_presets + (abs(level) gt 0.1) * (abs(level - vdd_v) gt 0.1)
meas tran level find v(xdut.xslice0.xcol_qb10) at=2.5n
let bad_presets = bad_presets + (abs(level) gt 0.1) * (abs(level - vdd_v) gt 0.1)
meas tran level find v(xdut.xslice0.xcol_q11) at=2.5n
let bad_presets = bad_presets + (abs(level) gt 0.1) * (abs(level - vdd_v) gt 0.1)
meas tran level find v(xdut.xslice0.xcol_qb11) at=2.5n
let bad_presets = bad_presets + (abs(level) gt 0.1) * (abs(level - vdd_v) gt 0.1)
meas tran level find v(xdut.xslice0.xcol_q12) at=2.5n
let bad_presets = bad_presets + (abs(level) gt 0.1) * (abs(level - vdd_v) gt 0.1)
meas tran level find v(xdut.xslice0.xcol_qb12) at=2.5n
let bad_presets = bad_presets + (abs(level) gt 0.1) * (abs(level - vdd_v) gt 0.1)
meas tran level find v(xdut.xslice0.xcol_q13) at=2.5n
let bad_presets = bad_presets + (abs(level) gt 0.1) * (abs(level - vdd_v) gt 0.1)
meas tran level find v(xdut.xslice0.xcol_qb13) at=2.5n
let bad_presets = bad_presets + (abs(level) gt 0.1) * (abs(level - vdd_v) gt 0.1)
meas tran level find v(xdut.xslice0.xcol_q14) at=2.5n
let bad_presets = bad_presets + (abs(level) gt 0.1) * (abs(level - vdd_v) gt 0.1)
meas tran level find v(xdut.xslice0.xcol_qb14) at=2.5n
let bad_presets = bad_presets + (abs(level) gt 0.1) * (abs(level - vdd_v) gt 0.1)
meas tran level find v(xdut.xslice0.xcol_q15) at=2.5n
let bad_presets = bad_presets + (abs(level) gt 0.1) * (abs(level - vdd_v) gt 0.1)
meas tran level find v(xdut.xslice0.xcol_qb15) at=2.5n
let bad_presets = bad_presets + (abs(level) gt 0.1) * (abs(level - vdd_v) gt 0.1)
meas tran level find v(xdut.xcol1.q0) at=2.5n
let bad_presets = bad_presets + (abs(level) gt 0.1) * (abs(level - vdd_v) gt 0.1)
meas tran level find v(xdut.xcol1.qb0) at=2.5n
let bad_presets = bad_presets + (abs(level) gt 0.1) * (abs(level - vdd_v) gt 0.1)
meas tran level find v(xdut.xcol1.q1) at=2.5n
let bad_presets = bad_presets + (abs(level) gt 0.1) * (abs(level - vdd_v) gt 0.1)
meas tran level find v(xdut.xcol1.qb1) at=2.5n
let bad_presets = bad_presets + (abs(level) gt 0.1) * (abs(level - vdd_v) gt 0.1)
meas tran level find v(xdut.xcol1.q2) at=2.5n
let bad_presets = bad_presets + (abs(level) gt 0.1) * (abs(level - vdd_v) gt 0.1)
meas tran level find v(xdut.xcol1.qb2) at=2.5n
let bad_presets = bad_presets + (abs(level) gt 0.1) * (abs(level - vdd_v) gt 0.1)
meas tran level find v(xdut.xcol1.q3) at=2.5n
let bad_presets = bad_presets + (abs(level) gt 0.1) * (abs(level - vdd_v) gt 0.1)
meas tran level find v(xdut.xcol1.qb3) at=2.5n
let bad_presets = bad_presets + (abs(level) gt 0.1) * (abs(level - vdd_v) gt 0.1)
meas tran level find v(xdut.xcol1.q4) at=2.5n
let bad_presets = bad_presets + (abs(level) gt 0.1) * (abs(level - vdd_v) gt 0.1)
meas tran level find v(xdut.xcol1.qb4) at=2.5n
let bad_presets = bad_presets + (abs(level) gt 0.1) * (abs(level - vdd_v) gt 0.1)
meas tran level find v(xdut.xcol1.q5) at=2.5n
let bad_presets = bad_presets + (abs(level) gt 0.1) * (abs(level - vdd_v) gt 0.1)
meas tran level find v(xdut.xcol1.qb5) at=2.5n
let bad_presets = bad_presets + (abs(level) gt 0.1) * (abs(level - vdd_v) gt 0.1)
meas tran level find v(xdut.xcol1.q6) at=2.5n
let bad_presets = bad_presets + (abs(level) gt 0.1) * (abs(level - vdd_v) gt 0.1)
meas tran level find v(xdut.xcol1.qb6) at=2.5n
let bad_presets = bad_presets + (abs(level) gt 0.1) * (abs(level - vdd_v) gt 0.1)
meas tran level find v(xdut.xcol1.q7) at=2.5n
let bad_presets = bad_presets + (abs(level) gt 0.1) * (abs(level - vdd_v) gt 0.1)
meas tran level find v(xdut.xcol1.qb7) at=2.5n
let bad_presets = bad_presets + (abs(level) gt 0.1) * (abs(level - vdd_v) gt 0.1)
meas tran level find v(xdut.xcol1.q8) at=2.5n
let bad_presets = bad_presets + (abs(level) gt 0.1) * (abs(level - vdd_v) gt 0.1)
meas tran level find v(xdut.xcol1.qb8) at=2.5n
let bad_presets = bad_presets + (abs(level) gt 0.1) * (abs(level - vdd_v) gt 0.1)
meas tran level find v(xdut.xcol1.q9) at=2.5n
let bad_presets = bad_presets + (abs(level) gt 0.1) * (abs(level - vdd_v) gt 0.1)
meas tran level find v(xdut.xcol1.qb9) at=2.5n
let bad_presets = bad_presets + (abs(level) gt 0.1) * (abs(level - vdd_v) gt 0.1)
meas tran level find v(xdut.xcol1.q10) at=2.5n
let bad_presets = bad_presets + (abs(level) gt 0.1) * (abs(level - vdd_v) gt 0.1)
meas tran level find v(xdut.xcol1.qb10) at=2.5n
let bad_presets = bad_presets + (abs(level) gt 0.1) * (abs(level - vdd_v) gt 0.1)
meas tran level find v(xdut.xcol1.q11) at=2.5n
let bad_presets = bad_presets + (abs(level) gt 0.1) * (abs(level - vdd_v) gt 0.1)
meas tran level find v(xdut.xcol1.qb11) at=2.5n
let bad_presets = bad_presets + (abs(level) gt 0.1) * (abs(level - vdd_v) gt 0.1)
meas tran level find v(xdut.xcol1.q12) at=2.5n
let bad_presets = bad_presets + (abs(level) gt 0.1) * (abs(level - vdd_v) gt 0.1)
meas tran level find v(xdut.xcol1.qb12) at=2.5n
let bad_presets = bad_presets + (abs(level) gt 0.1) * (abs(level - vdd_v) gt 0.1)
meas tran level find v(xdut.xcol1.q13) at=2.5n
let bad_presets = bad_presets + (abs(level) gt 0.1) * (abs(level - vdd_v) gt 0.1)
meas tran level find v(xdut.xcol1.qb13) at=2.5n
let bad_presets = bad_presets + (abs(level) gt 0.1) * (abs(level - vdd_v) gt 0.1)
meas tran level find v(xdut.xcol1.q14) at=2.5n
let bad_presets = bad_presets + (abs(level) gt 0.1) * (abs(level - vdd_v) gt 0.1)
meas tran level find v(xdut.xcol1.qb14) at=2.5n
let bad_presets = bad_presets + (abs(level) gt 0.1) * (abs(level - vdd_v) gt 0.1)
meas tran level find v(xdut.xcol1.q15) at=2.5n
let bad_presets = bad_presets + (abs(level) gt 0.1) * (abs(level - vdd_v) gt 0.1)
meas tran level find v(xdut.xcol1.qb15) at=2.5n
let bad_presets = bad_presets + (abs(level) gt 0.1) * (abs(level - vdd_v) gt 0.1)
meas tran level find v(xdut.xcol2.q0) at=2.5n
let bad_presets = bad_presets + (abs(level) gt 0.1) * (abs(level - vdd_v) gt 0.1)
meas tran level find v(xdut.xcol2.qb0) at=2.5n
let bad_presets = bad_presets + (abs(level) gt 0.1) * (abs(level - vdd_v) gt 0.1)
meas tran level find v(xdut.xcol2.q1) at=2.5n
let bad_presets = bad_presets + (abs(level) gt 0.1) * (abs(level - vdd_v) gt 0.1)
meas tran level find v(xdut.xcol2.qb1) at=2.5n
let bad_presets = bad_presets + (abs(level) gt 0.1) * (abs(level - vdd_v) gt 0.1)
meas tran level find v(xdut.xcol2.q2) at=2.5n
let bad_presets = bad_presets + (abs(level) gt 0.1) * (abs(level - vdd_v) gt 0.1)
meas tran level find v(xdut.xcol2.qb2) at=2.5n
let bad_presets = bad_presets + (abs(level) gt 0.1) * (abs(level - vdd_v) gt 0.1)
meas tran level find v(xdut.xcol2.q3) at=2.5n
let bad_presets = bad_presets + (abs(level) gt 0.1) * (abs(level - vdd_v) gt 0.1)
meas tran level find v(xdut.xcol2.qb3) at=2.5n
let bad_presets = bad_presets + (abs(level) gt 0.1) * (abs(level - vdd_v) gt 0.1)
meas tran level find v(xdut.xcol2.q4) at=2.5n
let bad_presets = bad_presets + (abs(level) gt 0.1) * (abs(level - vdd_v) gt 0.1)
meas tran level find v(xdut.xcol2.qb4) at=2.5n
let bad_presets = bad_presets + (abs(level) gt 0.1) * (abs(level - vdd_v) gt 0.1)
meas tran level find v(xdut.xcol2.q5) at=2.5n
let bad_presets = bad_presets + (abs(level) gt 0.1) * (abs(level - vdd_v) gt 0.1)
meas tran level find v(xdut.xcol2.qb5) at=2.5n
let bad_presets = bad_presets + (abs(level) gt 0.1) * (abs(level - vdd_v) gt 0.1)
meas tran level find v(xdut.xcol2.q6) at=2.5n
let bad_presets = bad_presets + (abs(level) gt 0.1) * (abs(level - vdd_v) gt 0.1)
meas tran level find v(xdut.xcol2.qb6) at=2.5n
let bad_presets = bad_presets + (abs(level) gt 0.1) * (abs(level - vdd_v) gt 0.1)
meas tran level find v(xdut.xcol2.q7) at=2.5n
let bad_presets = bad_presets + (abs(level) gt 0.1) * (abs(level - vdd_v) gt 0.1)
meas tran level find v(xdut.xcol2.qb7) at=2.5n
let bad_presets = bad_presets + (abs(level) gt 0.1) * (abs(level - vdd_v) gt 0.1)
meas tran level find v(xdut.xcol2.q8) at=2.5n
let bad_presets = bad_presets + (abs(level) gt 0.1) * (abs(level - vdd_v) gt 0.1)
meas tran level find v(xdut.xcol2.qb8) at=2.5n
let bad_presets = bad_presets + (abs(level) gt 0.1) * (abs(level - vdd_v) gt 0.1)
meas tran level find v(xdut.xcol2.q9) at=2.5n
let bad_presets = bad_presets + (abs(level) gt 0.1) * (abs(level - vdd_v) gt 0.1)
meas tran level find v(xdut.xcol2.qb9) at=2.5n
let bad_presets = bad_presets + (abs(level) gt 0.1) * (abs(level - vdd_v) gt 0.1)
meas tran level find v(xdut.xcol2.q10) at=2.5n
let bad_presets = bad_presets + (abs(level) gt 0.1) * (abs(level - vdd_v) gt 0.1)
meas tran level find v(xdut.xcol2.qb10) at=2.5n
let bad_presets = bad_presets + (abs(level) gt 0.1) * (abs(level - vdd_v) gt 0.1)
meas tran level find v(xdut.xcol2.q11) at=2.5n
let bad_presets = bad_presets + (abs(level) gt 0.1) * (abs(level - vdd_v) gt 0.1)
meas tran level find v(xdut.xcol2.qb11) at=2.5n
let bad_presets = bad_presets + (abs(level) gt 0.1) * (abs(level - vdd_v) gt 0.1)
meas tran level find v(xdut.xcol2.q12) at=2.5n
let bad_presets = bad_presets + (abs(level) gt 0.1) * (abs(level - vdd_v) gt 0.1)
meas tran level find v(xdut.xcol2.qb12) at=2.5n
let bad_presets = bad_presets + (abs(level) gt 0.1) * (abs(level - vdd_v) gt 0.1)
meas tran level find v(xdut.xcol2.q13) at=2.5n
let bad_presets = bad_presets + (abs(level) gt 0.1) * (abs(level - vdd_v) gt 0.1)
meas tran level find v(xdut.xcol2.qb13) at=2.5n
let bad_presets = bad_presets + (abs(level) gt 0.1) * (abs(level - vdd_v) gt 0.1)
meas tran level find v(xdut.xcol2.q14) at=2.5n
let bad_presets = bad_presets + (abs(level) gt 0.1) * (abs(level - vdd_v) gt 0.1)
meas tran level find v(xdut.xcol2.qb14) at=2.5n
let bad_presets = bad_presets + (abs(level) gt 0.1) * (abs(level - vdd_v) gt 0.1)
meas tran level find v(xdut.xcol2.q15) at=2.5n
let bad_presets = bad_presets + (abs(level) gt 0.1) * (abs(level - vdd_v) gt 0.1)
meas tran level find v(xdut.xcol2.qb15) at=2.5n
let bad_presets = bad_presets + (abs(level) gt 0.1) * (abs(level - vdd_v) gt 0.1)
meas tran level find v(xdut.xcol3.q0) at=2.5n
let bad_presets = bad_presets + (abs(level) gt 0.1) * (abs(level - vdd_v) gt 0.1)
meas tran level find v(xdut.xcol3.qb0) at=2.5n
let bad_presets = bad_presets + (abs(level) gt 0.1) * (abs(level - vdd_v) gt 0.1)
meas tran level find v(xdut.xcol3.q1) at=2.5n
let bad_presets = bad_presets + (abs(level) gt 0.1) * (abs(level - vdd_v) gt 0.1)
meas tran level find v(xdut.xcol3.qb1) at=2.5n
let bad_presets = bad_presets + (abs(level) gt 0.1) * (abs(level - vdd_v) gt 0.1)
meas tran level find v(xdut.xcol3.q2) at=2.5n
let bad_presets = bad_presets + (abs(level) gt 0.1) * (abs(level - vdd_v) gt 0.1)
meas tran level find v(xdut.xcol3.qb2) at=2.5n
let bad_presets = bad_presets + (abs(level) gt 0.1) * (abs(level - vdd_v) gt 0.1)
meas tran level find v(xdut.xcol3.q3) at=2.5n
let bad_presets = bad_presets + (abs(level) gt 0.1) * (abs(level - vdd_v) gt 0.1)
meas tran level find v(xdut.xcol3.qb3) at=2.5n
let bad_presets = bad_presets + (abs(level) gt 0.1) * (abs(level - vdd_v) gt 0.1)
meas tran level find v(xdut.xcol3.q4) at=2.5n
let bad_presets = bad_presets + (abs(level) gt 0.1) * (abs(level - vdd_v) gt 0.1)
meas tran level find v(xdut.xcol3.qb4) at=2.5n
let bad_presets = bad_presets + (abs(level) gt 0.1) * (abs(level - vdd_v) gt 0.1)
meas tran level find v(xdut.xcol3.q5) at=2.5n
let bad_presets = bad_presets + (abs(level) gt 0.1) * (abs(level - vdd_v) gt 0.1)
meas tran level find v(xdut.xcol3.qb5) at=2.5n
let bad_presets = bad_presets + (abs(level) gt 0.1) * (abs(level - vdd_v) gt 0.1)
meas tran level find v(xdut.xcol3.q6) at=2.5n
let bad_presets = bad_presets + (abs(level) gt 0.1) * (abs(level - vdd_v) gt 0.1)
meas tran level find v(xdut.xcol3.qb6) at=2.5n
let bad_presets = bad_presets + (abs(level) gt 0.1) * (abs(level - vdd_v) gt 0.1)
meas tran level find v(xdut.xcol3.q7) at=2.5n
let bad_presets = bad_presets + (abs(level) gt 0.1) * (abs(level - vdd_v) gt 0.1)
meas tran level find v(xdut.xcol3.qb7) at=2.5n
let bad_presets = bad_presets + (abs(level) gt 0.1) * (abs(level - vdd_v) gt 0.1)
meas tran level find v(xdut.xcol3.q8) at=2.5n
let bad_presets = bad_presets + (abs(level) gt 0.1) * (abs(level - vdd_v) gt 0.1)
meas tran level find v(xdut.xcol3.qb8) at=2.5n
let bad_presets = bad_presets + (abs(level) gt 0.1) * (abs(level - vdd_v) gt 0.1)
meas tran level find v(xdut.xcol3.q9) at=2.5n
let bad_presets = bad_presets + (abs(level) gt 0.1) * (abs(level - vdd_v) gt 0.1)
meas tran level find v(xdut.xcol3.qb9) at=2.5n
let bad_presets = bad_presets + (abs(level) gt 0.1) * (abs(level - vdd_v) gt 0.1)
meas tran level find v(xdut.xcol3.q10) at=2.5n
let bad_presets = bad_presets + (abs(level) gt 0.1) * (abs(level - vdd_v) gt 0.1)
meas tran level find v(xdut.xcol3.qb10) at=2.5n
let bad_presets = bad_presets + (abs(level) gt 0.1) * (abs(level - vdd_v) gt 0.1)
meas tran level find v(xdut.xcol3.q11) at=2.5n
let bad_presets = bad_presets + (abs(level) gt 0.1) * (abs(level - vdd_v) gt 0.1)
meas tran level find v(xdut.xcol3.qb11) at=2.5n
let bad_presets = bad_presets + (abs(level) gt 0.1) * (abs(level - vdd_v) gt 0.1)
meas tran level find v(xdut.xcol3.q12) at=2.5n
let bad_presets = bad_presets + (abs(level) gt 0.1) * (abs(level - vdd_v) gt 0.1)
meas tran level find v(xdut.xcol3.qb12) at=2.5n
let bad_presets = bad_presets + (abs(level) gt 0.1) * (abs(level - vdd_v) gt 0.1)
meas tran level find v(xdut.xcol3.q13) at=2.5n
let bad_presets = bad_presets + (abs(level) gt 0.1) * (abs(level - vdd_v) gt 0.1)
meas tran level find v(xdut.xcol3.qb13) at=2.5n
let bad_presets = bad_presets + (abs(level) gt 0.1) * (abs(level - vdd_v) gt 0.1)
meas tran level find v(xdut.xcol3.q14) at=2.5n
let bad_presets = bad_presets + (abs(level) gt 0.1) * (abs(level - vdd_v) gt 0.1)
meas tran level find v(xdut.xcol3.qb14) at=2.5n
let bad_presets = bad_presets + (abs(level) gt 0.1) * (abs(level - vdd_v) gt 0.1)
meas tran level find v(xdut.xcol3.q15) at=2.5n
let bad_presets = bad_presets + (abs(level) gt 0.1) * (abs(level - vdd_v) gt 0.1)
meas tran level find v(xdut.xcol3.qb15) at=2.5n
let bad_presets = bad_presets + (abs(level) gt 0.1) * (abs(level - vdd_v) gt 0.1)
meas tran level find v(xdut.q_r5_c4) at=2.5n
let bad_presets = bad_presets + (abs(level) gt 0.1) * (abs(level - vdd_v) gt 0.1)
meas tran level find v(xdut.qb_r5_c4) at=2.5n
let bad_presets = bad_presets + (abs(level) gt 0.1) * (abs(level - vdd_v) gt 0.1)
meas tran level find v(xdut.q_r5_c5) at=2.5n
let bad_presets = bad_presets + (abs(level) gt 0.1) * (abs(level - vdd_v) gt 0.1)
meas tran level find v(xdut.qb_r5_c5) at=2.5n
let bad_presets = bad_presets + (abs(level) gt 0.1) * (abs(level - vdd_v) gt 0.1)
meas tran level find v(xdut.q_r5_c6) at=2.5n
let bad_presets = bad_presets + (abs(level) gt 0.1) * (abs(level - vdd_v) gt 0.1)
meas tran level find v(xdut.qb_r5_c6) at=2.5n
let bad_presets = bad_presets + (abs(level) gt 0.1) * (abs(level - vdd_v) gt 0.1)
meas tran level find v(xdut.q_r5_c7) at=2.5n
let bad_presets = bad_presets + (abs(level) gt 0.1) * (abs(level - vdd_v) gt 0.1)
meas tran level find v(xdut.qb_r5_c7) at=2.5n
let bad_presets = bad_presets + (abs(level) gt 0.1) * (abs(level - vdd_v) gt 0.1)
meas tran level find v(xdut.q_r5_c8) at=2.5n
let bad_presets = bad_presets + (abs(level) gt 0.1) * (abs(level - vdd_v) gt 0.1)
meas tran level find v(xdut.qb_r5_c8) at=2.5n
let bad_presets = bad_presets + (abs(level) gt 0.1) * (abs(level - vdd_v) gt 0.1)
meas tran level find v(xdut.q_r5_c9) at=2.5n
let bad_presets = bad_presets + (abs(level) gt 0.1) * (abs(level - vdd_v) gt 0.1)
meas tran level find v(xdut.qb_r5_c9) at=2.5n
let bad_presets = bad_presets + (abs(level) gt 0.1) * (abs(level - vdd_v) gt 0.1)
meas tran level find v(xdut.q_r5_c10) at=2.5n
let bad_presets = bad_presets + (abs(level) gt 0.1) * (abs(level - vdd_v) gt 0.1)
meas tran level find v(xdut.qb_r5_c10) at=2.5n
let bad_presets = bad_presets + (abs(level) gt 0.1) * (abs(level - vdd_v) gt 0.1)
meas tran level find v(xdut.q_r5_c11) at=2.5n
let bad_presets = bad_presets + (abs(level) gt 0.1) * (abs(level - vdd_v) gt 0.1)
meas tran level find v(xdut.qb_r5_c11) at=2.5n
let bad_presets = bad_presets + (abs(level) gt 0.1) * (abs(level - vdd_v) gt 0.1)
meas tran level find v(xdut.q_r5_c12) at=2.5n
let bad_presets = bad_presets + (abs(level) gt 0.1) * (abs(level - vdd_v) gt 0.1)
meas tran level find v(xdut.qb_r5_c12) at=2.5n
let bad_presets = bad_presets + (abs(level) gt 0.1) * (abs(level - vdd_v) gt 0.1)
meas tran level find v(xdut.q_r5_c13) at=2.5n
let bad_presets = bad_presets + (abs(level) gt 0.1) * (abs(level - vdd_v) gt 0.1)
meas tran level find v(xdut.qb_r5_c13) at=2.5n
let bad_presets = bad_presets + (abs(level) gt 0.1) * (abs(level - vdd_v) gt 0.1)
meas tran level find v(xdut.q_r5_c14) at=2.5n
let bad_presets = bad_presets + (abs(level) gt 0.1) * (abs(level - vdd_v) gt 0.1)
meas tran level find v(xdut.qb_r5_c14) at=2.5n
let bad_presets = bad_presets + (abs(level) gt 0.1) * (abs(level - vdd_v) gt 0.1)
meas tran level find v(xdut.q_r5_c15) at=2.5n
let bad_presets = bad_presets + (abs(level) gt 0.1) * (abs(level - vdd_v) gt 0.1)
meas tran level find v(xdut.qb_r5_c15) at=2.5n
let bad_presets = bad_presets + (abs(level) gt 0.1) * (abs(level - vdd_v) gt 0.1)
meas tran level find v(xdut.xctl.xcs.q) at=2.5n
let bad_presets = bad_presets + (abs(level) gt 0.1) * (abs(level - vdd_v) gt 0.1)
meas tran level find v(xdut.xctl.xcs.qb) at=2.5n
let bad_presets = bad_presets + (abs(level) gt 0.1) * (abs(level - vdd_v) gt 0.1)
meas tran level find v(xdut.xctl.xwe.q) at=2.5n
let bad_presets = bad_presets + (abs(level) gt 0.1) * (abs(level - vdd_v) gt 0.1)
meas tran level find v(xdut.xctl.xwe.qb) at=2.5n
let bad_presets = bad_presets + (abs(level) gt 0.1) * (abs(level - vdd_v) gt 0.1)
meas tran level find v(xdut.xctl.xwe.hold) at=2.5n
let bad_presets = bad_presets + (abs(level) gt 0.1) * (abs(level - vdd_v) gt 0.1)
meas tran level find v(xdut.xctl.xwe.hold_b) at=2.5n
let bad_presets = bad_presets + (abs(level) gt 0.1) * (abs(level - vdd_v) gt 0.1)
meas tran level find v(xdut.xctl.xaddr0.q) at=2.5n
let bad_presets = bad_presets + (abs(level) gt 0.1) * (abs(level - vdd_v) gt 0.1)
meas tran level find v(xdut.xctl.xaddr0.qb) at=2.5n
let bad_presets = bad_presets + (abs(level) gt 0.1) * (abs(level - vdd_v) gt 0.1)
meas tran level find v(xdut.xctl.xaddr0.hold) at=2.5n
let bad_presets = bad_presets + (abs(level) gt 0.1) * (abs(level - vdd_v) gt 0.1)
meas tran level find v(xdut.xctl.xaddr0.hold_b) at=2.5n
let bad_presets = bad_presets + (abs(level) gt 0.1) * (abs(level - vdd_v) gt 0.1)
meas tran level find v(xdut.xctl.xaddr1.q) at=2.5n
let bad_presets = bad_presets + (abs(level) gt 0.1) * (abs(level - vdd_v) gt 0.1)
meas tran level find v(xdut.xctl.xaddr1.qb) at=2.5n
let bad_presets = bad_presets + (abs(level) gt 0.1) * (abs(level - vdd_v) gt 0.1)
meas tran level find v(xdut.xctl.xaddr1.hold) at=2.5n
let bad_presets = bad_presets + (abs(level) gt 0.1) * (abs(level - vdd_v) gt 0.1)
meas tran level find v(xdut.xctl.xaddr1.hold_b) at=2.5n
let bad_presets = bad_presets + (abs(level) gt 0.1) * (abs(level - vdd_v) gt 0.1)
meas tran level find v(xdut.xctl.xaddr2.q) at=2.5n
let bad_presets = bad_presets + (abs(level) gt 0.1) * (abs(level - vdd_v) gt 0.1)
meas tran level find v(xdut.xctl.xaddr2.qb) at=2.5n
let bad_presets = bad_presets + (abs(level) gt 0.1) * (abs(level - vdd_v) gt 0.1)
meas tran level find v(xdut.xctl.xaddr2.hold) at=2.5n
let bad_presets = bad_presets + (abs(level) gt 0.1) * (abs(level - vdd_v) gt 0.1)
meas tran level find v(xdut.xctl.xaddr2.hold_b) at=2.5n
let bad_presets = bad_presets + (abs(level) gt 0.1) * (abs(level - vdd_v) gt 0.1)
meas tran level find v(xdut.xctl.xaddr3.q) at=2.5n
let bad_presets = bad_presets + (abs(level) gt 0.1) * (abs(level - vdd_v) gt 0.1)
meas tran level find v(xdut.xctl.xaddr3.qb) at=2.5n
let bad_presets = bad_presets + (abs(level) gt 0.1) * (abs(level - vdd_v) gt 0.1)
meas tran level find v(xdut.xctl.xaddr3.hold) at=2.5n
let bad_presets = bad_presets + (abs(level) gt 0.1) * (abs(level - vdd_v) gt 0.1)
meas tran level find v(xdut.xctl.xaddr3.hold_b) at=2.5n
let bad_presets = bad_presets + (abs(level) gt 0.1) * (abs(level - vdd_v) gt 0.1)
meas tran level find v(xdut.xctl.xaddr4.q) at=2.5n
let bad_presets = bad_presets + (abs(level) gt 0.1) * (abs(level - vdd_v) gt 0.1)
meas tran level find v(xdut.xctl.xaddr4.qb) at=2.5n
let bad_presets = bad_presets + (abs(level) gt 0.1) * (abs(level - vdd_v) gt 0.1)
meas tran level find v(xdut.xctl.xaddr4.hold) at=2.5n
let bad_presets = bad_presets + (abs(level) gt 0.1) * (abs(level - vdd_v) gt 0.1)
meas tran level find v(xdut.xctl.xaddr4.hold_b) at=2.5n
let bad_presets = bad_presets + (abs(level) gt 0.1) * (abs(level - vdd_v) gt 0.1)
meas tran level find v(xdut.xctl.xaddr5.q) at=2.5n
let bad_presets = bad_presets + (abs(level) gt 0.1) * (abs(level - vdd_v) gt 0.1)
meas tran level find v(xdut.xctl.xaddr5.qb) at=2.5n
let bad_presets = bad_presets + (abs(level) gt 0.1) * (abs(level - vdd_v) gt 0.1)
meas tran level find v(xdut.xctl.xaddr5.hold) at=2.5n
let bad_presets = bad_presets + (abs(level) gt 0.1) * (abs(level - vdd_v) gt 0.1)
meas tran level find v(xdut.xctl.xaddr5.hold_b) at=2.5n
let bad_presets = bad_presets + (abs(level) gt 0.1) * (abs(level - vdd_v) gt 0.1)
meas tran level find v(xdut.xctl.xdin0.q) at=2.5n
let bad_presets = bad_presets + (abs(level) gt 0.1) * (abs(level - vdd_v) gt 0.1)
meas tran level find v(xdut.xctl.xdin0.qb) at=2.5n
let bad_presets = bad_presets + (abs(level) gt 0.1) * (abs(level - vdd_v) gt 0.1)
meas tran level find v(xdut.xctl.xdin0.hold) at=2.5n
let bad_presets = bad_presets + (abs(level) gt 0.1) * (abs(level - vdd_v) gt 0.1)
meas tran level find v(xdut.xctl.xdin0.hold_b) at=2.5n
let bad_presets = bad_presets + (abs(level) gt 0.1) * (abs(level - vdd_v) gt 0.1)
meas tran level find v(xdut.xctl.xdin1.q) at=2.5n
let bad_presets = bad_presets + (abs(level) gt 0.1) * (abs(level - vdd_v) gt 0.1)
meas tran level find v(xdut.xctl.xdin1.qb) at=2.5n
let bad_presets = bad_presets + (abs(level) gt 0.1) * (abs(level - vdd_v) gt 0.1)
meas tran level find v(xdut.xctl.xdin1.hold) at=2.5n
let bad_presets = bad_presets + (abs(level) gt 0.1) * (abs(level - vdd_v) gt 0.1)
meas tran level find v(xdut.xctl.xdin1.hold_b) at=2.5n
let bad_presets = bad_presets + (abs(level) gt 0.1) * (abs(level - vdd_v) gt 0.1)
meas tran level find v(xdut.xctl.xdin2.q) at=2.5n
let bad_presets = bad_presets + (abs(level) gt 0.1) * (abs(level - vdd_v) gt 0.1)
meas tran level find v(xdut.xctl.xdin2.qb) at=2.5n
let bad_presets = bad_presets + (abs(level) gt 0.1) * (abs(level - vdd_v) gt 0.1)
meas tran level find v(xdut.xctl.xdin2.hold) at=2.5n
let bad_presets = bad_presets + (abs(level) gt 0.1) * (abs(level - vdd_v) gt 0.1)
meas tran level find v(xdut.xctl.xdin2.hold_b) at=2.5n
let bad_presets = bad_presets + (abs(level) gt 0.1) * (abs(level - vdd_v) gt 0.1)
meas tran level find v(xdut.xctl.xdin3.q) at=2.5n
let bad_presets = bad_presets + (abs(level) gt 0.1) * (abs(level - vdd_v) gt 0.1)
meas tran level find v(xdut.xctl.xdin3.qb) at=2.5n
let bad_presets = bad_presets + (abs(level) gt 0.1) * (abs(level - vdd_v) gt 0.1)
meas tran level find v(xdut.xctl.xdin3.hold) at=2.5n
let bad_presets = bad_presets + (abs(level) gt 0.1) * (abs(level - vdd_v) gt 0.1)
meas tran level find v(xdut.xctl.xdin3.hold_b) at=2.5n
let bad_presets = bad_presets + (abs(level) gt 0.1) * (abs(level - vdd_v) gt 0.1)
meas tran level find v(xdut.xslice0.xsa_hold) at=2.5n
let bad_presets = bad_presets + (abs(level) gt 0.1) * (abs(level - vdd_v) gt 0.1)
meas tran level find v(xdut.xslice0.xsa_hold_b) at=2.5n
let bad_presets = bad_presets + (abs(level) gt 0.1) * (abs(level - vdd_v) gt 0.1)
meas tran level find v(xdut.xsa1.hold) at=2.5n
let bad_presets = bad_presets + (abs(level) gt 0.1) * (abs(level - vdd_v) gt 0.1)
meas tran level find v(xdut.xsa1.hold_b) at=2.5n
let bad_presets = bad_presets + (abs(level) gt 0.1) * (abs(level - vdd_v) gt 0.1)
meas tran level find v(xdut.xsa2.hold) at=2.5n
let bad_presets = bad_presets + (abs(level) gt 0.1) * (abs(level - vdd_v) gt 0.1)
meas tran level find v(xdut.xsa2.hold_b) at=2.5n
let bad_presets = bad_presets + (abs(level) gt 0.1) * (abs(level - vdd_v) gt 0.1)
meas tran level find v(xdut.xsa3.hold) at=2.5n
let bad_presets = bad_presets + (abs(level) gt 0.1) * (abs(level - vdd_v) gt 0.1)
meas tran level find v(xdut.xsa3.hold_b) at=2.5n
let bad_presets = bad_presets + (abs(level) gt 0.1) * (abs(level - vdd_v) gt 0.1)
meas tran rbl_se find v(xdut.rbl0) when v(xdut.se)=half rise=1
meas tran rblb_se find v(xdut.rblb0) when v(xdut.se)=half rise=1
meas tran clk_half when v(clk)=half rise=1
meas tran se_half when v(xdut.se)=half rise=1
let read_ok = 1
meas tran level find v(dout0) at=10.9n
let read_ok = read_ok * ((level gt half) eq 1)
meas tran level find v(dout1) at=10.9n
let read_ok = read_ok * ((level gt half) eq 1)
meas tran level find v(dout2) at=10.9n
let read_ok = read_ok * ((level gt half) eq 1)
meas tran level find v(dout3) at=10.9n
let read_ok = read_ok * ((level gt half) eq 1)
let split_mv = (rbl_se - rblb_se)*1000
let common_mv = (rbl_se + rblb_se)*500
let se_ns = (se_half - clk_half)*1e9
echo "bad_presets = $&bad_presets"
echo "read_ok = $&read_ok"
echo "split_mv = $&split_mv"
echo "common_mv = $&common_mv"
echo "se_ns = $&se_ns"
.endc
.end
