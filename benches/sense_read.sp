girb sense read: split at the sense lines at the se edge
* typed by girb/stimulus.py (python3 -m girb.stimulus); do not edit by hand

* control, row driver and the columns of bit 0; the other bits keep their periphery,
* columns and the cells of the read row, which load the wordline and the selects
.subckt sense_read clk cs we addr0 addr1 addr2 addr3 addr4 addr5 din0 din1 din2 din3 dout0 dout1 dout2 dout3 vdd_array vdd vss
xctl clk cs we addr0 addr1 addr2 addr3 addr4 addr5 din0 din1 din2 din3 a0 a1 a2 a3 a4 a5 a0_b a1_b a2_b a3_b a4_b a5_b d0 d1 d2 d3 pch_b wl_en rd_en wr_en wen se le vdd vss control
xrow a2 a3 a4 a5 a2_b a3_b a4_b a5_b wl_en wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 vdd vss row_decoder
xcdec a0 a1 a0_b a1_b rd_en wr_en rsel_b0 rsel_b1 rsel_b2 rsel_b3 wsel0 wsel1 wsel2 wsel3 vdd vss column_decoder
xwd0 d0 wen wbl0 wblb0 vdd vss write_driver
xsa0 rbl0 rblb0 pch_b se le dout0 vdd vss sense_amp
xpre0 bl0 blb0 pch_b vdd_array precharge
xmux0 bl0 blb0 rbl0 rblb0 wbl0 wblb0 rsel_b0 wsel0 vdd_array vss colmux
xa_r0_c0 bl0 wl0 qb_r0_c0 q_r0_c0 vdd_array vss halfcell
xb_r0_c0 blb0 wl0 q_r0_c0 qb_r0_c0 vdd_array vss halfcell
xa_r1_c0 bl0 wl1 qb_r1_c0 q_r1_c0 vdd_array vss halfcell
xb_r1_c0 blb0 wl1 q_r1_c0 qb_r1_c0 vdd_array vss halfcell
xa_r2_c0 bl0 wl2 qb_r2_c0 q_r2_c0 vdd_array vss halfcell
xb_r2_c0 blb0 wl2 q_r2_c0 qb_r2_c0 vdd_array vss halfcell
xa_r3_c0 bl0 wl3 qb_r3_c0 q_r3_c0 vdd_array vss halfcell
xb_r3_c0 blb0 wl3 q_r3_c0 qb_r3_c0 vdd_array vss halfcell
xa_r4_c0 bl0 wl4 qb_r4_c0 q_r4_c0 vdd_array vss halfcell
xb_r4_c0 blb0 wl4 q_r4_c0 qb_r4_c0 vdd_array vss halfcell
xa_r5_c0 bl0 wl5 qb_r5_c0 q_r5_c0 vdd_array vss halfcell
xb_r5_c0 blb0 wl5 q_r5_c0 qb_r5_c0 vdd_array vss halfcell
xa_r6_c0 bl0 wl6 qb_r6_c0 q_r6_c0 vdd_array vss halfcell
xb_r6_c0 blb0 wl6 q_r6_c0 qb_r6_c0 vdd_array vss halfcell
xa_r7_c0 bl0 wl7 qb_r7_c0 q_r7_c0 vdd_array vss halfcell
xb_r7_c0 blb0 wl7 q_r7_c0 qb_r7_c0 vdd_array vss halfcell
xa_r8_c0 bl0 wl8 qb_r8_c0 q_r8_c0 vdd_array vss halfcell
xb_r8_c0 blb0 wl8 q_r8_c0 qb_r8_c0 vdd_array vss halfcell
xa_r9_c0 bl0 wl9 qb_r9_c0 q_r9_c0 vdd_array vss halfcell
xb_r9_c0 blb0 wl9 q_r9_c0 qb_r9_c0 vdd_array vss halfcell
xa_r10_c0 bl0 wl10 qb_r10_c0 q_r10_c0 vdd_array vss halfcell
xb_r10_c0 blb0 wl10 q_r10_c0 qb_r10_c0 vdd_array vss halfcell
xa_r11_c0 bl0 wl11 qb_r11_c0 q_r11_c0 vdd_array vss halfcell
xb_r11_c0 blb0 wl11 q_r11_c0 qb_r11_c0 vdd_array vss halfcell
xa_r12_c0 bl0 wl12 qb_r12_c0 q_r12_c0 vdd_array vss halfcell
xb_r12_c0 blb0 wl12 q_r12_c0 qb_r12_c0 vdd_array vss halfcell
xa_r13_c0 bl0 wl13 qb_r13_c0 q_r13_c0 vdd_array vss halfcell
xb_r13_c0 blb0 wl13 q_r13_c0 qb_r13_c0 vdd_array vss halfcell
xa_r14_c0 bl0 wl14 qb_r14_c0 q_r14_c0 vdd_array vss halfcell
xb_r14_c0 blb0 wl14 q_r14_c0 qb_r14_c0 vdd_array vss halfcell
xa_r15_c0 bl0 wl15 qb_r15_c0 q_r15_c0 vdd_array vss halfcell
xb_r15_c0 blb0 wl15 q_r15_c0 qb_r15_c0 vdd_array vss halfcell
xpre1 bl1 blb1 pch_b vdd_array precharge
xmux1 bl1 blb1 rbl0 rblb0 wbl0 wblb0 rsel_b1 wsel1 vdd_array vss colmux
xa_r0_c1 bl1 wl0 qb_r0_c1 q_r0_c1 vdd_array vss halfcell
xb_r0_c1 blb1 wl0 q_r0_c1 qb_r0_c1 vdd_array vss halfcell
xa_r1_c1 bl1 wl1 qb_r1_c1 q_r1_c1 vdd_array vss halfcell
xb_r1_c1 blb1 wl1 q_r1_c1 qb_r1_c1 vdd_array vss halfcell
xa_r2_c1 bl1 wl2 qb_r2_c1 q_r2_c1 vdd_array vss halfcell
xb_r2_c1 blb1 wl2 q_r2_c1 qb_r2_c1 vdd_array vss halfcell
xa_r3_c1 bl1 wl3 qb_r3_c1 q_r3_c1 vdd_array vss halfcell
xb_r3_c1 blb1 wl3 q_r3_c1 qb_r3_c1 vdd_array vss halfcell
xa_r4_c1 bl1 wl4 qb_r4_c1 q_r4_c1 vdd_array vss halfcell
xb_r4_c1 blb1 wl4 q_r4_c1 qb_r4_c1 vdd_array vss halfcell
xa_r5_c1 bl1 wl5 qb_r5_c1 q_r5_c1 vdd_array vss halfcell
xb_r5_c1 blb1 wl5 q_r5_c1 qb_r5_c1 vdd_array vss halfcell
xa_r6_c1 bl1 wl6 qb_r6_c1 q_r6_c1 vdd_array vss halfcell
xb_r6_c1 blb1 wl6 q_r6_c1 qb_r6_c1 vdd_array vss halfcell
xa_r7_c1 bl1 wl7 qb_r7_c1 q_r7_c1 vdd_array vss halfcell
xb_r7_c1 blb1 wl7 q_r7_c1 qb_r7_c1 vdd_array vss halfcell
xa_r8_c1 bl1 wl8 qb_r8_c1 q_r8_c1 vdd_array vss halfcell
xb_r8_c1 blb1 wl8 q_r8_c1 qb_r8_c1 vdd_array vss halfcell
xa_r9_c1 bl1 wl9 qb_r9_c1 q_r9_c1 vdd_array vss halfcell
xb_r9_c1 blb1 wl9 q_r9_c1 qb_r9_c1 vdd_array vss halfcell
xa_r10_c1 bl1 wl10 qb_r10_c1 q_r10_c1 vdd_array vss halfcell
xb_r10_c1 blb1 wl10 q_r10_c1 qb_r10_c1 vdd_array vss halfcell
xa_r11_c1 bl1 wl11 qb_r11_c1 q_r11_c1 vdd_array vss halfcell
xb_r11_c1 blb1 wl11 q_r11_c1 qb_r11_c1 vdd_array vss halfcell
xa_r12_c1 bl1 wl12 qb_r12_c1 q_r12_c1 vdd_array vss halfcell
xb_r12_c1 blb1 wl12 q_r12_c1 qb_r12_c1 vdd_array vss halfcell
xa_r13_c1 bl1 wl13 qb_r13_c1 q_r13_c1 vdd_array vss halfcell
xb_r13_c1 blb1 wl13 q_r13_c1 qb_r13_c1 vdd_array vss halfcell
xa_r14_c1 bl1 wl14 qb_r14_c1 q_r14_c1 vdd_array vss halfcell
xb_r14_c1 blb1 wl14 q_r14_c1 qb_r14_c1 vdd_array vss halfcell
xa_r15_c1 bl1 wl15 qb_r15_c1 q_r15_c1 vdd_array vss halfcell
xb_r15_c1 blb1 wl15 q_r15_c1 qb_r15_c1 vdd_array vss halfcell
xpre2 bl2 blb2 pch_b vdd_array precharge
xmux2 bl2 blb2 rbl0 rblb0 wbl0 wblb0 rsel_b2 wsel2 vdd_array vss colmux
xa_r0_c2 bl2 wl0 qb_r0_c2 q_r0_c2 vdd_array vss halfcell
xb_r0_c2 blb2 wl0 q_r0_c2 qb_r0_c2 vdd_array vss halfcell
xa_r1_c2 bl2 wl1 qb_r1_c2 q_r1_c2 vdd_array vss halfcell
xb_r1_c2 blb2 wl1 q_r1_c2 qb_r1_c2 vdd_array vss halfcell
xa_r2_c2 bl2 wl2 qb_r2_c2 q_r2_c2 vdd_array vss halfcell
xb_r2_c2 blb2 wl2 q_r2_c2 qb_r2_c2 vdd_array vss halfcell
xa_r3_c2 bl2 wl3 qb_r3_c2 q_r3_c2 vdd_array vss halfcell
xb_r3_c2 blb2 wl3 q_r3_c2 qb_r3_c2 vdd_array vss halfcell
xa_r4_c2 bl2 wl4 qb_r4_c2 q_r4_c2 vdd_array vss halfcell
xb_r4_c2 blb2 wl4 q_r4_c2 qb_r4_c2 vdd_array vss halfcell
xa_r5_c2 bl2 wl5 qb_r5_c2 q_r5_c2 vdd_array vss halfcell
xb_r5_c2 blb2 wl5 q_r5_c2 qb_r5_c2 vdd_array vss halfcell
xa_r6_c2 bl2 wl6 qb_r6_c2 q_r6_c2 vdd_array vss halfcell
xb_r6_c2 blb2 wl6 q_r6_c2 qb_r6_c2 vdd_array vss halfcell
xa_r7_c2 bl2 wl7 qb_r7_c2 q_r7_c2 vdd_array vss halfcell
xb_r7_c2 blb2 wl7 q_r7_c2 qb_r7_c2 vdd_array vss halfcell
xa_r8_c2 bl2 wl8 qb_r8_c2 q_r8_c2 vdd_array vss halfcell
xb_r8_c2 blb2 wl8 q_r8_c2 qb_r8_c2 vdd_array vss halfcell
xa_r9_c2 bl2 wl9 qb_r9_c2 q_r9_c2 vdd_array vss halfcell
xb_r9_c2 blb2 wl9 q_r9_c2 qb_r9_c2 vdd_array vss halfcell
xa_r10_c2 bl2 wl10 qb_r10_c2 q_r10_c2 vdd_array vss halfcell
xb_r10_c2 blb2 wl10 q_r10_c2 qb_r10_c2 vdd_array vss halfcell
xa_r11_c2 bl2 wl11 qb_r11_c2 q_r11_c2 vdd_array vss halfcell
xb_r11_c2 blb2 wl11 q_r11_c2 qb_r11_c2 vdd_array vss halfcell
xa_r12_c2 bl2 wl12 qb_r12_c2 q_r12_c2 vdd_array vss halfcell
xb_r12_c2 blb2 wl12 q_r12_c2 qb_r12_c2 vdd_array vss halfcell
xa_r13_c2 bl2 wl13 qb_r13_c2 q_r13_c2 vdd_array vss halfcell
xb_r13_c2 blb2 wl13 q_r13_c2 qb_r13_c2 vdd_array vss halfcell
xa_r14_c2 bl2 wl14 qb_r14_c2 q_r14_c2 vdd_array vss halfcell
xb_r14_c2 blb2 wl14 q_r14_c2 qb_r14_c2 vdd_array vss halfcell
xa_r15_c2 bl2 wl15 qb_r15_c2 q_r15_c2 vdd_array vss halfcell
xb_r15_c2 blb2 wl15 q_r15_c2 qb_r15_c2 vdd_array vss halfcell
xpre3 bl3 blb3 pch_b vdd_array precharge
xmux3 bl3 blb3 rbl0 rblb0 wbl0 wblb0 rsel_b3 wsel3 vdd_array vss colmux
xa_r0_c3 bl3 wl0 qb_r0_c3 q_r0_c3 vdd_array vss halfcell
xb_r0_c3 blb3 wl0 q_r0_c3 qb_r0_c3 vdd_array vss halfcell
xa_r1_c3 bl3 wl1 qb_r1_c3 q_r1_c3 vdd_array vss halfcell
xb_r1_c3 blb3 wl1 q_r1_c3 qb_r1_c3 vdd_array vss halfcell
xa_r2_c3 bl3 wl2 qb_r2_c3 q_r2_c3 vdd_array vss halfcell
xb_r2_c3 blb3 wl2 q_r2_c3 qb_r2_c3 vdd_array vss halfcell
xa_r3_c3 bl3 wl3 qb_r3_c3 q_r3_c3 vdd_array vss halfcell
xb_r3_c3 blb3 wl3 q_r3_c3 qb_r3_c3 vdd_array vss halfcell
xa_r4_c3 bl3 wl4 qb_r4_c3 q_r4_c3 vdd_array vss halfcell
xb_r4_c3 blb3 wl4 q_r4_c3 qb_r4_c3 vdd_array vss halfcell
xa_r5_c3 bl3 wl5 qb_r5_c3 q_r5_c3 vdd_array vss halfcell
xb_r5_c3 blb3 wl5 q_r5_c3 qb_r5_c3 vdd_array vss halfcell
xa_r6_c3 bl3 wl6 qb_r6_c3 q_r6_c3 vdd_array vss halfcell
xb_r6_c3 blb3 wl6 q_r6_c3 qb_r6_c3 vdd_array vss halfcell
xa_r7_c3 bl3 wl7 qb_r7_c3 q_r7_c3 vdd_array vss halfcell
xb_r7_c3 blb3 wl7 q_r7_c3 qb_r7_c3 vdd_array vss halfcell
xa_r8_c3 bl3 wl8 qb_r8_c3 q_r8_c3 vdd_array vss halfcell
xb_r8_c3 blb3 wl8 q_r8_c3 qb_r8_c3 vdd_array vss halfcell
xa_r9_c3 bl3 wl9 qb_r9_c3 q_r9_c3 vdd_array vss halfcell
xb_r9_c3 blb3 wl9 q_r9_c3 qb_r9_c3 vdd_array vss halfcell
xa_r10_c3 bl3 wl10 qb_r10_c3 q_r10_c3 vdd_array vss halfcell
xb_r10_c3 blb3 wl10 q_r10_c3 qb_r10_c3 vdd_array vss halfcell
xa_r11_c3 bl3 wl11 qb_r11_c3 q_r11_c3 vdd_array vss halfcell
xb_r11_c3 blb3 wl11 q_r11_c3 qb_r11_c3 vdd_array vss halfcell
xa_r12_c3 bl3 wl12 qb_r12_c3 q_r12_c3 vdd_array vss halfcell
xb_r12_c3 blb3 wl12 q_r12_c3 qb_r12_c3 vdd_array vss halfcell
xa_r13_c3 bl3 wl13 qb_r13_c3 q_r13_c3 vdd_array vss halfcell
xb_r13_c3 blb3 wl13 q_r13_c3 qb_r13_c3 vdd_array vss halfcell
xa_r14_c3 bl3 wl14 qb_r14_c3 q_r14_c3 vdd_array vss halfcell
xb_r14_c3 blb3 wl14 q_r14_c3 qb_r14_c3 vdd_array vss halfcell
xa_r15_c3 bl3 wl15 qb_r15_c3 q_r15_c3 vdd_array vss halfcell
xb_r15_c3 blb3 wl15 q_r15_c3 qb_r15_c3 vdd_array vss halfcell
xwd1 d1 wen wbl1 wblb1 vdd vss write_driver
xsa1 rbl1 rblb1 pch_b se le dout1 vdd vss sense_amp
xpre4 bl4 blb4 pch_b vdd_array precharge
xmux4 bl4 blb4 rbl1 rblb1 wbl1 wblb1 rsel_b0 wsel0 vdd_array vss colmux
xa_r5_c4 bl4 wl5 qb_r5_c4 q_r5_c4 vdd_array vss halfcell
xb_r5_c4 blb4 wl5 q_r5_c4 qb_r5_c4 vdd_array vss halfcell
xpre5 bl5 blb5 pch_b vdd_array precharge
xmux5 bl5 blb5 rbl1 rblb1 wbl1 wblb1 rsel_b1 wsel1 vdd_array vss colmux
xa_r5_c5 bl5 wl5 qb_r5_c5 q_r5_c5 vdd_array vss halfcell
xb_r5_c5 blb5 wl5 q_r5_c5 qb_r5_c5 vdd_array vss halfcell
xpre6 bl6 blb6 pch_b vdd_array precharge
xmux6 bl6 blb6 rbl1 rblb1 wbl1 wblb1 rsel_b2 wsel2 vdd_array vss colmux
xa_r5_c6 bl6 wl5 qb_r5_c6 q_r5_c6 vdd_array vss halfcell
xb_r5_c6 blb6 wl5 q_r5_c6 qb_r5_c6 vdd_array vss halfcell
xpre7 bl7 blb7 pch_b vdd_array precharge
xmux7 bl7 blb7 rbl1 rblb1 wbl1 wblb1 rsel_b3 wsel3 vdd_array vss colmux
xa_r5_c7 bl7 wl5 qb_r5_c7 q_r5_c7 vdd_array vss halfcell
xb_r5_c7 blb7 wl5 q_r5_c7 qb_r5_c7 vdd_array vss halfcell
xwd2 d2 wen wbl2 wblb2 vdd vss write_driver
xsa2 rbl2 rblb2 pch_b se le dout2 vdd vss sense_amp
xpre8 bl8 blb8 pch_b vdd_array precharge
xmux8 bl8 blb8 rbl2 rblb2 wbl2 wblb2 rsel_b0 wsel0 vdd_array vss colmux
xa_r5_c8 bl8 wl5 qb_r5_c8 q_r5_c8 vdd_array vss halfcell
xb_r5_c8 blb8 wl5 q_r5_c8 qb_r5_c8 vdd_array vss halfcell
xpre9 bl9 blb9 pch_b vdd_array precharge
xmux9 bl9 blb9 rbl2 rblb2 wbl2 wblb2 rsel_b1 wsel1 vdd_array vss colmux
xa_r5_c9 bl9 wl5 qb_r5_c9 q_r5_c9 vdd_array vss halfcell
xb_r5_c9 blb9 wl5 q_r5_c9 qb_r5_c9 vdd_array vss halfcell
xpre10 bl10 blb10 pch_b vdd_array precharge
xmux10 bl10 blb10 rbl2 rblb2 wbl2 wblb2 rsel_b2 wsel2 vdd_array vss colmux
xa_r5_c10 bl10 wl5 qb_r5_c10 q_r5_c10 vdd_array vss halfcell
xb_r5_c10 blb10 wl5 q_r5_c10 qb_r5_c10 vdd_array vss halfcell
xpre11 bl11 blb11 pch_b vdd_array precharge
xmux11 bl11 blb11 rbl2 rblb2 wbl2 wblb2 rsel_b3 wsel3 vdd_array vss colmux
xa_r5_c11 bl11 wl5 qb_r5_c11 q_r5_c11 vdd_array vss halfcell
xb_r5_c11 blb11 wl5 q_r5_c11 qb_r5_c11 vdd_array vss halfcell
xwd3 d3 wen wbl3 wblb3 vdd vss write_driver
xsa3 rbl3 rblb3 pch_b se le dout3 vdd vss sense_amp
xpre12 bl12 blb12 pch_b vdd_array precharge
xmux12 bl12 blb12 rbl3 rblb3 wbl3 wblb3 rsel_b0 wsel0 vdd_array vss colmux
xa_r5_c12 bl12 wl5 qb_r5_c12 q_r5_c12 vdd_array vss halfcell
xb_r5_c12 blb12 wl5 q_r5_c12 qb_r5_c12 vdd_array vss halfcell
xpre13 bl13 blb13 pch_b vdd_array precharge
xmux13 bl13 blb13 rbl3 rblb3 wbl3 wblb3 rsel_b1 wsel1 vdd_array vss colmux
xa_r5_c13 bl13 wl5 qb_r5_c13 q_r5_c13 vdd_array vss halfcell
xb_r5_c13 blb13 wl5 q_r5_c13 qb_r5_c13 vdd_array vss halfcell
xpre14 bl14 blb14 pch_b vdd_array precharge
xmux14 bl14 blb14 rbl3 rblb3 wbl3 wblb3 rsel_b2 wsel2 vdd_array vss colmux
xa_r5_c14 bl14 wl5 qb_r5_c14 q_r5_c14 vdd_array vss halfcell
xb_r5_c14 blb14 wl5 q_r5_c14 qb_r5_c14 vdd_array vss halfcell
xpre15 bl15 blb15 pch_b vdd_array precharge
xmux15 bl15 blb15 rbl3 rblb3 wbl3 wblb3 rsel_b3 wsel3 vdd_array vss colmux
xa_r5_c15 bl15 wl5 qb_r5_c15 q_r5_c15 vdd_array vss halfcell
xb_r5_c15 blb15 wl5 q_r5_c15 qb_r5_c15 vdd_array vss halfcell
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

.ic v(xdut.q_r0_c0)=0
.ic v(xdut.qb_r0_c0)={vdd}
.ic v(xdut.q_r1_c0)=0
.ic v(xdut.qb_r1_c0)={vdd}
.ic v(xdut.q_r2_c0)=0
.ic v(xdut.qb_r2_c0)={vdd}
.ic v(xdut.q_r3_c0)=0
.ic v(xdut.qb_r3_c0)={vdd}
.ic v(xdut.q_r4_c0)=0
.ic v(xdut.qb_r4_c0)={vdd}
.ic v(xdut.q_r5_c0)=0
.ic v(xdut.qb_r5_c0)={vdd}
.ic v(xdut.q_r6_c0)=0
.ic v(xdut.qb_r6_c0)={vdd}
.ic v(xdut.q_r7_c0)=0
.ic v(xdut.qb_r7_c0)={vdd}
.ic v(xdut.q_r8_c0)=0
.ic v(xdut.qb_r8_c0)={vdd}
.ic v(xdut.q_r9_c0)=0
.ic v(xdut.qb_r9_c0)={vdd}
.ic v(xdut.q_r10_c0)=0
.ic v(xdut.qb_r10_c0)={vdd}
.ic v(xdut.q_r11_c0)=0
.ic v(xdut.qb_r11_c0)={vdd}
.ic v(xdut.q_r12_c0)=0
.ic v(xdut.qb_r12_c0)={vdd}
.ic v(xdut.q_r13_c0)=0
.ic v(xdut.qb_r13_c0)={vdd}
.ic v(xdut.q_r14_c0)=0
.ic v(xdut.qb_r14_c0)={vdd}
.ic v(xdut.q_r15_c0)=0
.ic v(xdut.qb_r15_c0)={vdd}
.ic v(xdut.q_r0_c1)=0
.ic v(xdut.qb_r0_c1)={vdd}
.ic v(xdut.q_r1_c1)=0
.ic v(xdut.qb_r1_c1)={vdd}
.ic v(xdut.q_r2_c1)=0
.ic v(xdut.qb_r2_c1)={vdd}
.ic v(xdut.q_r3_c1)=0
.ic v(xdut.qb_r3_c1)={vdd}
.ic v(xdut.q_r4_c1)=0
.ic v(xdut.qb_r4_c1)={vdd}
.ic v(xdut.q_r5_c1)=0
.ic v(xdut.qb_r5_c1)={vdd}
.ic v(xdut.q_r6_c1)=0
.ic v(xdut.qb_r6_c1)={vdd}
.ic v(xdut.q_r7_c1)=0
.ic v(xdut.qb_r7_c1)={vdd}
.ic v(xdut.q_r8_c1)=0
.ic v(xdut.qb_r8_c1)={vdd}
.ic v(xdut.q_r9_c1)=0
.ic v(xdut.qb_r9_c1)={vdd}
.ic v(xdut.q_r10_c1)=0
.ic v(xdut.qb_r10_c1)={vdd}
.ic v(xdut.q_r11_c1)=0
.ic v(xdut.qb_r11_c1)={vdd}
.ic v(xdut.q_r12_c1)=0
.ic v(xdut.qb_r12_c1)={vdd}
.ic v(xdut.q_r13_c1)=0
.ic v(xdut.qb_r13_c1)={vdd}
.ic v(xdut.q_r14_c1)=0
.ic v(xdut.qb_r14_c1)={vdd}
.ic v(xdut.q_r15_c1)=0
.ic v(xdut.qb_r15_c1)={vdd}
.ic v(xdut.q_r0_c2)=0
.ic v(xdut.qb_r0_c2)={vdd}
.ic v(xdut.q_r1_c2)=0
.ic v(xdut.qb_r1_c2)={vdd}
.ic v(xdut.q_r2_c2)=0
.ic v(xdut.qb_r2_c2)={vdd}
.ic v(xdut.q_r3_c2)=0
.ic v(xdut.qb_r3_c2)={vdd}
.ic v(xdut.q_r4_c2)=0
.ic v(xdut.qb_r4_c2)={vdd}
.ic v(xdut.q_r5_c2)={vdd}
.ic v(xdut.qb_r5_c2)=0
.ic v(xdut.q_r6_c2)=0
.ic v(xdut.qb_r6_c2)={vdd}
.ic v(xdut.q_r7_c2)=0
.ic v(xdut.qb_r7_c2)={vdd}
.ic v(xdut.q_r8_c2)=0
.ic v(xdut.qb_r8_c2)={vdd}
.ic v(xdut.q_r9_c2)=0
.ic v(xdut.qb_r9_c2)={vdd}
.ic v(xdut.q_r10_c2)=0
.ic v(xdut.qb_r10_c2)={vdd}
.ic v(xdut.q_r11_c2)=0
.ic v(xdut.qb_r11_c2)={vdd}
.ic v(xdut.q_r12_c2)=0
.ic v(xdut.qb_r12_c2)={vdd}
.ic v(xdut.q_r13_c2)=0
.ic v(xdut.qb_r13_c2)={vdd}
.ic v(xdut.q_r14_c2)=0
.ic v(xdut.qb_r14_c2)={vdd}
.ic v(xdut.q_r15_c2)=0
.ic v(xdut.qb_r15_c2)={vdd}
.ic v(xdut.q_r0_c3)=0
.ic v(xdut.qb_r0_c3)={vdd}
.ic v(xdut.q_r1_c3)=0
.ic v(xdut.qb_r1_c3)={vdd}
.ic v(xdut.q_r2_c3)=0
.ic v(xdut.qb_r2_c3)={vdd}
.ic v(xdut.q_r3_c3)=0
.ic v(xdut.qb_r3_c3)={vdd}
.ic v(xdut.q_r4_c3)=0
.ic v(xdut.qb_r4_c3)={vdd}
.ic v(xdut.q_r5_c3)=0
.ic v(xdut.qb_r5_c3)={vdd}
.ic v(xdut.q_r6_c3)=0
.ic v(xdut.qb_r6_c3)={vdd}
.ic v(xdut.q_r7_c3)=0
.ic v(xdut.qb_r7_c3)={vdd}
.ic v(xdut.q_r8_c3)=0
.ic v(xdut.qb_r8_c3)={vdd}
.ic v(xdut.q_r9_c3)=0
.ic v(xdut.qb_r9_c3)={vdd}
.ic v(xdut.q_r10_c3)=0
.ic v(xdut.qb_r10_c3)={vdd}
.ic v(xdut.q_r11_c3)=0
.ic v(xdut.qb_r11_c3)={vdd}
.ic v(xdut.q_r12_c3)=0
.ic v(xdut.qb_r12_c3)={vdd}
.ic v(xdut.q_r13_c3)=0
.ic v(xdut.qb_r13_c3)={vdd}
.ic v(xdut.q_r14_c3)=0
.ic v(xdut.qb_r14_c3)={vdd}
.ic v(xdut.q_r15_c3)=0
.ic v(xdut.qb_r15_c3)={vdd}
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
.ic v(xdut.xctl.xaddr0.q)={vdd}
.ic v(xdut.xctl.xaddr0.qb)=0
.ic v(xdut.xctl.xaddr1.q)=0
.ic v(xdut.xctl.xaddr1.qb)={vdd}
.ic v(xdut.xctl.xaddr2.q)=0
.ic v(xdut.xctl.xaddr2.qb)={vdd}
.ic v(xdut.xctl.xaddr3.q)={vdd}
.ic v(xdut.xctl.xaddr3.qb)=0
.ic v(xdut.xctl.xaddr4.q)=0
.ic v(xdut.xctl.xaddr4.qb)={vdd}
.ic v(xdut.xctl.xaddr5.q)={vdd}
.ic v(xdut.xctl.xaddr5.qb)=0
.ic v(xdut.xctl.xdin0.q)=0
.ic v(xdut.xctl.xdin0.qb)={vdd}
.ic v(xdut.xctl.xdin1.q)=0
.ic v(xdut.xctl.xdin1.qb)={vdd}
.ic v(xdut.xctl.xdin2.q)=0
.ic v(xdut.xctl.xdin2.qb)={vdd}
.ic v(xdut.xctl.xdin3.q)=0
.ic v(xdut.xctl.xdin3.qb)={vdd}
.ic v(xdut.xsa0.hold)=0
.ic v(xdut.xsa0.hold_b)={vdd}
.ic v(xdut.xsa1.hold)=0
.ic v(xdut.xsa1.hold_b)={vdd}
.ic v(xdut.xsa2.hold)=0
.ic v(xdut.xsa2.hold_b)={vdd}
.ic v(xdut.xsa3.hold)=0
.ic v(xdut.xsa3.hold_b)={vdd}

.csparam vdd_v={vdd}
.csparam half={vdd/2}

.control
save v(xdut.se) v(xdut.rbl0) v(xdut.rblb0) v(dout0) v(dout1) v(dout2) v(dout3) v(xdut.q_r0_c0)
save v(xdut.qb_r0_c0) v(xdut.q_r1_c0) v(xdut.qb_r1_c0) v(xdut.q_r2_c0) v(xdut.qb_r2_c0) v(xdut.q_r3_c0) v(xdut.qb_r3_c0) v(xdut.q_r4_c0)
save v(xdut.qb_r4_c0) v(xdut.q_r5_c0) v(xdut.qb_r5_c0) v(xdut.q_r6_c0) v(xdut.qb_r6_c0) v(xdut.q_r7_c0) v(xdut.qb_r7_c0) v(xdut.q_r8_c0)
save v(xdut.qb_r8_c0) v(xdut.q_r9_c0) v(xdut.qb_r9_c0) v(xdut.q_r10_c0) v(xdut.qb_r10_c0) v(xdut.q_r11_c0) v(xdut.qb_r11_c0) v(xdut.q_r12_c0)
save v(xdut.qb_r12_c0) v(xdut.q_r13_c0) v(xdut.qb_r13_c0) v(xdut.q_r14_c0) v(xdut.qb_r14_c0) v(xdut.q_r15_c0) v(xdut.qb_r15_c0) v(xdut.q_r0_c1)
save v(xdut.qb_r0_c1) v(xdut.q_r1_c1) v(xdut.qb_r1_c1) v(xdut.q_r2_c1) v(xdut.qb_r2_c1) v(xdut.q_r3_c1) v(xdut.qb_r3_c1) v(xdut.q_r4_c1)
save v(xdut.qb_r4_c1) v(xdut.q_r5_c1) v(xdut.qb_r5_c1) v(xdut.q_r6_c1) v(xdut.qb_r6_c1) v(xdut.q_r7_c1) v(xdut.qb_r7_c1) v(xdut.q_r8_c1)
save v(xdut.qb_r8_c1) v(xdut.q_r9_c1) v(xdut.qb_r9_c1) v(xdut.q_r10_c1) v(xdut.qb_r10_c1) v(xdut.q_r11_c1) v(xdut.qb_r11_c1) v(xdut.q_r12_c1)
save v(xdut.qb_r12_c1) v(xdut.q_r13_c1) v(xdut.qb_r13_c1) v(xdut.q_r14_c1) v(xdut.qb_r14_c1) v(xdut.q_r15_c1) v(xdut.qb_r15_c1) v(xdut.q_r0_c2)
save v(xdut.qb_r0_c2) v(xdut.q_r1_c2) v(xdut.qb_r1_c2) v(xdut.q_r2_c2) v(xdut.qb_r2_c2) v(xdut.q_r3_c2) v(xdut.qb_r3_c2) v(xdut.q_r4_c2)
save v(xdut.qb_r4_c2) v(xdut.q_r5_c2) v(xdut.qb_r5_c2) v(xdut.q_r6_c2) v(xdut.qb_r6_c2) v(xdut.q_r7_c2) v(xdut.qb_r7_c2) v(xdut.q_r8_c2)
save v(xdut.qb_r8_c2) v(xdut.q_r9_c2) v(xdut.qb_r9_c2) v(xdut.q_r10_c2) v(xdut.qb_r10_c2) v(xdut.q_r11_c2) v(xdut.qb_r11_c2) v(xdut.q_r12_c2)
save v(xdut.qb_r12_c2) v(xdut.q_r13_c2) v(xdut.qb_r13_c2) v(xdut.q_r14_c2) v(xdut.qb_r14_c2) v(xdut.q_r15_c2) v(xdut.qb_r15_c2) v(xdut.q_r0_c3)
save v(xdut.qb_r0_c3) v(xdut.q_r1_c3) v(xdut.qb_r1_c3) v(xdut.q_r2_c3) v(xdut.qb_r2_c3) v(xdut.q_r3_c3) v(xdut.qb_r3_c3) v(xdut.q_r4_c3)
save v(xdut.qb_r4_c3) v(xdut.q_r5_c3) v(xdut.qb_r5_c3) v(xdut.q_r6_c3) v(xdut.qb_r6_c3) v(xdut.q_r7_c3) v(xdut.qb_r7_c3) v(xdut.q_r8_c3)
save v(xdut.qb_r8_c3) v(xdut.q_r9_c3) v(xdut.qb_r9_c3) v(xdut.q_r10_c3) v(xdut.qb_r10_c3) v(xdut.q_r11_c3) v(xdut.qb_r11_c3) v(xdut.q_r12_c3)
save v(xdut.qb_r12_c3) v(xdut.q_r13_c3) v(xdut.qb_r13_c3) v(xdut.q_r14_c3) v(xdut.qb_r14_c3) v(xdut.q_r15_c3) v(xdut.qb_r15_c3) v(xdut.q_r5_c4)
save v(xdut.qb_r5_c4) v(xdut.q_r5_c5) v(xdut.qb_r5_c5) v(xdut.q_r5_c6) v(xdut.qb_r5_c6) v(xdut.q_r5_c7) v(xdut.qb_r5_c7) v(xdut.q_r5_c8)
save v(xdut.qb_r5_c8) v(xdut.q_r5_c9) v(xdut.qb_r5_c9) v(xdut.q_r5_c10) v(xdut.qb_r5_c10) v(xdut.q_r5_c11) v(xdut.qb_r5_c11) v(xdut.q_r5_c12)
save v(xdut.qb_r5_c12) v(xdut.q_r5_c13) v(xdut.qb_r5_c13) v(xdut.q_r5_c14) v(xdut.qb_r5_c14) v(xdut.q_r5_c15) v(xdut.qb_r5_c15) v(xdut.xctl.xcs.q)
save v(xdut.xctl.xcs.qb) v(xdut.xctl.xwe.q) v(xdut.xctl.xwe.qb) v(xdut.xctl.xaddr0.q) v(xdut.xctl.xaddr0.qb) v(xdut.xctl.xaddr1.q) v(xdut.xctl.xaddr1.qb) v(xdut.xctl.xaddr2.q)
save v(xdut.xctl.xaddr2.qb) v(xdut.xctl.xaddr3.q) v(xdut.xctl.xaddr3.qb) v(xdut.xctl.xaddr4.q) v(xdut.xctl.xaddr4.qb) v(xdut.xctl.xaddr5.q) v(xdut.xctl.xaddr5.qb) v(xdut.xctl.xdin0.q)
save v(xdut.xctl.xdin0.qb) v(xdut.xctl.xdin1.q) v(xdut.xctl.xdin1.qb) v(xdut.xctl.xdin2.q) v(xdut.xctl.xdin2.qb) v(xdut.xctl.xdin3.q) v(xdut.xctl.xdin3.qb) v(xdut.xsa0.hold)
save v(xdut.xsa0.hold_b) v(xdut.xsa1.hold) v(xdut.xsa1.hold_b) v(xdut.xsa2.hold) v(xdut.xsa2.hold_b) v(xdut.xsa3.hold) v(xdut.xsa3.hold_b)
tran 25p 9.5n 0 1n
let bad_presets = 0
meas tran level find v(xdut.q_r0_c0) at=2.5n
let bad_presets = bad_presets + (abs(level) gt 0.1) * (abs(level - vdd_v) gt 0.1)
meas tran level find v(xdut.qb_r0_c0) at=2.5n
let bad_presets = bad_presets + (abs(level) gt 0.1) * (abs(level - vdd_v) gt 0.1)
meas tran level find v(xdut.q_r1_c0) at=2.5n
let bad_presets = bad_presets + (abs(level) gt 0.1) * (abs(level - vdd_v) gt 0.1)
meas tran level find v(xdut.qb_r1_c0) at=2.5n
let bad_presets = bad_presets + (abs(level) gt 0.1) * (abs(level - vdd_v) gt 0.1)
meas tran level find v(xdut.q_r2_c0) at=2.5n
let bad_presets = bad_presets + (abs(level) gt 0.1) * (abs(level - vdd_v) gt 0.1)
meas tran level find v(xdut.qb_r2_c0) at=2.5n
let bad_presets = bad_presets + (abs(level) gt 0.1) * (abs(level - vdd_v) gt 0.1)
meas tran level find v(xdut.q_r3_c0) at=2.5n
let bad_presets = bad_presets + (abs(level) gt 0.1) * (abs(level - vdd_v) gt 0.1)
meas tran level find v(xdut.qb_r3_c0) at=2.5n
let bad_presets = bad_presets + (abs(level) gt 0.1) * (abs(level - vdd_v) gt 0.1)
meas tran level find v(xdut.q_r4_c0) at=2.5n
let bad_presets = bad_presets + (abs(level) gt 0.1) * (abs(level - vdd_v) gt 0.1)
meas tran level find v(xdut.qb_r4_c0) at=2.5n
let bad_presets = bad_presets + (abs(level) gt 0.1) * (abs(level - vdd_v) gt 0.1)
meas tran level find v(xdut.q_r5_c0) at=2.5n
let bad_presets = bad_presets + (abs(level) gt 0.1) * (abs(level - vdd_v) gt 0.1)
meas tran level find v(xdut.qb_r5_c0) at=2.5n
let bad_presets = bad_presets + (abs(level) gt 0.1) * (abs(level - vdd_v) gt 0.1)
meas tran level find v(xdut.q_r6_c0) at=2.5n
let bad_presets = bad_presets + (abs(level) gt 0.1) * (abs(level - vdd_v) gt 0.1)
meas tran level find v(xdut.qb_r6_c0) at=2.5n
let bad_presets = bad_presets + (abs(level) gt 0.1) * (abs(level - vdd_v) gt 0.1)
meas tran level find v(xdut.q_r7_c0) at=2.5n
let bad_presets = bad_presets + (abs(level) gt 0.1) * (abs(level - vdd_v) gt 0.1)
meas tran level find v(xdut.qb_r7_c0) at=2.5n
let bad_presets = bad_presets + (abs(level) gt 0.1) * (abs(level - vdd_v) gt 0.1)
meas tran level find v(xdut.q_r8_c0) at=2.5n
let bad_presets = bad_presets + (abs(level) gt 0.1) * (abs(level - vdd_v) gt 0.1)
meas tran level find v(xdut.qb_r8_c0) at=2.5n
let bad_presets = bad_presets + (abs(level) gt 0.1) * (abs(level - vdd_v) gt 0.1)
meas tran level find v(xdut.q_r9_c0) at=2.5n
let bad_presets = bad_presets + (abs(level) gt 0.1) * (abs(level - vdd_v) gt 0.1)
meas tran level find v(xdut.qb_r9_c0) at=2.5n
let bad_presets = bad_presets + (abs(level) gt 0.1) * (abs(level - vdd_v) gt 0.1)
meas tran level find v(xdut.q_r10_c0) at=2.5n
let bad_presets = bad_presets + (abs(level) gt 0.1) * (abs(level - vdd_v) gt 0.1)
meas tran level find v(xdut.qb_r10_c0) at=2.5n
let bad_presets = bad_presets + (abs(level) gt 0.1) * (abs(level - vdd_v) gt 0.1)
meas tran level find v(xdut.q_r11_c0) at=2.5n
let bad_presets = bad_presets + (abs(level) gt 0.1) * (abs(level - vdd_v) gt 0.1)
meas tran level find v(xdut.qb_r11_c0) at=2.5n
let bad_presets = bad_presets + (abs(level) gt 0.1) * (abs(level - vdd_v) gt 0.1)
meas tran level find v(xdut.q_r12_c0) at=2.5n
let bad_presets = bad_presets + (abs(level) gt 0.1) * (abs(level - vdd_v) gt 0.1)
meas tran level find v(xdut.qb_r12_c0) at=2.5n
let bad_presets = bad_presets + (abs(level) gt 0.1) * (abs(level - vdd_v) gt 0.1)
meas tran level find v(xdut.q_r13_c0) at=2.5n
let bad_presets = bad_presets + (abs(level) gt 0.1) * (abs(level - vdd_v) gt 0.1)
meas tran level find v(xdut.qb_r13_c0) at=2.5n
let bad_presets = bad_presets + (abs(level) gt 0.1) * (abs(level - vdd_v) gt 0.1)
meas tran level find v(xdut.q_r14_c0) at=2.5n
let bad_presets = bad_presets + (abs(level) gt 0.1) * (abs(level - vdd_v) gt 0.1)
meas tran level find v(xdut.qb_r14_c0) at=2.5n
let bad_presets = bad_presets + (abs(level) gt 0.1) * (abs(level - vdd_v) gt 0.1)
meas tran level find v(xdut.q_r15_c0) at=2.5n
let bad_presets = bad_presets + (abs(level) gt 0.1) * (abs(level - vdd_v) gt 0.1)
meas tran level find v(xdut.qb_r15_c0) at=2.5n
let bad_presets = bad_presets + (abs(level) gt 0.1) * (abs(level - vdd_v) gt 0.1)
meas tran level find v(xdut.q_r0_c1) at=2.5n
let bad_presets = bad_presets + (abs(level) gt 0.1) * (abs(level - vdd_v) gt 0.1)
meas tran level find v(xdut.qb_r0_c1) at=2.5n
let bad_presets = bad_presets + (abs(level) gt 0.1) * (abs(level - vdd_v) gt 0.1)
meas tran level find v(xdut.q_r1_c1) at=2.5n
let bad_presets = bad_presets + (abs(level) gt 0.1) * (abs(level - vdd_v) gt 0.1)
meas tran level find v(xdut.qb_r1_c1) at=2.5n
let bad_presets = bad_presets + (abs(level) gt 0.1) * (abs(level - vdd_v) gt 0.1)
meas tran level find v(xdut.q_r2_c1) at=2.5n
let bad_presets = bad_presets + (abs(level) gt 0.1) * (abs(level - vdd_v) gt 0.1)
meas tran level find v(xdut.qb_r2_c1) at=2.5n
let bad_presets = bad_presets + (abs(level) gt 0.1) * (abs(level - vdd_v) gt 0.1)
meas tran level find v(xdut.q_r3_c1) at=2.5n
let bad_presets = bad_presets + (abs(level) gt 0.1) * (abs(level - vdd_v) gt 0.1)
meas tran level find v(xdut.qb_r3_c1) at=2.5n
let bad_presets = bad_presets + (abs(level) gt 0.1) * (abs(level - vdd_v) gt 0.1)
meas tran level find v(xdut.q_r4_c1) at=2.5n
let bad_presets = bad_presets + (abs(level) gt 0.1) * (abs(level - vdd_v) gt 0.1)
meas tran level find v(xdut.qb_r4_c1) at=2.5n
let bad_presets = bad_presets + (abs(level) gt 0.1) * (abs(level - vdd_v) gt 0.1)
meas tran level find v(xdut.q_r5_c1) at=2.5n
let bad_presets = bad_presets + (abs(level) gt 0.1) * (abs(level - vdd_v) gt 0.1)
meas tran level find v(xdut.qb_r5_c1) at=2.5n
let bad_presets = bad_presets + (abs(level) gt 0.1) * (abs(level - vdd_v) gt 0.1)
meas tran level find v(xdut.q_r6_c1) at=2.5n
let bad_presets = bad_presets + (abs(level) gt 0.1) * (abs(level - vdd_v) gt 0.1)
meas tran level find v(xdut.qb_r6_c1) at=2.5n
let bad_presets = bad_presets + (abs(level) gt 0.1) * (abs(level - vdd_v) gt 0.1)
meas tran level find v(xdut.q_r7_c1) at=2.5n
let bad_presets = bad_presets + (abs(level) gt 0.1) * (abs(level - vdd_v) gt 0.1)
meas tran level find v(xdut.qb_r7_c1) at=2.5n
let bad_presets = bad_presets + (abs(level) gt 0.1) * (abs(level - vdd_v) gt 0.1)
meas tran level find v(xdut.q_r8_c1) at=2.5n
let bad_presets = bad_presets + (abs(level) gt 0.1) * (abs(level - vdd_v) gt 0.1)
meas tran level find v(xdut.qb_r8_c1) at=2.5n
let bad_presets = bad_presets + (abs(level) gt 0.1) * (abs(level - vdd_v) gt 0.1)
meas tran level find v(xdut.q_r9_c1) at=2.5n
let bad_presets = bad_presets + (abs(level) gt 0.1) * (abs(level - vdd_v) gt 0.1)
meas tran level find v(xdut.qb_r9_c1) at=2.5n
let bad_presets = bad_presets + (abs(level) gt 0.1) * (abs(level - vdd_v) gt 0.1)
meas tran level find v(xdut.q_r10_c1) at=2.5n
let bad_presets = bad_presets + (abs(level) gt 0.1) * (abs(level - vdd_v) gt 0.1)
meas tran level find v(xdut.qb_r10_c1) at=2.5n
let bad_presets = bad_presets + (abs(level) gt 0.1) * (abs(level - vdd_v) gt 0.1)
meas tran level find v(xdut.q_r11_c1) at=2.5n
let bad_presets = bad_presets + (abs(level) gt 0.1) * (abs(level - vdd_v) gt 0.1)
meas tran level find v(xdut.qb_r11_c1) at=2.5n
let bad_presets = bad_presets + (abs(level) gt 0.1) * (abs(level - vdd_v) gt 0.1)
meas tran level find v(xdut.q_r12_c1) at=2.5n
let bad_presets = bad_presets + (abs(level) gt 0.1) * (abs(level - vdd_v) gt 0.1)
meas tran level find v(xdut.qb_r12_c1) at=2.5n
let bad_presets = bad_presets + (abs(level) gt 0.1) * (abs(level - vdd_v) gt 0.1)
meas tran level find v(xdut.q_r13_c1) at=2.5n
let bad_presets = bad_presets + (abs(level) gt 0.1) * (abs(level - vdd_v) gt 0.1)
meas tran level find v(xdut.qb_r13_c1) at=2.5n
let bad_presets = bad_presets + (abs(level) gt 0.1) * (abs(level - vdd_v) gt 0.1)
meas tran level find v(xdut.q_r14_c1) at=2.5n
let bad_presets = bad_presets + (abs(level) gt 0.1) * (abs(level - vdd_v) gt 0.1)
meas tran level find v(xdut.qb_r14_c1) at=2.5n
let bad_presets = bad_presets + (abs(level) gt 0.1) * (abs(level - vdd_v) gt 0.1)
meas tran level find v(xdut.q_r15_c1) at=2.5n
let bad_presets = bad_presets + (abs(level) gt 0.1) * (abs(level - vdd_v) gt 0.1)
meas tran level find v(xdut.qb_r15_c1) at=2.5n
let bad_presets = bad_presets + (abs(level) gt 0.1) * (abs(level - vdd_v) gt 0.1)
meas tran level find v(xdut.q_r0_c2) at=2.5n
let bad_presets = bad_presets + (abs(level) gt 0.1) * (abs(level - vdd_v) gt 0.1)
meas tran level find v(xdut.qb_r0_c2) at=2.5n
let bad_presets = bad_presets + (abs(level) gt 0.1) * (abs(level - vdd_v) gt 0.1)
meas tran level find v(xdut.q_r1_c2) at=2.5n
let bad_presets = bad_presets + (abs(level) gt 0.1) * (abs(level - vdd_v) gt 0.1)
meas tran level find v(xdut.qb_r1_c2) at=2.5n
let bad_presets = bad_presets + (abs(level) gt 0.1) * (abs(level - vdd_v) gt 0.1)
meas tran level find v(xdut.q_r2_c2) at=2.5n
let bad_presets = bad_presets + (abs(level) gt 0.1) * (abs(level - vdd_v) gt 0.1)
meas tran level find v(xdut.qb_r2_c2) at=2.5n
let bad_presets = bad_presets + (abs(level) gt 0.1) * (abs(level - vdd_v) gt 0.1)
meas tran level find v(xdut.q_r3_c2) at=2.5n
let bad_presets = bad_presets + (abs(level) gt 0.1) * (abs(level - vdd_v) gt 0.1)
meas tran level find v(xdut.qb_r3_c2) at=2.5n
let bad_presets = bad_presets + (abs(level) gt 0.1) * (abs(level - vdd_v) gt 0.1)
meas tran level find v(xdut.q_r4_c2) at=2.5n
let bad_presets = bad_presets + (abs(level) gt 0.1) * (abs(level - vdd_v) gt 0.1)
meas tran level find v(xdut.qb_r4_c2) at=2.5n
let bad_presets = bad_presets + (abs(level) gt 0.1) * (abs(level - vdd_v) gt 0.1)
meas tran level find v(xdut.q_r5_c2) at=2.5n
let bad_presets = bad_presets + (abs(level) gt 0.1) * (abs(level - vdd_v) gt 0.1)
meas tran level find v(xdut.qb_r5_c2) at=2.5n
let bad_presets = bad_presets + (abs(level) gt 0.1) * (abs(level - vdd_v) gt 0.1)
meas tran level find v(xdut.q_r6_c2) at=2.5n
let bad_presets = bad_presets + (abs(level) gt 0.1) * (abs(level - vdd_v) gt 0.1)
meas tran level find v(xdut.qb_r6_c2) at=2.5n
let bad_presets = bad_presets + (abs(level) gt 0.1) * (abs(level - vdd_v) gt 0.1)
meas tran level find v(xdut.q_r7_c2) at=2.5n
let bad_presets = bad_presets + (abs(level) gt 0.1) * (abs(level - vdd_v) gt 0.1)
meas tran level find v(xdut.qb_r7_c2) at=2.5n
let bad_presets = bad_presets + (abs(level) gt 0.1) * (abs(level - vdd_v) gt 0.1)
meas tran level find v(xdut.q_r8_c2) at=2.5n
let bad_presets = bad_presets + (abs(level) gt 0.1) * (abs(level - vdd_v) gt 0.1)
meas tran level find v(xdut.qb_r8_c2) at=2.5n
let bad_presets = bad_presets + (abs(level) gt 0.1) * (abs(level - vdd_v) gt 0.1)
meas tran level find v(xdut.q_r9_c2) at=2.5n
let bad_presets = bad_presets + (abs(level) gt 0.1) * (abs(level - vdd_v) gt 0.1)
meas tran level find v(xdut.qb_r9_c2) at=2.5n
let bad_presets = bad_presets + (abs(level) gt 0.1) * (abs(level - vdd_v) gt 0.1)
meas tran level find v(xdut.q_r10_c2) at=2.5n
let bad_presets = bad_presets + (abs(level) gt 0.1) * (abs(level - vdd_v) gt 0.1)
meas tran level find v(xdut.qb_r10_c2) at=2.5n
let bad_presets = bad_presets + (abs(level) gt 0.1) * (abs(level - vdd_v) gt 0.1)
meas tran level find v(xdut.q_r11_c2) at=2.5n
let bad_presets = bad_presets + (abs(level) gt 0.1) * (abs(level - vdd_v) gt 0.1)
meas tran level find v(xdut.qb_r11_c2) at=2.5n
let bad_presets = bad_presets + (abs(level) gt 0.1) * (abs(level - vdd_v) gt 0.1)
meas tran level find v(xdut.q_r12_c2) at=2.5n
let bad_presets = bad_presets + (abs(level) gt 0.1) * (abs(level - vdd_v) gt 0.1)
meas tran level find v(xdut.qb_r12_c2) at=2.5n
let bad_presets = bad_presets + (abs(level) gt 0.1) * (abs(level - vdd_v) gt 0.1)
meas tran level find v(xdut.q_r13_c2) at=2.5n
let bad_presets = bad_presets + (abs(level) gt 0.1) * (abs(level - vdd_v) gt 0.1)
meas tran level find v(xdut.qb_r13_c2) at=2.5n
let bad_presets = bad_presets + (abs(level) gt 0.1) * (abs(level - vdd_v) gt 0.1)
meas tran level find v(xdut.q_r14_c2) at=2.5n
let bad_presets = bad_presets + (abs(level) gt 0.1) * (abs(level - vdd_v) gt 0.1)
meas tran level find v(xdut.qb_r14_c2) at=2.5n
let bad_presets = bad_presets + (abs(level) gt 0.1) * (abs(level - vdd_v) gt 0.1)
meas tran level find v(xdut.q_r15_c2) at=2.5n
let bad_presets = bad_presets + (abs(level) gt 0.1) * (abs(level - vdd_v) gt 0.1)
meas tran level find v(xdut.qb_r15_c2) at=2.5n
let bad_presets = bad_presets + (abs(level) gt 0.1) * (abs(level - vdd_v) gt 0.1)
meas tran level find v(xdut.q_r0_c3) at=2.5n
let bad_presets = bad_presets + (abs(level) gt 0.1) * (abs(level - vdd_v) gt 0.1)
meas tran level find v(xdut.qb_r0_c3) at=2.5n
let bad_presets = bad_presets + (abs(level) gt 0.1) * (abs(level - vdd_v) gt 0.1)
meas tran level find v(xdut.q_r1_c3) at=2.5n
let bad_presets = bad_presets + (abs(level) gt 0.1) * (abs(level - vdd_v) gt 0.1)
meas tran level find v(xdut.qb_r1_c3) at=2.5n
let bad_presets = bad_presets + (abs(level) gt 0.1) * (abs(level - vdd_v) gt 0.1)
meas tran level find v(xdut.q_r2_c3) at=2.5n
let bad_presets = bad_presets + (abs(level) gt 0.1) * (abs(level - vdd_v) gt 0.1)
meas tran level find v(xdut.qb_r2_c3) at=2.5n
let bad_presets = bad_presets + (abs(level) gt 0.1) * (abs(level - vdd_v) gt 0.1)
meas tran level find v(xdut.q_r3_c3) at=2.5n
let bad_presets = bad_presets + (abs(level) gt 0.1) * (abs(level - vdd_v) gt 0.1)
meas tran level find v(xdut.qb_r3_c3) at=2.5n
let bad_presets = bad_presets + (abs(level) gt 0.1) * (abs(level - vdd_v) gt 0.1)
meas tran level find v(xdut.q_r4_c3) at=2.5n
let bad_presets = bad_presets + (abs(level) gt 0.1) * (abs(level - vdd_v) gt 0.1)
meas tran level find v(xdut.qb_r4_c3) at=2.5n
let bad_presets = bad_presets + (abs(level) gt 0.1) * (abs(level - vdd_v) gt 0.1)
meas tran level find v(xdut.q_r5_c3) at=2.5n
let bad_presets = bad_presets + (abs(level) gt 0.1) * (abs(level - vdd_v) gt 0.1)
meas tran level find v(xdut.qb_r5_c3) at=2.5n
let bad_presets = bad_presets + (abs(level) gt 0.1) * (abs(level - vdd_v) gt 0.1)
meas tran level find v(xdut.q_r6_c3) at=2.5n
let bad_presets = bad_presets + (abs(level) gt 0.1) * (abs(level - vdd_v) gt 0.1)
meas tran level find v(xdut.qb_r6_c3) at=2.5n
let bad_presets = bad_presets + (abs(level) gt 0.1) * (abs(level - vdd_v) gt 0.1)
meas tran level find v(xdut.q_r7_c3) at=2.5n
let bad_presets = bad_presets + (abs(level) gt 0.1) * (abs(level - vdd_v) gt 0.1)
meas tran level find v(xdut.qb_r7_c3) at=2.5n
let bad_presets = bad_presets + (abs(level) gt 0.1) * (abs(level - vdd_v) gt 0.1)
meas tran level find v(xdut.q_r8_c3) at=2.5n
let bad_presets = bad_presets + (abs(level) gt 0.1) * (abs(level - vdd_v) gt 0.1)
meas tran level find v(xdut.qb_r8_c3) at=2.5n
let bad_presets = bad_presets + (abs(level) gt 0.1) * (abs(level - vdd_v) gt 0.1)
meas tran level find v(xdut.q_r9_c3) at=2.5n
let bad_presets = bad_presets + (abs(level) gt 0.1) * (abs(level - vdd_v) gt 0.1)
meas tran level find v(xdut.qb_r9_c3) at=2.5n
let bad_presets = bad_presets + (abs(level) gt 0.1) * (abs(level - vdd_v) gt 0.1)
meas tran level find v(xdut.q_r10_c3) at=2.5n
let bad_presets = bad_presets + (abs(level) gt 0.1) * (abs(level - vdd_v) gt 0.1)
meas tran level find v(xdut.qb_r10_c3) at=2.5n
let bad_presets = bad_presets + (abs(level) gt 0.1) * (abs(level - vdd_v) gt 0.1)
meas tran level find v(xdut.q_r11_c3) at=2.5n
let bad_presets = bad_presets + (abs(level) gt 0.1) * (abs(level - vdd_v) gt 0.1)
meas tran level find v(xdut.qb_r11_c3) at=2.5n
let bad_presets = bad_presets + (abs(level) gt 0.1) * (abs(level - vdd_v) gt 0.1)
meas tran level find v(xdut.q_r12_c3) at=2.5n
let bad_presets = bad_presets + (abs(level) gt 0.1) * (abs(level - vdd_v) gt 0.1)
meas tran level find v(xdut.qb_r12_c3) at=2.5n
let bad_presets = bad_presets + (abs(level) gt 0.1) * (abs(level - vdd_v) gt 0.1)
meas tran level find v(xdut.q_r13_c3) at=2.5n
let bad_presets = bad_presets + (abs(level) gt 0.1) * (abs(level - vdd_v) gt 0.1)
meas tran level find v(xdut.qb_r13_c3) at=2.5n
let bad_presets = bad_presets + (abs(level) gt 0.1) * (abs(level - vdd_v) gt 0.1)
meas tran level find v(xdut.q_r14_c3) at=2.5n
let bad_presets = bad_presets + (abs(level) gt 0.1) * (abs(level - vdd_v) gt 0.1)
meas tran level find v(xdut.qb_r14_c3) at=2.5n
let bad_presets = bad_presets + (abs(level) gt 0.1) * (abs(level - vdd_v) gt 0.1)
meas tran level find v(xdut.q_r15_c3) at=2.5n
let bad_presets = bad_presets + (abs(level) gt 0.1) * (abs(level - vdd_v) gt 0.1)
meas tran level find v(xdut.qb_r15_c3) at=2.5n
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
meas tran level find v(xdut.xctl.xaddr0.q) at=2.5n
let bad_presets = bad_presets + (abs(level) gt 0.1) * (abs(level - vdd_v) gt 0.1)
meas tran level find v(xdut.xctl.xaddr0.qb) at=2.5n
let bad_presets = bad_presets + (abs(level) gt 0.1) * (abs(level - vdd_v) gt 0.1)
meas tran level find v(xdut.xctl.xaddr1.q) at=2.5n
let bad_presets = bad_presets + (abs(level) gt 0.1) * (abs(level - vdd_v) gt 0.1)
meas tran level find v(xdut.xctl.xaddr1.qb) at=2.5n
let bad_presets = bad_presets + (abs(level) gt 0.1) * (abs(level - vdd_v) gt 0.1)
meas tran level find v(xdut.xctl.xaddr2.q) at=2.5n
let bad_presets = bad_presets + (abs(level) gt 0.1) * (abs(level - vdd_v) gt 0.1)
meas tran level find v(xdut.xctl.xaddr2.qb) at=2.5n
let bad_presets = bad_presets + (abs(level) gt 0.1) * (abs(level - vdd_v) gt 0.1)
meas tran level find v(xdut.xctl.xaddr3.q) at=2.5n
let bad_presets = bad_presets + (abs(level) gt 0.1) * (abs(level - vdd_v) gt 0.1)
meas tran level find v(xdut.xctl.xaddr3.qb) at=2.5n
let bad_presets = bad_presets + (abs(level) gt 0.1) * (abs(level - vdd_v) gt 0.1)
meas tran level find v(xdut.xctl.xaddr4.q) at=2.5n
let bad_presets = bad_presets + (abs(level) gt 0.1) * (abs(level - vdd_v) gt 0.1)
meas tran level find v(xdut.xctl.xaddr4.qb) at=2.5n
let bad_presets = bad_presets + (abs(level) gt 0.1) * (abs(level - vdd_v) gt 0.1)
meas tran level find v(xdut.xctl.xaddr5.q) at=2.5n
let bad_presets = bad_presets + (abs(level) gt 0.1) * (abs(level - vdd_v) gt 0.1)
meas tran level find v(xdut.xctl.xaddr5.qb) at=2.5n
let bad_presets = bad_presets + (abs(level) gt 0.1) * (abs(level - vdd_v) gt 0.1)
meas tran level find v(xdut.xctl.xdin0.q) at=2.5n
let bad_presets = bad_presets + (abs(level) gt 0.1) * (abs(level - vdd_v) gt 0.1)
meas tran level find v(xdut.xctl.xdin0.qb) at=2.5n
let bad_presets = bad_presets + (abs(level) gt 0.1) * (abs(level - vdd_v) gt 0.1)
meas tran level find v(xdut.xctl.xdin1.q) at=2.5n
let bad_presets = bad_presets + (abs(level) gt 0.1) * (abs(level - vdd_v) gt 0.1)
meas tran level find v(xdut.xctl.xdin1.qb) at=2.5n
let bad_presets = bad_presets + (abs(level) gt 0.1) * (abs(level - vdd_v) gt 0.1)
meas tran level find v(xdut.xctl.xdin2.q) at=2.5n
let bad_presets = bad_presets + (abs(level) gt 0.1) * (abs(level - vdd_v) gt 0.1)
meas tran level find v(xdut.xctl.xdin2.qb) at=2.5n
let bad_presets = bad_presets + (abs(level) gt 0.1) * (abs(level - vdd_v) gt 0.1)
meas tran level find v(xdut.xctl.xdin3.q) at=2.5n
let bad_presets = bad_presets + (abs(level) gt 0.1) * (abs(level - vdd_v) gt 0.1)
meas tran level find v(xdut.xctl.xdin3.qb) at=2.5n
let bad_presets = bad_presets + (abs(level) gt 0.1) * (abs(level - vdd_v) gt 0.1)
meas tran level find v(xdut.xsa0.hold) at=2.5n
let bad_presets = bad_presets + (abs(level) gt 0.1) * (abs(level - vdd_v) gt 0.1)
meas tran level find v(xdut.xsa0.hold_b) at=2.5n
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
let read_ok = 1
meas tran level find v(dout0) at=9.4n
let read_ok = read_ok * ((level gt half) eq 1)
meas tran level find v(dout1) at=9.4n
let read_ok = read_ok * ((level gt half) eq 1)
meas tran level find v(dout2) at=9.4n
let read_ok = read_ok * ((level gt half) eq 1)
meas tran level find v(dout3) at=9.4n
let read_ok = read_ok * ((level gt half) eq 1)
let split_mv = (rbl_se - rblb_se)*1000
let common_mv = (rbl_se + rblb_se)*500
echo "bad_presets = $&bad_presets"
echo "read_ok = $&read_ok"
echo "split_mv = $&split_mv"
echo "common_mv = $&common_mv"
.endc
.end
