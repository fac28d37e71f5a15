* typed by girb/netlist.py (python3 -m girb.netlist); do not edit by hand

* The macro is typed flat down to the leaves. Nested levels made ngspice's subcircuit
* expansion of the macro take 157 s against 4 s flat. The bit cells repeat bitcell.sp.
.subckt girb_core clk cs we addr0 addr1 addr2 addr3 addr4 addr5 din0 din1 din2 din3 dout0 dout1 dout2 dout3 vdd_array vdd vss

* control and decoders
xctl clk cs we addr0 addr1 addr2 addr3 addr4 addr5 din0 din1 din2 din3 a0 a1 a2 a3 a4 a5 a0_b a1_b a2_b a3_b a4_b a5_b d0 d1 d2 d3 pch_b wl_en rd_en wr_en wen se le vdd vss control
xrow a2 a3 a4 a5 a2_b a3_b a4_b a5_b wl_en wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 vdd vss row_decoder
xcdec a0 a1 a0_b a1_b rd_en wr_en rsel_b0 rsel_b1 rsel_b2 rsel_b3 wsel0 wsel1 wsel2 wsel3 vdd vss column_decoder

* bit 0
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

* bit 1
xwd1 d1 wen wbl1 wblb1 vdd vss write_driver
xsa1 rbl1 rblb1 pch_b se le dout1 vdd vss sense_amp
xpre4 bl4 blb4 pch_b vdd_array precharge
xmux4 bl4 blb4 rbl1 rblb1 wbl1 wblb1 rsel_b0 wsel0 vdd_array vss colmux
xa_r0_c4 bl4 wl0 qb_r0_c4 q_r0_c4 vdd_array vss halfcell
xb_r0_c4 blb4 wl0 q_r0_c4 qb_r0_c4 vdd_array vss halfcell
xa_r1_c4 bl4 wl1 qb_r1_c4 q_r1_c4 vdd_array vss halfcell
xb_r1_c4 blb4 wl1 q_r1_c4 qb_r1_c4 vdd_array vss halfcell
xa_r2_c4 bl4 wl2 qb_r2_c4 q_r2_c4 vdd_array vss halfcell
xb_r2_c4 blb4 wl2 q_r2_c4 qb_r2_c4 vdd_array vss halfcell
xa_r3_c4 bl4 wl3 qb_r3_c4 q_r3_c4 vdd_array vss halfcell
xb_r3_c4 blb4 wl3 q_r3_c4 qb_r3_c4 vdd_array vss halfcell
xa_r4_c4 bl4 wl4 qb_r4_c4 q_r4_c4 vdd_array vss halfcell
xb_r4_c4 blb4 wl4 q_r4_c4 qb_r4_c4 vdd_array vss halfcell
xa_r5_c4 bl4 wl5 qb_r5_c4 q_r5_c4 vdd_array vss halfcell
xb_r5_c4 blb4 wl5 q_r5_c4 qb_r5_c4 vdd_array vss halfcell
xa_r6_c4 bl4 wl6 qb_r6_c4 q_r6_c4 vdd_array vss halfcell
xb_r6_c4 blb4 wl6 q_r6_c4 qb_r6_c4 vdd_array vss halfcell
xa_r7_c4 bl4 wl7 qb_r7_c4 q_r7_c4 vdd_array vss halfcell
xb_r7_c4 blb4 wl7 q_r7_c4 qb_r7_c4 vdd_array vss halfcell
xa_r8_c4 bl4 wl8 qb_r8_c4 q_r8_c4 vdd_array vss halfcell
xb_r8_c4 blb4 wl8 q_r8_c4 qb_r8_c4 vdd_array vss halfcell
xa_r9_c4 bl4 wl9 qb_r9_c4 q_r9_c4 vdd_array vss halfcell
xb_r9_c4 blb4 wl9 q_r9_c4 qb_r9_c4 vdd_array vss halfcell
xa_r10_c4 bl4 wl10 qb_r10_c4 q_r10_c4 vdd_array vss halfcell
xb_r10_c4 blb4 wl10 q_r10_c4 qb_r10_c4 vdd_array vss halfcell
xa_r11_c4 bl4 wl11 qb_r11_c4 q_r11_c4 vdd_array vss halfcell
xb_r11_c4 blb4 wl11 q_r11_c4 qb_r11_c4 vdd_array vss halfcell
xa_r12_c4 bl4 wl12 qb_r12_c4 q_r12_c4 vdd_array vss halfcell
xb_r12_c4 blb4 wl12 q_r12_c4 qb_r12_c4 vdd_array vss halfcell
xa_r13_c4 bl4 wl13 qb_r13_c4 q_r13_c4 vdd_array vss halfcell
xb_r13_c4 blb4 wl13 q_r13_c4 qb_r13_c4 vdd_array vss halfcell
xa_r14_c4 bl4 wl14 qb_r14_c4 q_r14_c4 vdd_array vss halfcell
xb_r14_c4 blb4 wl14 q_r14_c4 qb_r14_c4 vdd_array vss halfcell
xa_r15_c4 bl4 wl15 qb_r15_c4 q_r15_c4 vdd_array vss halfcell
xb_r15_c4 blb4 wl15 q_r15_c4 qb_r15_c4 vdd_array vss halfcell
xpre5 bl5 blb5 pch_b vdd_array precharge
xmux5 bl5 blb5 rbl1 rblb1 wbl1 wblb1 rsel_b1 wsel1 vdd_array vss colmux
xa_r0_c5 bl5 wl0 qb_r0_c5 q_r0_c5 vdd_array vss halfcell
xb_r0_c5 blb5 wl0 q_r0_c5 qb_r0_c5 vdd_array vss halfcell
xa_r1_c5 bl5 wl1 qb_r1_c5 q_r1_c5 vdd_array vss halfcell
xb_r1_c5 blb5 wl1 q_r1_c5 qb_r1_c5 vdd_array vss halfcell
xa_r2_c5 bl5 wl2 qb_r2_c5 q_r2_c5 vdd_array vss halfcell
xb_r2_c5 blb5 wl2 q_r2_c5 qb_r2_c5 vdd_array vss halfcell
xa_r3_c5 bl5 wl3 qb_r3_c5 q_r3_c5 vdd_array vss halfcell
xb_r3_c5 blb5 wl3 q_r3_c5 qb_r3_c5 vdd_array vss halfcell
xa_r4_c5 bl5 wl4 qb_r4_c5 q_r4_c5 vdd_array vss halfcell
xb_r4_c5 blb5 wl4 q_r4_c5 qb_r4_c5 vdd_array vss halfcell
xa_r5_c5 bl5 wl5 qb_r5_c5 q_r5_c5 vdd_array vss halfcell
xb_r5_c5 blb5 wl5 q_r5_c5 qb_r5_c5 vdd_array vss halfcell
xa_r6_c5 bl5 wl6 qb_r6_c5 q_r6_c5 vdd_array vss halfcell
xb_r6_c5 blb5 wl6 q_r6_c5 qb_r6_c5 vdd_array vss halfcell
xa_r7_c5 bl5 wl7 qb_r7_c5 q_r7_c5 vdd_array vss halfcell
xb_r7_c5 blb5 wl7 q_r7_c5 qb_r7_c5 vdd_array vss halfcell
xa_r8_c5 bl5 wl8 qb_r8_c5 q_r8_c5 vdd_array vss halfcell
xb_r8_c5 blb5 wl8 q_r8_c5 qb_r8_c5 vdd_array vss halfcell
xa_r9_c5 bl5 wl9 qb_r9_c5 q_r9_c5 vdd_array vss halfcell
xb_r9_c5 blb5 wl9 q_r9_c5 qb_r9_c5 vdd_array vss halfcell
xa_r10_c5 bl5 wl10 qb_r10_c5 q_r10_c5 vdd_array vss halfcell
xb_r10_c5 blb5 wl10 q_r10_c5 qb_r10_c5 vdd_array vss halfcell
xa_r11_c5 bl5 wl11 qb_r11_c5 q_r11_c5 vdd_array vss halfcell
xb_r11_c5 blb5 wl11 q_r11_c5 qb_r11_c5 vdd_array vss halfcell
xa_r12_c5 bl5 wl12 qb_r12_c5 q_r12_c5 vdd_array vss halfcell
xb_r12_c5 blb5 wl12 q_r12_c5 qb_r12_c5 vdd_array vss halfcell
xa_r13_c5 bl5 wl13 qb_r13_c5 q_r13_c5 vdd_array vss halfcell
xb_r13_c5 blb5 wl13 q_r13_c5 qb_r13_c5 vdd_array vss halfcell
xa_r14_c5 bl5 wl14 qb_r14_c5 q_r14_c5 vdd_array vss halfcell
xb_r14_c5 blb5 wl14 q_r14_c5 qb_r14_c5 vdd_array vss halfcell
xa_r15_c5 bl5 wl15 qb_r15_c5 q_r15_c5 vdd_array vss halfcell
xb_r15_c5 blb5 wl15 q_r15_c5 qb_r15_c5 vdd_array vss halfcell
xpre6 bl6 blb6 pch_b vdd_array precharge
xmux6 bl6 blb6 rbl1 rblb1 wbl1 wblb1 rsel_b2 wsel2 vdd_array vss colmux
xa_r0_c6 bl6 wl0 qb_r0_c6 q_r0_c6 vdd_array vss halfcell
xb_r0_c6 blb6 wl0 q_r0_c6 qb_r0_c6 vdd_array vss halfcell
xa_r1_c6 bl6 wl1 qb_r1_c6 q_r1_c6 vdd_array vss halfcell
xb_r1_c6 blb6 wl1 q_r1_c6 qb_r1_c6 vdd_array vss halfcell
xa_r2_c6 bl6 wl2 qb_r2_c6 q_r2_c6 vdd_array vss halfcell
xb_r2_c6 blb6 wl2 q_r2_c6 qb_r2_c6 vdd_array vss halfcell
xa_r3_c6 bl6 wl3 qb_r3_c6 q_r3_c6 vdd_array vss halfcell
xb_r3_c6 blb6 wl3 q_r3_c6 qb_r3_c6 vdd_array vss halfcell
xa_r4_c6 bl6 wl4 qb_r4_c6 q_r4_c6 vdd_array vss halfcell
xb_r4_c6 blb6 wl4 q_r4_c6 qb_r4_c6 vdd_array vss halfcell
xa_r5_c6 bl6 wl5 qb_r5_c6 q_r5_c6 vdd_array vss halfcell
xb_r5_c6 blb6 wl5 q_r5_c6 qb_r5_c6 vdd_array vss halfcell
xa_r6_c6 bl6 wl6 qb_r6_c6 q_r6_c6 vdd_array vss halfcell
xb_r6_c6 blb6 wl6 q_r6_c6 qb_r6_c6 vdd_array vss halfcell
xa_r7_c6 bl6 wl7 qb_r7_c6 q_r7_c6 vdd_array vss halfcell
xb_r7_c6 blb6 wl7 q_r7_c6 qb_r7_c6 vdd_array vss halfcell
xa_r8_c6 bl6 wl8 qb_r8_c6 q_r8_c6 vdd_array vss halfcell
xb_r8_c6 blb6 wl8 q_r8_c6 qb_r8_c6 vdd_array vss halfcell
xa_r9_c6 bl6 wl9 qb_r9_c6 q_r9_c6 vdd_array vss halfcell
xb_r9_c6 blb6 wl9 q_r9_c6 qb_r9_c6 vdd_array vss halfcell
xa_r10_c6 bl6 wl10 qb_r10_c6 q_r10_c6 vdd_array vss halfcell
xb_r10_c6 blb6 wl10 q_r10_c6 qb_r10_c6 vdd_array vss halfcell
xa_r11_c6 bl6 wl11 qb_r11_c6 q_r11_c6 vdd_array vss halfcell
xb_r11_c6 blb6 wl11 q_r11_c6 qb_r11_c6 vdd_array vss halfcell
xa_r12_c6 bl6 wl12 qb_r12_c6 q_r12_c6 vdd_array vss halfcell
xb_r12_c6 blb6 wl12 q_r12_c6 qb_r12_c6 vdd_array vss halfcell
xa_r13_c6 bl6 wl13 qb_r13_c6 q_r13_c6 vdd_array vss halfcell
xb_r13_c6 blb6 wl13 q_r13_c6 qb_r13_c6 vdd_array vss halfcell
xa_r14_c6 bl6 wl14 qb_r14_c6 q_r14_c6 vdd_array vss halfcell
xb_r14_c6 blb6 wl14 q_r14_c6 qb_r14_c6 vdd_array vss halfcell
xa_r15_c6 bl6 wl15 qb_r15_c6 q_r15_c6 vdd_array vss halfcell
xb_r15_c6 blb6 wl15 q_r15_c6 qb_r15_c6 vdd_array vss halfcell
xpre7 bl7 blb7 pch_b vdd_array precharge
xmux7 bl7 blb7 rbl1 rblb1 wbl1 wblb1 rsel_b3 wsel3 vdd_array vss colmux
xa_r0_c7 bl7 wl0 qb_r0_c7 q_r0_c7 vdd_array vss halfcell
xb_r0_c7 blb7 wl0 q_r0_c7 qb_r0_c7 vdd_array vss halfcell
xa_r1_c7 bl7 wl1 qb_r1_c7 q_r1_c7 vdd_array vss halfcell
xb_r1_c7 blb7 wl1 q_r1_c7 qb_r1_c7 vdd_array vss halfcell
xa_r2_c7 bl7 wl2 qb_r2_c7 q_r2_c7 vdd_array vss halfcell
xb_r2_c7 blb7 wl2 q_r2_c7 qb_r2_c7 vdd_array vss halfcell
xa_r3_c7 bl7 wl3 qb_r3_c7 q_r3_c7 vdd_array vss halfcell
xb_r3_c7 blb7 wl3 q_r3_c7 qb_r3_c7 vdd_array vss halfcell
xa_r4_c7 bl7 wl4 qb_r4_c7 q_r4_c7 vdd_array vss halfcell
xb_r4_c7 blb7 wl4 q_r4_c7 qb_r4_c7 vdd_array vss halfcell
xa_r5_c7 bl7 wl5 qb_r5_c7 q_r5_c7 vdd_array vss halfcell
xb_r5_c7 blb7 wl5 q_r5_c7 qb_r5_c7 vdd_array vss halfcell
xa_r6_c7 bl7 wl6 qb_r6_c7 q_r6_c7 vdd_array vss halfcell
xb_r6_c7 blb7 wl6 q_r6_c7 qb_r6_c7 vdd_array vss halfcell
xa_r7_c7 bl7 wl7 qb_r7_c7 q_r7_c7 vdd_array vss halfcell
xb_r7_c7 blb7 wl7 q_r7_c7 qb_r7_c7 vdd_array vss halfcell
xa_r8_c7 bl7 wl8 qb_r8_c7 q_r8_c7 vdd_array vss halfcell
xb_r8_c7 blb7 wl8 q_r8_c7 qb_r8_c7 vdd_array vss halfcell
xa_r9_c7 bl7 wl9 qb_r9_c7 q_r9_c7 vdd_array vss halfcell
xb_r9_c7 blb7 wl9 q_r9_c7 qb_r9_c7 vdd_array vss halfcell
xa_r10_c7 bl7 wl10 qb_r10_c7 q_r10_c7 vdd_array vss halfcell
xb_r10_c7 blb7 wl10 q_r10_c7 qb_r10_c7 vdd_array vss halfcell
xa_r11_c7 bl7 wl11 qb_r11_c7 q_r11_c7 vdd_array vss halfcell
xb_r11_c7 blb7 wl11 q_r11_c7 qb_r11_c7 vdd_array vss halfcell
xa_r12_c7 bl7 wl12 qb_r12_c7 q_r12_c7 vdd_array vss halfcell
xb_r12_c7 blb7 wl12 q_r12_c7 qb_r12_c7 vdd_array vss halfcell
xa_r13_c7 bl7 wl13 qb_r13_c7 q_r13_c7 vdd_array vss halfcell
xb_r13_c7 blb7 wl13 q_r13_c7 qb_r13_c7 vdd_array vss halfcell
xa_r14_c7 bl7 wl14 qb_r14_c7 q_r14_c7 vdd_array vss halfcell
xb_r14_c7 blb7 wl14 q_r14_c7 qb_r14_c7 vdd_array vss halfcell
xa_r15_c7 bl7 wl15 qb_r15_c7 q_r15_c7 vdd_array vss halfcell
xb_r15_c7 blb7 wl15 q_r15_c7 qb_r15_c7 vdd_array vss halfcell

* bit 2
xwd2 d2 wen wbl2 wblb2 vdd vss write_driver
xsa2 rbl2 rblb2 pch_b se le dout2 vdd vss sense_amp
xpre8 bl8 blb8 pch_b vdd_array precharge
xmux8 bl8 blb8 rbl2 rblb2 wbl2 wblb2 rsel_b0 wsel0 vdd_array vss colmux
xa_r0_c8 bl8 wl0 qb_r0_c8 q_r0_c8 vdd_array vss halfcell
xb_r0_c8 blb8 wl0 q_r0_c8 qb_r0_c8 vdd_array vss halfcell
xa_r1_c8 bl8 wl1 qb_r1_c8 q_r1_c8 vdd_array vss halfcell
xb_r1_c8 blb8 wl1 q_r1_c8 qb_r1_c8 vdd_array vss halfcell
xa_r2_c8 bl8 wl2 qb_r2_c8 q_r2_c8 vdd_array vss halfcell
xb_r2_c8 blb8 wl2 q_r2_c8 qb_r2_c8 vdd_array vss halfcell
xa_r3_c8 bl8 wl3 qb_r3_c8 q_r3_c8 vdd_array vss halfcell
xb_r3_c8 blb8 wl3 q_r3_c8 qb_r3_c8 vdd_array vss halfcell
xa_r4_c8 bl8 wl4 qb_r4_c8 q_r4_c8 vdd_array vss halfcell
xb_r4_c8 blb8 wl4 q_r4_c8 qb_r4_c8 vdd_array vss halfcell
xa_r5_c8 bl8 wl5 qb_r5_c8 q_r5_c8 vdd_array vss halfcell
xb_r5_c8 blb8 wl5 q_r5_c8 qb_r5_c8 vdd_array vss halfcell
xa_r6_c8 bl8 wl6 qb_r6_c8 q_r6_c8 vdd_array vss halfcell
xb_r6_c8 blb8 wl6 q_r6_c8 qb_r6_c8 vdd_array vss halfcell
xa_r7_c8 bl8 wl7 qb_r7_c8 q_r7_c8 vdd_array vss halfcell
xb_r7_c8 blb8 wl7 q_r7_c8 qb_r7_c8 vdd_array vss halfcell
xa_r8_c8 bl8 wl8 qb_r8_c8 q_r8_c8 vdd_array vss halfcell
xb_r8_c8 blb8 wl8 q_r8_c8 qb_r8_c8 vdd_array vss halfcell
xa_r9_c8 bl8 wl9 qb_r9_c8 q_r9_c8 vdd_array vss halfcell
xb_r9_c8 blb8 wl9 q_r9_c8 qb_r9_c8 vdd_array vss halfcell
xa_r10_c8 bl8 wl10 qb_r10_c8 q_r10_c8 vdd_array vss halfcell
xb_r10_c8 blb8 wl10 q_r10_c8 qb_r10_c8 vdd_array vss halfcell
xa_r11_c8 bl8 wl11 qb_r11_c8 q_r11_c8 vdd_array vss halfcell
xb_r11_c8 blb8 wl11 q_r11_c8 qb_r11_c8 vdd_array vss halfcell
xa_r12_c8 bl8 wl12 qb_r12_c8 q_r12_c8 vdd_array vss halfcell
xb_r12_c8 blb8 wl12 q_r12_c8 qb_r12_c8 vdd_array vss halfcell
xa_r13_c8 bl8 wl13 qb_r13_c8 q_r13_c8 vdd_array vss halfcell
xb_r13_c8 blb8 wl13 q_r13_c8 qb_r13_c8 vdd_array vss halfcell
xa_r14_c8 bl8 wl14 qb_r14_c8 q_r14_c8 vdd_array vss halfcell
xb_r14_c8 blb8 wl14 q_r14_c8 qb_r14_c8 vdd_array vss halfcell
xa_r15_c8 bl8 wl15 qb_r15_c8 q_r15_c8 vdd_array vss halfcell
xb_r15_c8 blb8 wl15 q_r15_c8 qb_r15_c8 vdd_array vss halfcell
xpre9 bl9 blb9 pch_b vdd_array precharge
xmux9 bl9 blb9 rbl2 rblb2 wbl2 wblb2 rsel_b1 wsel1 vdd_array vss colmux
xa_r0_c9 bl9 wl0 qb_r0_c9 q_r0_c9 vdd_array vss halfcell
xb_r0_c9 blb9 wl0 q_r0_c9 qb_r0_c9 vdd_array vss halfcell
xa_r1_c9 bl9 wl1 qb_r1_c9 q_r1_c9 vdd_array vss halfcell
xb_r1_c9 blb9 wl1 q_r1_c9 qb_r1_c9 vdd_array vss halfcell
xa_r2_c9 bl9 wl2 qb_r2_c9 q_r2_c9 vdd_array vss halfcell
xb_r2_c9 blb9 wl2 q_r2_c9 qb_r2_c9 vdd_array vss halfcell
xa_r3_c9 bl9 wl3 qb_r3_c9 q_r3_c9 vdd_array vss halfcell
xb_r3_c9 blb9 wl3 q_r3_c9 qb_r3_c9 vdd_array vss halfcell
xa_r4_c9 bl9 wl4 qb_r4_c9 q_r4_c9 vdd_array vss halfcell
xb_r4_c9 blb9 wl4 q_r4_c9 qb_r4_c9 vdd_array vss halfcell
xa_r5_c9 bl9 wl5 qb_r5_c9 q_r5_c9 vdd_array vss halfcell
xb_r5_c9 blb9 wl5 q_r5_c9 qb_r5_c9 vdd_array vss halfcell
xa_r6_c9 bl9 wl6 qb_r6_c9 q_r6_c9 vdd_array vss halfcell
xb_r6_c9 blb9 wl6 q_r6_c9 qb_r6_c9 vdd_array vss halfcell
xa_r7_c9 bl9 wl7 qb_r7_c9 q_r7_c9 vdd_array vss halfcell
xb_r7_c9 blb9 wl7 q_r7_c9 qb_r7_c9 vdd_array vss halfcell
xa_r8_c9 bl9 wl8 qb_r8_c9 q_r8_c9 vdd_array vss halfcell
xb_r8_c9 blb9 wl8 q_r8_c9 qb_r8_c9 vdd_array vss halfcell
xa_r9_c9 bl9 wl9 qb_r9_c9 q_r9_c9 vdd_array vss halfcell
xb_r9_c9 blb9 wl9 q_r9_c9 qb_r9_c9 vdd_array vss halfcell
xa_r10_c9 bl9 wl10 qb_r10_c9 q_r10_c9 vdd_array vss halfcell
xb_r10_c9 blb9 wl10 q_r10_c9 qb_r10_c9 vdd_array vss halfcell
xa_r11_c9 bl9 wl11 qb_r11_c9 q_r11_c9 vdd_array vss halfcell
xb_r11_c9 blb9 wl11 q_r11_c9 qb_r11_c9 vdd_array vss halfcell
xa_r12_c9 bl9 wl12 qb_r12_c9 q_r12_c9 vdd_array vss halfcell
xb_r12_c9 blb9 wl12 q_r12_c9 qb_r12_c9 vdd_array vss halfcell
xa_r13_c9 bl9 wl13 qb_r13_c9 q_r13_c9 vdd_array vss halfcell
xb_r13_c9 blb9 wl13 q_r13_c9 qb_r13_c9 vdd_array vss halfcell
xa_r14_c9 bl9 wl14 qb_r14_c9 q_r14_c9 vdd_array vss halfcell
xb_r14_c9 blb9 wl14 q_r14_c9 qb_r14_c9 vdd_array vss halfcell
xa_r15_c9 bl9 wl15 qb_r15_c9 q_r15_c9 vdd_array vss halfcell
xb_r15_c9 blb9 wl15 q_r15_c9 qb_r15_c9 vdd_array vss halfcell
xpre10 bl10 blb10 pch_b vdd_array precharge
xmux10 bl10 blb10 rbl2 rblb2 wbl2 wblb2 rsel_b2 wsel2 vdd_array vss colmux
xa_r0_c10 bl10 wl0 qb_r0_c10 q_r0_c10 vdd_array vss halfcell
xb_r0_c10 blb10 wl0 q_r0_c10 qb_r0_c10 vdd_array vss halfcell
xa_r1_c10 bl10 wl1 qb_r1_c10 q_r1_c10 vdd_array vss halfcell
xb_r1_c10 blb10 wl1 q_r1_c10 qb_r1_c10 vdd_array vss halfcell
xa_r2_c10 bl10 wl2 qb_r2_c10 q_r2_c10 vdd_array vss halfcell
xb_r2_c10 blb10 wl2 q_r2_c10 qb_r2_c10 vdd_array vss halfcell
xa_r3_c10 bl10 wl3 qb_r3_c10 q_r3_c10 vdd_array vss halfcell
xb_r3_c10 blb10 wl3 q_r3_c10 qb_r3_c10 vdd_array vss halfcell
xa_r4_c10 bl10 wl4 qb_r4_c10 q_r4_c10 vdd_array vss halfcell
xb_r4_c10 blb10 wl4 q_r4_c10 qb_r4_c10 vdd_array vss halfcell
xa_r5_c10 bl10 wl5 qb_r5_c10 q_r5_c10 vdd_array vss halfcell
xb_r5_c10 blb10 wl5 q_r5_c10 qb_r5_c10 vdd_array vss halfcell
xa_r6_c10 bl10 wl6 qb_r6_c10 q_r6_c10 vdd_array vss halfcell
xb_r6_c10 blb10 wl6 q_r6_c10 qb_r6_c10 vdd_array vss halfcell
xa_r7_c10 bl10 wl7 qb_r7_c10 q_r7_c10 vdd_array vss halfcell
xb_r7_c10 blb10 wl7 q_r7_c10 qb_r7_c10 vdd_array vss halfcell
xa_r8_c10 bl10 wl8 qb_r8_c10 q_r8_c10 vdd_array vss halfcell
xb_r8_c10 blb10 wl8 q_r8_c10 qb_r8_c10 vdd_array vss halfcell
xa_r9_c10 bl10 wl9 qb_r9_c10 q_r9_c10 vdd_array vss halfcell
xb_r9_c10 blb10 wl9 q_r9_c10 qb_r9_c10 vdd_array vss halfcell
xa_r10_c10 bl10 wl10 qb_r10_c10 q_r10_c10 vdd_array vss halfcell
xb_r10_c10 blb10 wl10 q_r10_c10 qb_r10_c10 vdd_array vss halfcell
xa_r11_c10 bl10 wl11 qb_r11_c10 q_r11_c10 vdd_array vss halfcell
xb_r11_c10 blb10 wl11 q_r11_c10 qb_r11_c10 vdd_array vss halfcell
xa_r12_c10 bl10 wl12 qb_r12_c10 q_r12_c10 vdd_array vss halfcell
xb_r12_c10 blb10 wl12 q_r12_c10 qb_r12_c10 vdd_array vss halfcell
xa_r13_c10 bl10 wl13 qb_r13_c10 q_r13_c10 vdd_array vss halfcell
xb_r13_c10 blb10 wl13 q_r13_c10 qb_r13_c10 vdd_array vss halfcell
xa_r14_c10 bl10 wl14 qb_r14_c10 q_r14_c10 vdd_array vss halfcell
xb_r14_c10 blb10 wl14 q_r14_c10 qb_r14_c10 vdd_array vss halfcell
xa_r15_c10 bl10 wl15 qb_r15_c10 q_r15_c10 vdd_array vss halfcell
xb_r15_c10 blb10 wl15 q_r15_c10 qb_r15_c10 vdd_array vss halfcell
xpre11 bl11 blb11 pch_b vdd_array precharge
xmux11 bl11 blb11 rbl2 rblb2 wbl2 wblb2 rsel_b3 wsel3 vdd_array vss colmux
xa_r0_c11 bl11 wl0 qb_r0_c11 q_r0_c11 vdd_array vss halfcell
xb_r0_c11 blb11 wl0 q_r0_c11 qb_r0_c11 vdd_array vss halfcell
xa_r1_c11 bl11 wl1 qb_r1_c11 q_r1_c11 vdd_array vss halfcell
xb_r1_c11 blb11 wl1 q_r1_c11 qb_r1_c11 vdd_array vss halfcell
xa_r2_c11 bl11 wl2 qb_r2_c11 q_r2_c11 vdd_array vss halfcell
xb_r2_c11 blb11 wl2 q_r2_c11 qb_r2_c11 vdd_array vss halfcell
xa_r3_c11 bl11 wl3 qb_r3_c11 q_r3_c11 vdd_array vss halfcell
xb_r3_c11 blb11 wl3 q_r3_c11 qb_r3_c11 vdd_array vss halfcell
xa_r4_c11 bl11 wl4 qb_r4_c11 q_r4_c11 vdd_array vss halfcell
xb_r4_c11 blb11 wl4 q_r4_c11 qb_r4_c11 vdd_array vss halfcell
xa_r5_c11 bl11 wl5 qb_r5_c11 q_r5_c11 vdd_array vss halfcell
xb_r5_c11 blb11 wl5 q_r5_c11 qb_r5_c11 vdd_array vss halfcell
xa_r6_c11 bl11 wl6 qb_r6_c11 q_r6_c11 vdd_array vss halfcell
xb_r6_c11 blb11 wl6 q_r6_c11 qb_r6_c11 vdd_array vss halfcell
xa_r7_c11 bl11 wl7 qb_r7_c11 q_r7_c11 vdd_array vss halfcell
xb_r7_c11 blb11 wl7 q_r7_c11 qb_r7_c11 vdd_array vss halfcell
xa_r8_c11 bl11 wl8 qb_r8_c11 q_r8_c11 vdd_array vss halfcell
xb_r8_c11 blb11 wl8 q_r8_c11 qb_r8_c11 vdd_array vss halfcell
xa_r9_c11 bl11 wl9 qb_r9_c11 q_r9_c11 vdd_array vss halfcell
xb_r9_c11 blb11 wl9 q_r9_c11 qb_r9_c11 vdd_array vss halfcell
xa_r10_c11 bl11 wl10 qb_r10_c11 q_r10_c11 vdd_array vss halfcell
xb_r10_c11 blb11 wl10 q_r10_c11 qb_r10_c11 vdd_array vss halfcell
xa_r11_c11 bl11 wl11 qb_r11_c11 q_r11_c11 vdd_array vss halfcell
xb_r11_c11 blb11 wl11 q_r11_c11 qb_r11_c11 vdd_array vss halfcell
xa_r12_c11 bl11 wl12 qb_r12_c11 q_r12_c11 vdd_array vss halfcell
xb_r12_c11 blb11 wl12 q_r12_c11 qb_r12_c11 vdd_array vss halfcell
xa_r13_c11 bl11 wl13 qb_r13_c11 q_r13_c11 vdd_array vss halfcell
xb_r13_c11 blb11 wl13 q_r13_c11 qb_r13_c11 vdd_array vss halfcell
xa_r14_c11 bl11 wl14 qb_r14_c11 q_r14_c11 vdd_array vss halfcell
xb_r14_c11 blb11 wl14 q_r14_c11 qb_r14_c11 vdd_array vss halfcell
xa_r15_c11 bl11 wl15 qb_r15_c11 q_r15_c11 vdd_array vss halfcell
xb_r15_c11 blb11 wl15 q_r15_c11 qb_r15_c11 vdd_array vss halfcell

* bit 3
xwd3 d3 wen wbl3 wblb3 vdd vss write_driver
xsa3 rbl3 rblb3 pch_b se le dout3 vdd vss sense_amp
xpre12 bl12 blb12 pch_b vdd_array precharge
xmux12 bl12 blb12 rbl3 rblb3 wbl3 wblb3 rsel_b0 wsel0 vdd_array vss colmux
xa_r0_c12 bl12 wl0 qb_r0_c12 q_r0_c12 vdd_array vss halfcell
xb_r0_c12 blb12 wl0 q_r0_c12 qb_r0_c12 vdd_array vss halfcell
xa_r1_c12 bl12 wl1 qb_r1_c12 q_r1_c12 vdd_array vss halfcell
xb_r1_c12 blb12 wl1 q_r1_c12 qb_r1_c12 vdd_array vss halfcell
xa_r2_c12 bl12 wl2 qb_r2_c12 q_r2_c12 vdd_array vss halfcell
xb_r2_c12 blb12 wl2 q_r2_c12 qb_r2_c12 vdd_array vss halfcell
xa_r3_c12 bl12 wl3 qb_r3_c12 q_r3_c12 vdd_array vss halfcell
xb_r3_c12 blb12 wl3 q_r3_c12 qb_r3_c12 vdd_array vss halfcell
xa_r4_c12 bl12 wl4 qb_r4_c12 q_r4_c12 vdd_array vss halfcell
xb_r4_c12 blb12 wl4 q_r4_c12 qb_r4_c12 vdd_array vss halfcell
xa_r5_c12 bl12 wl5 qb_r5_c12 q_r5_c12 vdd_array vss halfcell
xb_r5_c12 blb12 wl5 q_r5_c12 qb_r5_c12 vdd_array vss halfcell
xa_r6_c12 bl12 wl6 qb_r6_c12 q_r6_c12 vdd_array vss halfcell
xb_r6_c12 blb12 wl6 q_r6_c12 qb_r6_c12 vdd_array vss halfcell
xa_r7_c12 bl12 wl7 qb_r7_c12 q_r7_c12 vdd_array vss halfcell
xb_r7_c12 blb12 wl7 q_r7_c12 qb_r7_c12 vdd_array vss halfcell
xa_r8_c12 bl12 wl8 qb_r8_c12 q_r8_c12 vdd_array vss halfcell
xb_r8_c12 blb12 wl8 q_r8_c12 qb_r8_c12 vdd_array vss halfcell
xa_r9_c12 bl12 wl9 qb_r9_c12 q_r9_c12 vdd_array vss halfcell
xb_r9_c12 blb12 wl9 q_r9_c12 qb_r9_c12 vdd_array vss halfcell
xa_r10_c12 bl12 wl10 qb_r10_c12 q_r10_c12 vdd_array vss halfcell
xb_r10_c12 blb12 wl10 q_r10_c12 qb_r10_c12 vdd_array vss halfcell
xa_r11_c12 bl12 wl11 qb_r11_c12 q_r11_c12 vdd_array vss halfcell
xb_r11_c12 blb12 wl11 q_r11_c12 qb_r11_c12 vdd_array vss halfcell
xa_r12_c12 bl12 wl12 qb_r12_c12 q_r12_c12 vdd_array vss halfcell
xb_r12_c12 blb12 wl12 q_r12_c12 qb_r12_c12 vdd_array vss halfcell
xa_r13_c12 bl12 wl13 qb_r13_c12 q_r13_c12 vdd_array vss halfcell
xb_r13_c12 blb12 wl13 q_r13_c12 qb_r13_c12 vdd_array vss halfcell
xa_r14_c12 bl12 wl14 qb_r14_c12 q_r14_c12 vdd_array vss halfcell
xb_r14_c12 blb12 wl14 q_r14_c12 qb_r14_c12 vdd_array vss halfcell
xa_r15_c12 bl12 wl15 qb_r15_c12 q_r15_c12 vdd_array vss halfcell
xb_r15_c12 blb12 wl15 q_r15_c12 qb_r15_c12 vdd_array vss halfcell
xpre13 bl13 blb13 pch_b vdd_array precharge
xmux13 bl13 blb13 rbl3 rblb3 wbl3 wblb3 rsel_b1 wsel1 vdd_array vss colmux
xa_r0_c13 bl13 wl0 qb_r0_c13 q_r0_c13 vdd_array vss halfcell
xb_r0_c13 blb13 wl0 q_r0_c13 qb_r0_c13 vdd_array vss halfcell
xa_r1_c13 bl13 wl1 qb_r1_c13 q_r1_c13 vdd_array vss halfcell
xb_r1_c13 blb13 wl1 q_r1_c13 qb_r1_c13 vdd_array vss halfcell
xa_r2_c13 bl13 wl2 qb_r2_c13 q_r2_c13 vdd_array vss halfcell
xb_r2_c13 blb13 wl2 q_r2_c13 qb_r2_c13 vdd_array vss halfcell
xa_r3_c13 bl13 wl3 qb_r3_c13 q_r3_c13 vdd_array vss halfcell
xb_r3_c13 blb13 wl3 q_r3_c13 qb_r3_c13 vdd_array vss halfcell
xa_r4_c13 bl13 wl4 qb_r4_c13 q_r4_c13 vdd_array vss halfcell
xb_r4_c13 blb13 wl4 q_r4_c13 qb_r4_c13 vdd_array vss halfcell
xa_r5_c13 bl13 wl5 qb_r5_c13 q_r5_c13 vdd_array vss halfcell
xb_r5_c13 blb13 wl5 q_r5_c13 qb_r5_c13 vdd_array vss halfcell
xa_r6_c13 bl13 wl6 qb_r6_c13 q_r6_c13 vdd_array vss halfcell
xb_r6_c13 blb13 wl6 q_r6_c13 qb_r6_c13 vdd_array vss halfcell
xa_r7_c13 bl13 wl7 qb_r7_c13 q_r7_c13 vdd_array vss halfcell
xb_r7_c13 blb13 wl7 q_r7_c13 qb_r7_c13 vdd_array vss halfcell
xa_r8_c13 bl13 wl8 qb_r8_c13 q_r8_c13 vdd_array vss halfcell
xb_r8_c13 blb13 wl8 q_r8_c13 qb_r8_c13 vdd_array vss halfcell
xa_r9_c13 bl13 wl9 qb_r9_c13 q_r9_c13 vdd_array vss halfcell
xb_r9_c13 blb13 wl9 q_r9_c13 qb_r9_c13 vdd_array vss halfcell
xa_r10_c13 bl13 wl10 qb_r10_c13 q_r10_c13 vdd_array vss halfcell
xb_r10_c13 blb13 wl10 q_r10_c13 qb_r10_c13 vdd_array vss halfcell
xa_r11_c13 bl13 wl11 qb_r11_c13 q_r11_c13 vdd_array vss halfcell
xb_r11_c13 blb13 wl11 q_r11_c13 qb_r11_c13 vdd_array vss halfcell
xa_r12_c13 bl13 wl12 qb_r12_c13 q_r12_c13 vdd_array vss halfcell
xb_r12_c13 blb13 wl12 q_r12_c13 qb_r12_c13 vdd_array vss halfcell
xa_r13_c13 bl13 wl13 qb_r13_c13 q_r13_c13 vdd_array vss halfcell
xb_r13_c13 blb13 wl13 q_r13_c13 qb_r13_c13 vdd_array vss halfcell
xa_r14_c13 bl13 wl14 qb_r14_c13 q_r14_c13 vdd_array vss halfcell
xb_r14_c13 blb13 wl14 q_r14_c13 qb_r14_c13 vdd_array vss halfcell
xa_r15_c13 bl13 wl15 qb_r15_c13 q_r15_c13 vdd_array vss halfcell
xb_r15_c13 blb13 wl15 q_r15_c13 qb_r15_c13 vdd_array vss halfcell
xpre14 bl14 blb14 pch_b vdd_array precharge
xmux14 bl14 blb14 rbl3 rblb3 wbl3 wblb3 rsel_b2 wsel2 vdd_array vss colmux
xa_r0_c14 bl14 wl0 qb_r0_c14 q_r0_c14 vdd_array vss halfcell
xb_r0_c14 blb14 wl0 q_r0_c14 qb_r0_c14 vdd_array vss halfcell
xa_r1_c14 bl14 wl1 qb_r1_c14 q_r1_c14 vdd_array vss halfcell
xb_r1_c14 blb14 wl1 q_r1_c14 qb_r1_c14 vdd_array vss halfcell
xa_r2_c14 bl14 wl2 qb_r2_c14 q_r2_c14 vdd_array vss halfcell
xb_r2_c14 blb14 wl2 q_r2_c14 qb_r2_c14 vdd_array vss halfcell
xa_r3_c14 bl14 wl3 qb_r3_c14 q_r3_c14 vdd_array vss halfcell
xb_r3_c14 blb14 wl3 q_r3_c14 qb_r3_c14 vdd_array vss halfcell
xa_r4_c14 bl14 wl4 qb_r4_c14 q_r4_c14 vdd_array vss halfcell
xb_r4_c14 blb14 wl4 q_r4_c14 qb_r4_c14 vdd_array vss halfcell
xa_r5_c14 bl14 wl5 qb_r5_c14 q_r5_c14 vdd_array vss halfcell
xb_r5_c14 blb14 wl5 q_r5_c14 qb_r5_c14 vdd_array vss halfcell
xa_r6_c14 bl14 wl6 qb_r6_c14 q_r6_c14 vdd_array vss halfcell
xb_r6_c14 blb14 wl6 q_r6_c14 qb_r6_c14 vdd_array vss halfcell
xa_r7_c14 bl14 wl7 qb_r7_c14 q_r7_c14 vdd_array vss halfcell
xb_r7_c14 blb14 wl7 q_r7_c14 qb_r7_c14 vdd_array vss halfcell
xa_r8_c14 bl14 wl8 qb_r8_c14 q_r8_c14 vdd_array vss halfcell
xb_r8_c14 blb14 wl8 q_r8_c14 qb_r8_c14 vdd_array vss halfcell
xa_r9_c14 bl14 wl9 qb_r9_c14 q_r9_c14 vdd_array vss halfcell
xb_r9_c14 blb14 wl9 q_r9_c14 qb_r9_c14 vdd_array vss halfcell
xa_r10_c14 bl14 wl10 qb_r10_c14 q_r10_c14 vdd_array vss halfcell
xb_r10_c14 blb14 wl10 q_r10_c14 qb_r10_c14 vdd_array vss halfcell
xa_r11_c14 bl14 wl11 qb_r11_c14 q_r11_c14 vdd_array vss halfcell
xb_r11_c14 blb14 wl11 q_r11_c14 qb_r11_c14 vdd_array vss halfcell
xa_r12_c14 bl14 wl12 qb_r12_c14 q_r12_c14 vdd_array vss halfcell
xb_r12_c14 blb14 wl12 q_r12_c14 qb_r12_c14 vdd_array vss halfcell
xa_r13_c14 bl14 wl13 qb_r13_c14 q_r13_c14 vdd_array vss halfcell
xb_r13_c14 blb14 wl13 q_r13_c14 qb_r13_c14 vdd_array vss halfcell
xa_r14_c14 bl14 wl14 qb_r14_c14 q_r14_c14 vdd_array vss halfcell
xb_r14_c14 blb14 wl14 q_r14_c14 qb_r14_c14 vdd_array vss halfcell
xa_r15_c14 bl14 wl15 qb_r15_c14 q_r15_c14 vdd_array vss halfcell
xb_r15_c14 blb14 wl15 q_r15_c14 qb_r15_c14 vdd_array vss halfcell
xpre15 bl15 blb15 pch_b vdd_array precharge
xmux15 bl15 blb15 rbl3 rblb3 wbl3 wblb3 rsel_b3 wsel3 vdd_array vss colmux
xa_r0_c15 bl15 wl0 qb_r0_c15 q_r0_c15 vdd_array vss halfcell
xb_r0_c15 blb15 wl0 q_r0_c15 qb_r0_c15 vdd_array vss halfcell
xa_r1_c15 bl15 wl1 qb_r1_c15 q_r1_c15 vdd_array vss halfcell
xb_r1_c15 blb15 wl1 q_r1_c15 qb_r1_c15 vdd_array vss halfcell
xa_r2_c15 bl15 wl2 qb_r2_c15 q_r2_c15 vdd_array vss halfcell
xb_r2_c15 blb15 wl2 q_r2_c15 qb_r2_c15 vdd_array vss halfcell
xa_r3_c15 bl15 wl3 qb_r3_c15 q_r3_c15 vdd_array vss halfcell
xb_r3_c15 blb15 wl3 q_r3_c15 qb_r3_c15 vdd_array vss halfcell
xa_r4_c15 bl15 wl4 qb_r4_c15 q_r4_c15 vdd_array vss halfcell
xb_r4_c15 blb15 wl4 q_r4_c15 qb_r4_c15 vdd_array vss halfcell
xa_r5_c15 bl15 wl5 qb_r5_c15 q_r5_c15 vdd_array vss halfcell
xb_r5_c15 blb15 wl5 q_r5_c15 qb_r5_c15 vdd_array vss halfcell
xa_r6_c15 bl15 wl6 qb_r6_c15 q_r6_c15 vdd_array vss halfcell
xb_r6_c15 blb15 wl6 q_r6_c15 qb_r6_c15 vdd_array vss halfcell
xa_r7_c15 bl15 wl7 qb_r7_c15 q_r7_c15 vdd_array vss halfcell
xb_r7_c15 blb15 wl7 q_r7_c15 qb_r7_c15 vdd_array vss halfcell
xa_r8_c15 bl15 wl8 qb_r8_c15 q_r8_c15 vdd_array vss halfcell
xb_r8_c15 blb15 wl8 q_r8_c15 qb_r8_c15 vdd_array vss halfcell
xa_r9_c15 bl15 wl9 qb_r9_c15 q_r9_c15 vdd_array vss halfcell
xb_r9_c15 blb15 wl9 q_r9_c15 qb_r9_c15 vdd_array vss halfcell
xa_r10_c15 bl15 wl10 qb_r10_c15 q_r10_c15 vdd_array vss halfcell
xb_r10_c15 blb15 wl10 q_r10_c15 qb_r10_c15 vdd_array vss halfcell
xa_r11_c15 bl15 wl11 qb_r11_c15 q_r11_c15 vdd_array vss halfcell
xb_r11_c15 blb15 wl11 q_r11_c15 qb_r11_c15 vdd_array vss halfcell
xa_r12_c15 bl15 wl12 qb_r12_c15 q_r12_c15 vdd_array vss halfcell
xb_r12_c15 blb15 wl12 q_r12_c15 qb_r12_c15 vdd_array vss halfcell
xa_r13_c15 bl15 wl13 qb_r13_c15 q_r13_c15 vdd_array vss halfcell
xb_r13_c15 blb15 wl13 q_r13_c15 qb_r13_c15 vdd_array vss halfcell
xa_r14_c15 bl15 wl14 qb_r14_c15 q_r14_c15 vdd_array vss halfcell
xb_r14_c15 blb15 wl14 q_r14_c15 qb_r14_c15 vdd_array vss halfcell
xa_r15_c15 bl15 wl15 qb_r15_c15 q_r15_c15 vdd_array vss halfcell
xb_r15_c15 blb15 wl15 q_r15_c15 qb_r15_c15 vdd_array vss halfcell
.ends

* the array supply is split out inside only, so that a bench can measure array standby
.subckt girb clk cs we addr0 addr1 addr2 addr3 addr4 addr5 din0 din1 din2 din3 dout0 dout1 dout2 dout3 vdd vss
xcore clk cs we addr0 addr1 addr2 addr3 addr4 addr5 din0 din1 din2 din3 dout0 dout1 dout2 dout3 vdd vdd vss girb_core
.ends
