girb address, data and we lines against wl_en, three accesses on a short clock

vs vdd 0 {vdd}

* clock, 150 ps edges through 50 ohm, rising through 50 % at 2, 10 and 18 ns
* the short period keeps a mismatch sample cheap; the lead depends only on the edge
vclk clk_src 0 pulse(0 {vdd} 1.90625n 187.5p 187.5p 3.8125n 8n)
rclk clk_src clk 50

* inputs change 0.15 ns after each edge: a write of row 5 mux 1 (data 1010), a read of row 10 mux 2,
* and a write of row 5 mux 1 again with data 0101, so that every line moves both ways
vcs cs_src 0 {vdd}
rcs cs_src cs 50
vwe we_src 0 pwl(0 {vdd} 2.05625n {vdd} 2.24375n 0 10.05625n 0 10.24375n {vdd})
rwe we_src we 50
vaddr0 addr0_src 0 pwl(0 {vdd} 2.05625n {vdd} 2.24375n 0 10.05625n 0 10.24375n {vdd})
raddr0 addr0_src addr0 50
vaddr1 addr1_src 0 pwl(0 0 2.05625n 0 2.24375n {vdd} 10.05625n {vdd} 10.24375n 0)
raddr1 addr1_src addr1 50
vaddr2 addr2_src 0 pwl(0 {vdd} 2.05625n {vdd} 2.24375n 0 10.05625n 0 10.24375n {vdd})
raddr2 addr2_src addr2 50
vaddr3 addr3_src 0 pwl(0 0 2.05625n 0 2.24375n {vdd} 10.05625n {vdd} 10.24375n 0)
raddr3 addr3_src addr3 50
vaddr4 addr4_src 0 pwl(0 {vdd} 2.05625n {vdd} 2.24375n 0 10.05625n 0 10.24375n {vdd})
raddr4 addr4_src addr4 50
vaddr5 addr5_src 0 pwl(0 0 2.05625n 0 2.24375n {vdd} 10.05625n {vdd} 10.24375n 0)
raddr5 addr5_src addr5 50
vdin0 din0_src 0 pwl(0 0 2.05625n 0 2.24375n {vdd})
rdin0 din0_src din0 50
vdin1 din1_src 0 pwl(0 {vdd} 2.05625n {vdd} 2.24375n 0)
rdin1 din1_src din1 50
vdin2 din2_src 0 pwl(0 0 2.05625n 0 2.24375n {vdd})
rdin2 din2_src din2 50
vdin3 din3_src 0 pwl(0 {vdd} 2.05625n {vdd} 2.24375n 0)
rdin3 din3_src din3 50

* no read decides here, so every completion line stays high; the data flops hold through the read
vpending pending 0 {vdd}

xdut clk cs we addr0 addr1 addr2 addr3 addr4 addr5 din0 din1 din2 din3
+ a0 a1 a2 a3 a4 a5 a0_b a1_b a2_b a3_b a4_b a5_b d0 d1 d2 d3
+ pch_b wl_en rd_en wr_en wen vdd 0 control
xreplica replica_bl replica_wl pch_b vdd 0 replica_column
xtimer rd_en replica_bl replica_wl se vdd 0 sense_timer
xdone clk pending pending pending pending le vdd 0 completion
xrow a2 a3 a4 a5 a2_b a3_b a4_b a5_b wl_en
+ wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 vdd 0 row_decoder
xcol a0 a1 a0_b a1_b rd_en wr_en rsel_b0 rsel_b1 rsel_b2 rsel_b3
+ wsel0 wsel1 wsel2 wsel3 vdd 0 column_decoder

* next stages as in the control bench
cpch pch_b 0 70f
cse se 0 13f
cle le 0 5f
cwen wen 0 22f
cd0 d0 0 5f
cd1 d1 0 5f
cd2 d2 0 5f
cd3 d3 0 5f
crsel0 rsel_b0 0 8f
crsel1 rsel_b1 0 8f
crsel2 rsel_b2 0 8f
crsel3 rsel_b3 0 8f
cwsel0 wsel0 0 10f
cwsel1 wsel1 0 10f
cwsel2 wsel2 0 10f
cwsel3 wsel3 0 10f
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

* latches transparent on the first inputs, second stages on their inverse
.ic v(xdut.xcs.q)={vdd} v(xdut.xcs.qb)=0
.ic v(xdut.xwe.q)={vdd} v(xdut.xwe.qb)=0 v(xdut.xwe.hold)=0 v(xdut.xwe.hold_b)={vdd}
.ic v(xdut.xaddr0.q)={vdd} v(xdut.xaddr0.qb)=0 v(xdut.xaddr0.hold)=0 v(xdut.xaddr0.hold_b)={vdd}
.ic v(xdut.xaddr1.q)=0 v(xdut.xaddr1.qb)={vdd} v(xdut.xaddr1.hold)={vdd} v(xdut.xaddr1.hold_b)=0
.ic v(xdut.xaddr2.q)={vdd} v(xdut.xaddr2.qb)=0 v(xdut.xaddr2.hold)=0 v(xdut.xaddr2.hold_b)={vdd}
.ic v(xdut.xaddr3.q)=0 v(xdut.xaddr3.qb)={vdd} v(xdut.xaddr3.hold)={vdd} v(xdut.xaddr3.hold_b)=0
.ic v(xdut.xaddr4.q)={vdd} v(xdut.xaddr4.qb)=0 v(xdut.xaddr4.hold)=0 v(xdut.xaddr4.hold_b)={vdd}
.ic v(xdut.xaddr5.q)=0 v(xdut.xaddr5.qb)={vdd} v(xdut.xaddr5.hold)={vdd} v(xdut.xaddr5.hold_b)=0
.ic v(xdut.xdin0.q)=0 v(xdut.xdin0.qb)={vdd} v(xdut.xdin0.hold)={vdd} v(xdut.xdin0.hold_b)=0
.ic v(xdut.xdin1.q)={vdd} v(xdut.xdin1.qb)=0 v(xdut.xdin1.hold)=0 v(xdut.xdin1.hold_b)={vdd}
.ic v(xdut.xdin2.q)=0 v(xdut.xdin2.qb)={vdd} v(xdut.xdin2.hold)={vdd} v(xdut.xdin2.hold_b)=0
.ic v(xdut.xdin3.q)={vdd} v(xdut.xdin3.qb)=0 v(xdut.xdin3.hold)=0 v(xdut.xdin3.hold_b)={vdd}

.save v(vdd) v(wl_en) v(we) v(addr0) v(addr1) v(addr2) v(addr3) v(addr4) v(addr5)
.save v(din0) v(din1) v(din2) v(din3) v(xdut.we_l) v(xdut.we_lb)
.save v(a0) v(a1) v(a2) v(a3) v(a4) v(a5) v(a0_b) v(a1_b) v(a2_b) v(a3_b) v(a4_b) v(a5_b)
.save v(d0) v(d1) v(d2) v(d3)

.option minbreak=1e-14
.tran 5p 21n 0 20p

.control
set num_threads=1
run

meas tran supply find v(vdd) at=1e-9 > /dev/null
let half = supply/2
let tenth = supply*0.1

* each line's last crossing of half on the way to its presented value, against wl_en at 10 %;
* a line that does not move to its value, or a missing wl_en edge, reads as a late line
let lead_ps = 1e6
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
foreach edge 2e-9 10e-9 18e-9
  set lines = ( we_l we_lb a0 a1 a2 a3 a4 a5 a0_b a1_b a2_b a3_b a4_b a5_b )
  if $edge = 2e-9 | $edge = 18e-9
    set lines = ( $lines d0 d1 d2 d3 )
  end
  let before = $edge - 0.2e-9
  let start = $edge - 0.5e-9
  let stop = $edge + 2.5e-9
  let tenable = -1
  meas tran tenable when v(wl_en)=tenth rise=1 td=$&start > /dev/null
  if tenable < start | tenable > stop
    let lead_ps = -1000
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
    let tline = start
    if peak > half & dip < half
      meas tran tline when $line=half cross=last from=$&start to=$&stop > /dev/null
    end
    let lead = (tenable - tline)*1e12
    if vin < -1 | abs(vline - supply*(vin gt half)) > tenth | tline <= start
      let lead = -1000
    end
    if lead < lead_ps
      let lead_ps = lead
    end
  end
end

echo "lead_ps = $&lead_ps"
.endc
.end
