girb control and decoders at 50 mhz

vs vdd 0 {vdd}
* the control draws through its own ammeter
vctl vdd vdd_ctl 0

* clock, 150 ps edges (10 to 90 %) through 50 ohm, rising through 50 % at 5 ns and every 20 ns
vclk clk_src 0 pulse(0 {vdd} 4.90625n 187.5p 187.5p 9.8125n 20n)
rclk clk_src clk 50

* inputs as the macro bench drives them: each pin holds its cycle's value from 2 ns before the edge
* to 0.15 ns after it and the inverse otherwise, the next cycle's inverse from the falling edge on
* accesses: write row 5 mux 1, read row 10 mux 2, cs low (row 1 mux 3 presented with we high),
* write row 12 mux 3, read row 3 mux 0
vcs cs_src 0 pwl(0 0 2.90625n 0 3.09375n {vdd} 5.05625n {vdd} 5.24375n 0 22.90625n 0 23.09375n {vdd} 25.05625n {vdd} 25.24375n 0 34.90625n 0 35.09375n {vdd} 42.90625n {vdd} 43.09375n 0 45.05625n 0 45.24375n {vdd} 54.90625n {vdd} 55.09375n 0 62.90625n 0 63.09375n {vdd} 65.05625n {vdd} 65.24375n 0 82.90625n 0 83.09375n {vdd} 85.05625n {vdd} 85.24375n 0)
rcs cs_src cs 50
vwe we_src 0 pwl(0 0 2.90625n 0 3.09375n {vdd} 5.05625n {vdd} 5.24375n 0 14.90625n 0 15.09375n {vdd} 22.90625n {vdd} 23.09375n 0 25.05625n 0 25.24375n {vdd} 34.90625n {vdd} 35.09375n 0 42.90625n 0 43.09375n {vdd} 45.05625n {vdd} 45.24375n 0 62.90625n 0 63.09375n {vdd} 65.05625n {vdd} 65.24375n 0 74.90625n 0 75.09375n {vdd} 82.90625n {vdd} 83.09375n 0 85.05625n 0 85.24375n {vdd})
rwe we_src we 50
vaddr0 addr0_src 0 pwl(0 0 2.90625n 0 3.09375n {vdd} 5.05625n {vdd} 5.24375n 0 14.90625n 0 15.09375n {vdd} 22.90625n {vdd} 23.09375n 0 25.05625n 0 25.24375n {vdd} 34.90625n {vdd} 35.09375n 0 42.90625n 0 43.09375n {vdd} 45.05625n {vdd} 45.24375n 0 62.90625n 0 63.09375n {vdd} 65.05625n {vdd} 65.24375n 0 74.90625n 0 75.09375n {vdd} 82.90625n {vdd} 83.09375n 0 85.05625n 0 85.24375n {vdd})
raddr0 addr0_src addr0 50
vaddr1 addr1_src 0 pwl(0 {vdd} 2.90625n {vdd} 3.09375n 0 5.05625n 0 5.24375n {vdd} 14.90625n {vdd} 15.09375n 0 22.90625n 0 23.09375n {vdd} 25.05625n {vdd} 25.24375n 0 42.90625n 0 43.09375n {vdd} 45.05625n {vdd} 45.24375n 0 62.90625n 0 63.09375n {vdd} 65.05625n {vdd} 65.24375n 0 74.90625n 0 75.09375n {vdd} 82.90625n {vdd} 83.09375n 0 85.05625n 0 85.24375n {vdd})
raddr1 addr1_src addr1 50
vaddr2 addr2_src 0 pwl(0 0 2.90625n 0 3.09375n {vdd} 5.05625n {vdd} 5.24375n 0 14.90625n 0 15.09375n {vdd} 22.90625n {vdd} 23.09375n 0 25.05625n 0 25.24375n {vdd} 34.90625n {vdd} 35.09375n 0 42.90625n 0 43.09375n {vdd} 45.05625n {vdd} 45.24375n 0 54.90625n 0 55.09375n {vdd} 62.90625n {vdd} 63.09375n 0 65.05625n 0 65.24375n {vdd} 74.90625n {vdd} 75.09375n 0 82.90625n 0 83.09375n {vdd} 85.05625n {vdd} 85.24375n 0)
raddr2 addr2_src addr2 50
vaddr3 addr3_src 0 pwl(0 {vdd} 2.90625n {vdd} 3.09375n 0 5.05625n 0 5.24375n {vdd} 14.90625n {vdd} 15.09375n 0 22.90625n 0 23.09375n {vdd} 25.05625n {vdd} 25.24375n 0 34.90625n 0 35.09375n {vdd} 42.90625n {vdd} 43.09375n 0 45.05625n 0 45.24375n {vdd} 62.90625n {vdd} 63.09375n 0 65.05625n 0 65.24375n {vdd} 74.90625n {vdd} 75.09375n 0 82.90625n 0 83.09375n {vdd} 85.05625n {vdd} 85.24375n 0)
raddr3 addr3_src addr3 50
vaddr4 addr4_src 0 pwl(0 0 2.90625n 0 3.09375n {vdd} 5.05625n {vdd} 5.24375n 0 14.90625n 0 15.09375n {vdd} 22.90625n {vdd} 23.09375n 0 25.05625n 0 25.24375n {vdd} 42.90625n {vdd} 43.09375n 0 45.05625n 0 45.24375n {vdd} 54.90625n {vdd} 55.09375n 0 62.90625n 0 63.09375n {vdd} 65.05625n {vdd} 65.24375n 0 74.90625n 0 75.09375n {vdd} 82.90625n {vdd} 83.09375n 0 85.05625n 0 85.24375n {vdd})
raddr4 addr4_src addr4 50
vaddr5 addr5_src 0 pwl(0 {vdd} 2.90625n {vdd} 3.09375n 0 5.05625n 0 5.24375n {vdd} 14.90625n {vdd} 15.09375n 0 22.90625n 0 23.09375n {vdd} 25.05625n {vdd} 25.24375n 0 34.90625n 0 35.09375n {vdd} 42.90625n {vdd} 43.09375n 0 45.05625n 0 45.24375n {vdd} 54.90625n {vdd} 55.09375n 0 62.90625n 0 63.09375n {vdd} 65.05625n {vdd} 65.24375n 0 74.90625n 0 75.09375n {vdd} 82.90625n {vdd} 83.09375n 0 85.05625n 0 85.24375n {vdd})
raddr5 addr5_src addr5 50
vdin0 din0_src 0 pwl(0 {vdd} 2.90625n {vdd} 3.09375n 0 5.05625n 0 5.24375n {vdd} 14.90625n {vdd} 15.09375n 0 22.90625n 0 23.09375n {vdd} 25.05625n {vdd} 25.24375n 0 34.90625n 0 35.09375n {vdd} 42.90625n {vdd} 43.09375n 0 45.05625n 0 45.24375n {vdd} 54.90625n {vdd} 55.09375n 0 62.90625n 0 63.09375n {vdd} 65.05625n {vdd} 65.24375n 0 82.90625n 0 83.09375n {vdd} 85.05625n {vdd} 85.24375n 0)
rdin0 din0_src din0 50
vdin1 din1_src 0 pwl(0 0 2.90625n 0 3.09375n {vdd} 5.05625n {vdd} 5.24375n 0 14.90625n 0 15.09375n {vdd} 22.90625n {vdd} 23.09375n 0 25.05625n 0 25.24375n {vdd} 42.90625n {vdd} 43.09375n 0 45.05625n 0 45.24375n {vdd} 54.90625n {vdd} 55.09375n 0 62.90625n 0 63.09375n {vdd} 65.05625n {vdd} 65.24375n 0 74.90625n 0 75.09375n {vdd} 82.90625n {vdd} 83.09375n 0 85.05625n 0 85.24375n {vdd})
rdin1 din1_src din1 50
vdin2 din2_src 0 pwl(0 {vdd} 2.90625n {vdd} 3.09375n 0 5.05625n 0 5.24375n {vdd} 14.90625n {vdd} 15.09375n 0 22.90625n 0 23.09375n {vdd} 25.05625n {vdd} 25.24375n 0 42.90625n 0 43.09375n {vdd} 45.05625n {vdd} 45.24375n 0 54.90625n 0 55.09375n {vdd} 62.90625n {vdd} 63.09375n 0 65.05625n 0 65.24375n {vdd} 82.90625n {vdd} 83.09375n 0 85.05625n 0 85.24375n {vdd})
rdin2 din2_src din2 50
vdin3 din3_src 0 pwl(0 0 2.90625n 0 3.09375n {vdd} 5.05625n {vdd} 5.24375n 0 14.90625n 0 15.09375n {vdd} 22.90625n {vdd} 23.09375n 0 25.05625n 0 25.24375n {vdd} 34.90625n {vdd} 35.09375n 0 42.90625n 0 43.09375n {vdd} 45.05625n {vdd} 45.24375n 0 54.90625n 0 55.09375n {vdd} 62.90625n {vdd} 63.09375n 0 65.05625n 0 65.24375n {vdd} 74.90625n {vdd} 75.09375n 0 82.90625n 0 83.09375n {vdd} 85.05625n {vdd} 85.24375n 0)
rdin3 din3_src din3 50

* sense amplifier completion
* each bit decides 250 to 280 ps after se, as the macro bench's reads at tt, bit 3 last; even bits read one and
* odd bits zero, and each pending line comes from a copy of the amplifier's nor2
ese se_copy 0 se 0 1
tdecide0 se_copy 0 decide0 0 z0=50 td=250p
rdecide0 decide0 0 50
tdecide1 se_copy 0 decide1 0 z0=50 td=260p
rdecide1 decide1 0 50
tdecide2 se_copy 0 decide2 0 z0=50 td=270p
rdecide2 decide2 0 50
tdecide3 se_copy 0 decide3 0 z0=50 td=280p
rdecide3 decide3 0 50
eone0 one0 0 decide0 0 1
vzero0 zero0 0 0
vone1 one1 0 0
ezero1 zero1 0 decide1 0 1
eone2 one2 0 decide2 0 1
vzero2 zero2 0 0
vone3 one3 0 0
ezero3 zero3 0 decide3 0 1
xpend0 one0 zero0 pending0 vdd 0 pending_copy
xpend1 one1 zero1 pending1 vdd 0 pending_copy
xpend2 one2 zero2 pending2 vdd 0 pending_copy
xpend3 one3 zero3 pending3 vdd 0 pending_copy

.subckt pending_copy one zero pending vdd vss
* the sense amplifier's completion nor2, at its sizes in sense_amp
xn1 pending one vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xn2 pending zero vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xp1 mid one vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xp2 pending zero mid vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* pending's wire inside the drawn cell, from its extraction
cwire pending vss 2f
.ends

xdut clk cs we addr0 addr1 addr2 addr3 addr4 addr5 din0 din1 din2 din3
+ a0 a1 a2 a3 a4 a5 a0_b a1_b a2_b a3_b a4_b a5_b d0 d1 d2 d3
+ pch_b wl_en rd_en wr_en wen vdd_ctl 0 control
xreplica replica_bl replica_wl pch_b vdd 0 replica_column
xtimer rd_en replica_bl replica_wl se vdd_ctl 0 sense_timer
xdone clk pending0 pending1 pending2 pending3 le vdd_ctl 0 completion
xrow a2 a3 a4 a5 a2_b a3_b a4_b a5_b wl_en
+ wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 vdd 0 row_decoder
xcol a0 a1 a0_b a1_b rd_en wr_en rsel_b0 rsel_b1 rsel_b2 rsel_b3
+ wsel0 wsel1 wsel2 wsel3 vdd 0 column_decoder

* next stages
* pch_b: 16 precharge cells (2.5 um of pmos gate each), 4 sense amplifier precharges (2.1 um), wire across 16 columns
cpch pch_b 0 70f
* se: 4 sense amplifier tails and resets; le: 4 hold latch gate pairs with their wire in the cell, 3.9 fF each
* (the wires between the blocks are estimated in the blocks)
cse se 0 13f
cle le 0 15.6f
* wen: two nand inputs in each of 4 write drivers, and wire; d0 to d3: one write driver data input, 3.1 um of gate
cwen wen 0 22f
cd0 d0 0 5f
cd1 d1 0 5f
cd2 d2 0 5f
cd3 d3 0 5f

* read selects: eight 1 um pmos read-leg gates; write selects: eight 1 um nmos write-leg gates
crsel0 rsel_b0 0 8f
crsel1 rsel_b1 0 8f
crsel2 rsel_b2 0 8f
crsel3 rsel_b3 0 8f
cwsel0 wsel0 0 10f
cwsel1 wsel1 0 10f
cwsel2 wsel2 0 10f
cwsel3 wsel3 0 10f
* wordlines: 16 bit cells, 0.75 fF of 0.42 um access gates and 1.85 fF of wire each (extracted column)
cwl0 wl0 0 42f
cwl1 wl1 0 42f
cwl2 wl2 0 42f
cwl3 wl3 0 42f
cwl4 wl4 0 42f
cwl5 wl5 0 42f
cwl6 wl6 0 42f
cwl7 wl7 0 42f
cwl8 wl8 0 42f
cwl9 wl9 0 42f
cwl10 wl10 0 42f
cwl11 wl11 0 42f
cwl12 wl12 0 42f
cwl13 wl13 0 42f
cwl14 wl14 0 42f
cwl15 wl15 0 42f

* latch presets: transparent on the inverse of the first cycle's inputs, as the pins start
.ic v(xdut.xcs.q)=0 v(xdut.xcs.qb)={vdd} v(xdut.xwe.q)=0 v(xdut.xwe.qb)={vdd}
.ic v(xdut.xaddr0.q)=0 v(xdut.xaddr0.qb)={vdd} v(xdut.xaddr1.q)={vdd} v(xdut.xaddr1.qb)=0
.ic v(xdut.xaddr2.q)=0 v(xdut.xaddr2.qb)={vdd} v(xdut.xaddr3.q)={vdd} v(xdut.xaddr3.qb)=0
.ic v(xdut.xaddr4.q)=0 v(xdut.xaddr4.qb)={vdd} v(xdut.xaddr5.q)={vdd} v(xdut.xaddr5.qb)=0
.ic v(xdut.xdin0.q)={vdd} v(xdut.xdin0.qb)=0 v(xdut.xdin1.q)=0 v(xdut.xdin1.qb)={vdd}
.ic v(xdut.xdin2.q)={vdd} v(xdut.xdin2.qb)=0 v(xdut.xdin3.q)=0 v(xdut.xdin3.qb)={vdd}

* flop second stages at the inverse as well, so that every line moves at the first edge
.ic v(xdut.xwe.hold)=0 v(xdut.xwe.hold_b)={vdd} v(xdut.xaddr0.hold)=0 v(xdut.xaddr0.hold_b)={vdd}
.ic v(xdut.xaddr1.hold)={vdd} v(xdut.xaddr1.hold_b)=0 v(xdut.xaddr2.hold)=0 v(xdut.xaddr2.hold_b)={vdd}
.ic v(xdut.xaddr3.hold)={vdd} v(xdut.xaddr3.hold_b)=0 v(xdut.xaddr4.hold)=0 v(xdut.xaddr4.hold_b)={vdd}
.ic v(xdut.xaddr5.hold)={vdd} v(xdut.xaddr5.hold_b)=0 v(xdut.xdin0.hold)={vdd} v(xdut.xdin0.hold_b)=0
.ic v(xdut.xdin1.hold)=0 v(xdut.xdin1.hold_b)={vdd} v(xdut.xdin2.hold)={vdd} v(xdut.xdin2.hold_b)=0
.ic v(xdut.xdin3.hold)=0 v(xdut.xdin3.hold_b)={vdd}

.save v(vdd) i(vctl) v(clk) v(pch_b) v(wl_en) v(rd_en) v(wr_en) v(wen) v(se) v(le)
.save v(wl0) v(wl1) v(wl2) v(wl3) v(wl4) v(wl5) v(wl6) v(wl7)
.save v(wl8) v(wl9) v(wl10) v(wl11) v(wl12) v(wl13) v(wl14) v(wl15)
.save v(rsel_b0) v(rsel_b1) v(rsel_b2) v(rsel_b3) v(wsel0) v(wsel1) v(wsel2) v(wsel3)
.save v(xdut.open) v(xdut.busy) v(xdut.replica) v(xdut.access)
.save v(one0) v(one2) v(zero1) v(zero3) v(pending0) v(pending1) v(pending2) v(pending3)
.save v(cs) v(we) v(addr0) v(addr1) v(addr2) v(addr3) v(addr4) v(addr5)
.save v(din0) v(din1) v(din2) v(din3)
.save v(xdut.xcs.q) v(xdut.xwe.q) v(xdut.xaddr0.q) v(xdut.xaddr1.q) v(xdut.xaddr2.q)
.save v(xdut.xaddr3.q) v(xdut.xaddr4.q) v(xdut.xaddr5.q) v(xdut.xdin0.q) v(xdut.xdin1.q)
.save v(xdut.xdin2.q) v(xdut.xdin3.q)
.save v(xdut.xcs.qb) v(xdut.xwe.qb) v(xdut.xaddr0.qb) v(xdut.xaddr1.qb) v(xdut.xaddr2.qb)
.save v(xdut.xaddr3.qb) v(xdut.xaddr4.qb) v(xdut.xaddr5.qb) v(xdut.xdin0.qb) v(xdut.xdin1.qb)
.save v(xdut.xdin2.qb) v(xdut.xdin3.qb)
.save v(xdut.xwe.hold) v(xdut.xwe.hold_b) v(xdut.we_l) v(xdut.we_lb)
.save v(xdut.xaddr0.hold) v(xdut.xaddr1.hold) v(xdut.xaddr2.hold) v(xdut.xaddr3.hold) v(xdut.xaddr4.hold)
.save v(xdut.xaddr5.hold) v(xdut.xdin0.hold) v(xdut.xdin1.hold) v(xdut.xdin2.hold) v(xdut.xdin3.hold)
.save v(xdut.xaddr0.hold_b) v(xdut.xaddr1.hold_b) v(xdut.xaddr2.hold_b) v(xdut.xaddr3.hold_b) v(xdut.xaddr4.hold_b)
.save v(xdut.xaddr5.hold_b) v(xdut.xdin0.hold_b) v(xdut.xdin1.hold_b) v(xdut.xdin2.hold_b) v(xdut.xdin3.hold_b)
.save v(a0) v(a1) v(a2) v(a3) v(a4) v(a5) v(a0_b) v(a1_b) v(a2_b) v(a3_b) v(a4_b) v(a5_b)
.save v(d0) v(d1) v(d2) v(d3)

* without minbreak, ngspice stops with a time step too small at the second clk edge
.option minbreak=1e-14
.tran 5p 103n 0 20p

.control
set num_threads=1
run

* measures print nothing here; the figures are echoed at the end
meas tran supply find v(vdd) at=1e-9 > /dev/null
let half = supply/2
let tenth = supply*0.1
let ninety = supply*0.9

* latch presets near a rail before the first edge
let preset_ok = 1
foreach name cs we addr0 addr1 addr2 addr3 addr4 addr5 din0 din1 din2 din3
  let vq = -10
  let vqb = -10
  meas tran vq find v(xdut.x{$name}.q) at=4e-9 > /dev/null
  meas tran vqb find v(xdut.x{$name}.qb) at=4e-9 > /dev/null
  if abs(vq - half) > half - 0.1 & abs(vq - half) < half + 0.1
    let vq = vq
  else
    let preset_ok = 0
  end
  if abs(vqb - half) > half - 0.1 & abs(vqb - half) < half + 0.1
    let vqb = vqb
  else
    let preset_ok = 0
  end
end
foreach name we addr0 addr1 addr2 addr3 addr4 addr5 din0 din1 din2 din3
  foreach node hold hold_b
    let level = -10
    meas tran level find v(xdut.x{$name}.{$node}) at=4e-9 > /dev/null
    if abs(level - half) < half - 0.1 | abs(level - half) > half + 0.1
      let preset_ok = 0
    end
  end
end

* envelopes
let wlany = v(wl0)
foreach row 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  let wlany = (wlany + v(wl$row) + abs(wlany - v(wl$row)))/2
end
let active = wlany
foreach node wen wsel0 wsel1 wsel2 wsel3
  let active = (active + v($node) + abs(active - v($node)))/2
end

* latched values against the inputs before each edge, early and late in the high phase
let hold_ok = 1
foreach edge 5e-9 25e-9 45e-9 65e-9 85e-9
  let before = $edge - 0.2e-9
  let early = $edge + 2e-9
  let late = $edge + 9.8e-9
  foreach name cs we addr0 addr1 addr2 addr3 addr4 addr5 din0 din1 din2 din3
    let vin = -10
    let vearly = -10
    let vlate = -10
    meas tran vin find v($name) at=$&before > /dev/null
    meas tran vearly find v(xdut.x{$name}.q) at=$&early > /dev/null
    meas tran vlate find v(xdut.x{$name}.q) at=$&late > /dev/null
    let want = supply*(vin gt half)
    if abs(vearly - want) > tenth | abs(vlate - want) > tenth | vin < -1
      let hold_ok = 0
    end
  end
end

* lines at the decoder inputs in each access: the last crossing of half, against wl_en at 10 %,
* so that a line still moving after wl_en gives a negative lead; a line that never arrives counts
* from the end of the window, and the data lines move only in writes
let input_lead_ps = 1e6
let we_l = v(xdut.we_l)
let we_lb = v(xdut.we_lb)
let want_we_l = v(we)
let want_we_lb = supply - v(we)
foreach index 0 1 2 3 4 5
  let a{$index} = v(a{$index})
  let a{$index}_b = v(a{$index}_b)
  let want_a{$index} = v(addr{$index})
  let want_a{$index}_b = supply - v(addr{$index})
end
foreach index 0 1 2 3
  let d{$index} = v(d{$index})
  let want_d{$index} = v(din{$index})
end
let replica_lead_ps = 1e6
foreach edge 5e-9 25e-9 65e-9 85e-9
  let before = $edge - 0.2e-9
  let start = $edge - 1e-9
  let stop = $edge + 3e-9
  let tenable = -1
  let treplica = -1
  meas tran tenable when v(wl_en)=tenth rise=1 td=$&start > /dev/null
  meas tran treplica when v(xdut.replica)=half fall=1 td=$&start > /dev/null
  if tenable < start | tenable > stop | treplica < start
    let preset_ok = 0
  end
  let lead = (tenable - treplica)*1e12
  if lead < replica_lead_ps
    let replica_lead_ps = lead
  end
  set lines = ( we_l we_lb a0 a1 a2 a3 a4 a5 a0_b a1_b a2_b a3_b a4_b a5_b )
  if $edge = 5e-9 | $edge = 65e-9
    set lines = ( $lines d0 d1 d2 d3 )
  end
  foreach line $lines
    let vin = -10
    let vline = -10
    let peak = -10
    let dip = 10
    meas tran vin find want_$line at=$&before > /dev/null
    meas tran vline find $line at=$&stop > /dev/null
    meas tran peak max $line from=$&start to=$&stop > /dev/null
    meas tran dip min $line from=$&start to=$&stop > /dev/null
    let want = supply*(vin gt half)
    if abs(vline - want) > tenth | vin < -1
      let hold_ok = 0
      let tline = stop
    else
      let tline = start
    end
    if peak > half & dip < half
      meas tran tline when $line=half cross=last from=$&start to=$&stop > /dev/null
    end
    let lead = (tenable - tline)*1e12
    if lead < input_lead_ps
      let input_lead_ps = lead
    end
  end
end

* the data lines keep the last write's values through each read
foreach edge 25e-9 85e-9
  let from = $edge - 0.5e-9
  let to = $edge + 9e-9
  foreach line d0 d1 d2 d3
    let vline = -10
    meas tran vline find $line at=$&from > /dev/null
    meas tran peak max $line from=$&from to=$&to > /dev/null
    meas tran dip min $line from=$&from to=$&to > /dev/null
    if vline < -1 | abs(peak - vline) > tenth | abs(dip - vline) > tenth
      let hold_ok = 0
    end
  end
end

* order of events in the four accesses
let pch_ns = 0
let pch_lead_ps = 1e6
let wl_ns = 0
let precharge_gap_ps = 1e6
let reopen_margin_ps = 1e6
foreach edge 5e-9 25e-9 65e-9 85e-9
  let start = $edge - 1e-9
  let fall = $edge + 9e-9
  let tclk = -1
  let tpch = -1
  let twl10 = -1
  let twl50 = -1
  let tlow = -1
  let tpch_on = -1
  let topen = -1
  let tbusy = -1
  meas tran tclk when v(clk)=half rise=1 td=$&start > /dev/null
  meas tran tpch when v(pch_b)=half rise=1 td=$&start > /dev/null
  meas tran twl10 when wlany=tenth rise=1 td=$&start > /dev/null
  meas tran twl50 when wlany=half rise=1 td=$&start > /dev/null
  meas tran tlow when active=tenth fall=1 td=$&fall > /dev/null
  meas tran tpch_on when v(pch_b)=ninety fall=1 td=$&fall > /dev/null
  meas tran topen when v(xdut.open)=tenth rise=1 td=$&fall > /dev/null
  meas tran tbusy when v(xdut.busy)=ninety fall=1 td=$&fall > /dev/null
  if tclk < 0 | tpch < 0 | twl10 < 0 | twl50 < 0 | tlow < 0 | tpch_on < 0 | topen < 0 | tbusy < 0
    let preset_ok = 0
  end
  let delay = (tpch - tclk)*1e9
  if delay > pch_ns
    let pch_ns = delay
  end
  let lead = (twl10 - tpch)*1e12
  if lead < pch_lead_ps
    let pch_lead_ps = lead
  end
  let delay = (twl50 - tclk)*1e9
  if delay > wl_ns
    let wl_ns = delay
  end
  let gap = (tpch_on - tlow)*1e12
  if gap < precharge_gap_ps
    let precharge_gap_ps = gap
  end
  * the pmos side of the pass gates opens as busy falls, the nmos side as open rises
  let topen_first = (topen + tbusy - abs(topen - tbusy))/2
  let margin = (topen_first - tlow)*1e12
  if margin < reopen_margin_ps
    let reopen_margin_ps = margin
  end
end

* sense enable in the reads; the hold latch closes before se falls
let se_ns = 0
let le_lead_ps = 1e6
foreach edge 25e-9 85e-9
  let start = $edge - 1e-9
  let fall = $edge + 9e-9
  let tclk = -1
  let tse = -1
  let tle_off = -1
  let tse_off = -1
  meas tran tclk when v(clk)=half rise=1 td=$&start > /dev/null
  meas tran tse when v(se)=half rise=1 td=$&start > /dev/null
  meas tran tle_off when v(le)=tenth fall=1 td=$&fall > /dev/null
  meas tran tse_off when v(se)=ninety fall=1 td=$&fall > /dev/null
  if tclk < 0 | tse < 0 | tle_off < 0 | tse_off < 0
    let preset_ok = 0
  end
  let delay = (tse - tclk)*1e9
  if delay > se_ns
    let se_ns = delay
  end
  let lead = (tse_off - tle_off)*1e12
  if lead < le_lead_ps
    let le_lead_ps = lead
  end
end

* each access fires its own row, select and strobes, and only those
let select_ok = 1
foreach node wl5 wsel1 wen
  meas tran peak max v($node) from=5e-9 to=24e-9 > /dev/null
  if peak < ninety
    let select_ok = 0
  end
end
foreach node wl10 se le
  meas tran peak max v($node) from=25e-9 to=44e-9 > /dev/null
  if peak < ninety
    let select_ok = 0
  end
end
foreach node wl12 wsel3 wen
  meas tran peak max v($node) from=65e-9 to=84e-9 > /dev/null
  if peak < ninety
    let select_ok = 0
  end
end
foreach node wl3 se le
  meas tran peak max v($node) from=85e-9 to=100e-9 > /dev/null
  if peak < ninety
    let select_ok = 0
  end
end
meas tran dip min v(rsel_b2) from=25e-9 to=44e-9 > /dev/null
let deepest = dip
meas tran dip min v(rsel_b0) from=85e-9 to=100e-9 > /dev/null
let deepest = (deepest + dip + abs(deepest - dip))/2
if deepest > tenth
  let select_ok = 0
end
foreach window 5e-9 65e-9
  let stop = $window + 19e-9
  foreach node se le rd_en
    meas tran peak max v($node) from=$window to=$&stop > /dev/null
    if peak > tenth
      let select_ok = 0
    end
  end
  foreach node rsel_b0 rsel_b1 rsel_b2 rsel_b3
    meas tran dip min v($node) from=$window to=$&stop > /dev/null
    if dip < ninety
      let select_ok = 0
    end
  end
end
foreach window 25e-9 85e-9
  let stop = $window + 15e-9
  foreach node wen wr_en wsel0 wsel1 wsel2 wsel3
    meas tran peak max v($node) from=$window to=$&stop > /dev/null
    if peak > tenth
      let select_ok = 0
    end
  end
end
foreach node wsel0 wsel2 wsel3
  meas tran peak max v($node) from=5e-9 to=24e-9 > /dev/null
  if peak > tenth
    let select_ok = 0
  end
end
foreach node wsel0 wsel1 wsel2
  meas tran peak max v($node) from=65e-9 to=84e-9 > /dev/null
  if peak > tenth
    let select_ok = 0
  end
end
foreach node rsel_b0 rsel_b1 rsel_b3
  meas tran dip min v($node) from=25e-9 to=44e-9 > /dev/null
  if dip < ninety
    let select_ok = 0
  end
end
foreach node rsel_b1 rsel_b2 rsel_b3
  meas tran dip min v($node) from=85e-9 to=100e-9 > /dev/null
  if dip < ninety
    let select_ok = 0
  end
end

* cs-low cycle: nothing rises and the latches stay shut through the high phase
let cslow_quiet = 1
foreach node wl_en rd_en wr_en wen se le pch_b
  meas tran peak max v($node) from=45e-9 to=64.9e-9 > /dev/null
  if peak > tenth
    let cslow_quiet = 0
  end
end
foreach node wlany active
  meas tran peak max $node from=45e-9 to=64.9e-9 > /dev/null
  if peak > tenth
    let cslow_quiet = 0
  end
end
foreach node rsel_b0 rsel_b1 rsel_b2 rsel_b3
  meas tran dip min v($node) from=45e-9 to=64.9e-9 > /dev/null
  if dip < ninety
    let cslow_quiet = 0
  end
end
* the flops keep the last access's values through the cycle
foreach line we_l we_lb a0 a1 a2 a3 a4 a5 a0_b a1_b a2_b a3_b a4_b a5_b d0 d1 d2 d3
  meas tran vline find $line at=44.5e-9 > /dev/null
  meas tran peak max $line from=44.5e-9 to=64.5e-9 > /dev/null
  meas tran dip min $line from=44.5e-9 to=64.5e-9 > /dev/null
  if abs(peak - vline) > tenth | abs(dip - vline) > tenth
    let cslow_quiet = 0
  end
end
meas tran peak max v(xdut.open) from=45.15e-9 to=55e-9 > /dev/null
if peak > tenth
  let cslow_quiet = 0
end

* hold latch enable after the last bit has decided: one or zero past 90 %, and le at 10 %
let le_after_decision_ps = 1e6
let le_after_pending_ps = 1e6
foreach edge 25e-9 85e-9
  let start = $edge - 1e-9
  let tdecided = 0
  let tpending = 0
  foreach node one0 zero1 one2 zero3
    let tnode = -1
    meas tran tnode when v($node)=ninety rise=1 td=$&start > /dev/null
    if tnode < start
      let preset_ok = 0
    end
    let tdecided = (tdecided + tnode + abs(tdecided - tnode))/2
  end
  foreach node pending0 pending1 pending2 pending3
    let tnode = -1
    meas tran tnode when v($node)=half fall=1 td=$&start > /dev/null
    if tnode < start
      let preset_ok = 0
    end
    let tpending = (tpending + tnode + abs(tpending - tnode))/2
  end
  let tle = -1
  meas tran tle when v(le)=tenth rise=1 td=$&start > /dev/null
  if tle < start
    let preset_ok = 0
  end
  let lead = (tle - tdecided)*1e12
  if lead < le_after_decision_ps
    let le_after_decision_ps = lead
  end
  let lead = (tle - tpending)*1e12
  if lead < le_after_pending_ps
    let le_after_pending_ps = lead
  end
end

* the control's own supply energy in each cycle, from 2.5 ns before its edge
let write_pj = 0
let read_pj = 0
let cslow_pj = 0
foreach edge 5e-9 25e-9 45e-9 65e-9 85e-9
  let from = $edge - 2.5e-9
  let to = $edge + 17.5e-9
  let charge = -1
  meas tran charge integ i(vctl) from=$&from to=$&to > /dev/null
  if charge < 0
    let preset_ok = 0
  end
  let energy = charge*supply*1e12
  if $edge = 5e-9 | $edge = 65e-9
    let write_pj = write_pj + energy/2
  end
  if $edge = 25e-9 | $edge = 85e-9
    let read_pj = read_pj + energy/2
  end
  if $edge = 45e-9
    let cslow_pj = energy
  end
end
let access_pj = (write_pj + read_pj)/2

* unselected wordlines; rows 5, 10, 12 and 3 only outside their own accesses
let wrong_peak = 0
foreach row 0 1 2 4 6 7 8 9 11 13 14 15
  meas tran peak max v(wl$row) from=0 to=100e-9 > /dev/null
  let wrong_peak = (wrong_peak + peak + abs(wrong_peak - peak))/2
end
meas tran peak max v(wl5) from=18e-9 to=100e-9 > /dev/null
let wrong_peak = (wrong_peak + peak + abs(wrong_peak - peak))/2
meas tran peak max v(wl10) from=0 to=25e-9 > /dev/null
let wrong_peak = (wrong_peak + peak + abs(wrong_peak - peak))/2
meas tran peak max v(wl10) from=38e-9 to=100e-9 > /dev/null
let wrong_peak = (wrong_peak + peak + abs(wrong_peak - peak))/2
meas tran peak max v(wl12) from=0 to=65e-9 > /dev/null
let wrong_peak = (wrong_peak + peak + abs(wrong_peak - peak))/2
meas tran peak max v(wl12) from=78e-9 to=100e-9 > /dev/null
let wrong_peak = (wrong_peak + peak + abs(wrong_peak - peak))/2
meas tran peak max v(wl3) from=0 to=85e-9 > /dev/null
let wrong_peak = (wrong_peak + peak + abs(wrong_peak - peak))/2
let wrong_row_max_mv = wrong_peak*1000

* a latch off its rail or a missing edge voids every figure
if preset_ok < 1
  let pch_ns = 1000
  let pch_lead_ps = -1
  let wl_ns = 1000
  let se_ns = 1000
  let le_lead_ps = -1
  let precharge_gap_ps = -1
  let reopen_margin_ps = -1
  let select_ok = 0
  let cslow_quiet = 0
  let hold_ok = 0
  let input_lead_ps = -1
  let wrong_row_max_mv = 10000
  let replica_lead_ps = -1
  let le_after_decision_ps = -1
  let le_after_pending_ps = -1
  let write_pj = 1000
  let read_pj = 1000
  let access_pj = 1000
  let cslow_pj = 1000
end

echo "preset_ok = $&preset_ok"
echo "pch_ns = $&pch_ns"
echo "pch_lead_ps = $&pch_lead_ps"
echo "wl_ns = $&wl_ns"
echo "se_ns = $&se_ns"
echo "le_lead_ps = $&le_lead_ps"
echo "precharge_gap_ps = $&precharge_gap_ps"
echo "reopen_margin_ps = $&reopen_margin_ps"
echo "select_ok = $&select_ok"
echo "cslow_quiet = $&cslow_quiet"
echo "hold_ok = $&hold_ok"
echo "input_lead_ps = $&input_lead_ps"
echo "wrong_row_max_mv = $&wrong_row_max_mv"
echo "replica_lead_ps = $&replica_lead_ps"
echo "le_after_decision_ps = $&le_after_decision_ps"
echo "le_after_pending_ps = $&le_after_pending_ps"
echo "write_pj = $&write_pj"
echo "read_pj = $&read_pj"
echo "access_pj = $&access_pj"
echo "cslow_pj = $&cslow_pj"
.endc
.end
