girb input latches: every pin changes at the published hold after the clk edge

vs vdd 0 {vdd}

* slowest clk edge accepted, 10 to 90 %; the pins' 40 ps edges (10 to 90 %) are ramps of 50 ps
.param clk_edge=400e-12
.param clk_ramp={clk_edge/0.8}
.param ramp=25e-12
.param hold=0

* clock through 50 ohm, rising through 50 % at 5, 25, 45 and 65 ns
vclk clk_src 0 pulse(0 {vdd} {5e-9-clk_ramp/2} {clk_ramp} {clk_ramp} {10e-9-clk_ramp} 20e-9)
rclk clk_src clk 50

* each pin crosses half 2 ns before each edge to its presented value and at the hold after it to the
* inverse: a write (cs, we, addr 010101 from addr5 down, din 0101 from din3 down), a write of every
* inverse, a read of the first word with we rising after the edge, and a cycle with cs low and cs
* rising after the edge; every pin moves both ways after an edge
vcs cs_src 0 pwl(0 0 {3e-9-ramp} 0 {3e-9+ramp} {vdd} {5e-9+hold-ramp} {vdd} {5e-9+hold+ramp} 0 {23e-9-ramp} 0 {23e-9+ramp} {vdd} {25e-9+hold-ramp} {vdd} {25e-9+hold+ramp} 0 {43e-9-ramp} 0 {43e-9+ramp} {vdd} {45e-9+hold-ramp} {vdd} {45e-9+hold+ramp} 0 {65e-9+hold-ramp} 0 {65e-9+hold+ramp} {vdd})
rcs cs_src cs 50
vwe we_src 0 pwl(0 0 {3e-9-ramp} 0 {3e-9+ramp} {vdd} {5e-9+hold-ramp} {vdd} {5e-9+hold+ramp} 0 {23e-9-ramp} 0 {23e-9+ramp} {vdd} {25e-9+hold-ramp} {vdd} {25e-9+hold+ramp} 0 {45e-9+hold-ramp} 0 {45e-9+hold+ramp} {vdd} {65e-9+hold-ramp} {vdd} {65e-9+hold+ramp} 0)
rwe we_src we 50
vaddr0 addr0_src 0 pwl(0 {vdd} {3e-9-ramp} {vdd} {3e-9+ramp} 0 {5e-9+hold-ramp} 0 {5e-9+hold+ramp} {vdd} {25e-9+hold-ramp} {vdd} {25e-9+hold+ramp} 0 {45e-9+hold-ramp} 0 {45e-9+hold+ramp} {vdd} {65e-9+hold-ramp} {vdd} {65e-9+hold+ramp} 0)
raddr0 addr0_src addr0 50
vaddr1 addr1_src 0 pwl(0 0 {3e-9-ramp} 0 {3e-9+ramp} {vdd} {5e-9+hold-ramp} {vdd} {5e-9+hold+ramp} 0 {25e-9+hold-ramp} 0 {25e-9+hold+ramp} {vdd} {45e-9+hold-ramp} {vdd} {45e-9+hold+ramp} 0 {65e-9+hold-ramp} 0 {65e-9+hold+ramp} {vdd})
raddr1 addr1_src addr1 50
vaddr2 addr2_src 0 pwl(0 {vdd} {3e-9-ramp} {vdd} {3e-9+ramp} 0 {5e-9+hold-ramp} 0 {5e-9+hold+ramp} {vdd} {25e-9+hold-ramp} {vdd} {25e-9+hold+ramp} 0 {45e-9+hold-ramp} 0 {45e-9+hold+ramp} {vdd} {65e-9+hold-ramp} {vdd} {65e-9+hold+ramp} 0)
raddr2 addr2_src addr2 50
vaddr3 addr3_src 0 pwl(0 0 {3e-9-ramp} 0 {3e-9+ramp} {vdd} {5e-9+hold-ramp} {vdd} {5e-9+hold+ramp} 0 {25e-9+hold-ramp} 0 {25e-9+hold+ramp} {vdd} {45e-9+hold-ramp} {vdd} {45e-9+hold+ramp} 0 {65e-9+hold-ramp} 0 {65e-9+hold+ramp} {vdd})
raddr3 addr3_src addr3 50
vaddr4 addr4_src 0 pwl(0 {vdd} {3e-9-ramp} {vdd} {3e-9+ramp} 0 {5e-9+hold-ramp} 0 {5e-9+hold+ramp} {vdd} {25e-9+hold-ramp} {vdd} {25e-9+hold+ramp} 0 {45e-9+hold-ramp} 0 {45e-9+hold+ramp} {vdd} {65e-9+hold-ramp} {vdd} {65e-9+hold+ramp} 0)
raddr4 addr4_src addr4 50
vaddr5 addr5_src 0 pwl(0 0 {3e-9-ramp} 0 {3e-9+ramp} {vdd} {5e-9+hold-ramp} {vdd} {5e-9+hold+ramp} 0 {25e-9+hold-ramp} 0 {25e-9+hold+ramp} {vdd} {45e-9+hold-ramp} {vdd} {45e-9+hold+ramp} 0 {65e-9+hold-ramp} 0 {65e-9+hold+ramp} {vdd})
raddr5 addr5_src addr5 50
vdin0 din0_src 0 pwl(0 0 {3e-9-ramp} 0 {3e-9+ramp} {vdd} {5e-9+hold-ramp} {vdd} {5e-9+hold+ramp} 0 {25e-9+hold-ramp} 0 {25e-9+hold+ramp} {vdd} {45e-9+hold-ramp} {vdd} {45e-9+hold+ramp} 0 {65e-9+hold-ramp} 0 {65e-9+hold+ramp} {vdd})
rdin0 din0_src din0 50
vdin1 din1_src 0 pwl(0 {vdd} {3e-9-ramp} {vdd} {3e-9+ramp} 0 {5e-9+hold-ramp} 0 {5e-9+hold+ramp} {vdd} {25e-9+hold-ramp} {vdd} {25e-9+hold+ramp} 0 {45e-9+hold-ramp} 0 {45e-9+hold+ramp} {vdd} {65e-9+hold-ramp} {vdd} {65e-9+hold+ramp} 0)
rdin1 din1_src din1 50
vdin2 din2_src 0 pwl(0 0 {3e-9-ramp} 0 {3e-9+ramp} {vdd} {5e-9+hold-ramp} {vdd} {5e-9+hold+ramp} 0 {25e-9+hold-ramp} 0 {25e-9+hold+ramp} {vdd} {45e-9+hold-ramp} {vdd} {45e-9+hold+ramp} 0 {65e-9+hold-ramp} 0 {65e-9+hold+ramp} {vdd})
rdin2 din2_src din2 50
vdin3 din3_src 0 pwl(0 {vdd} {3e-9-ramp} {vdd} {3e-9+ramp} 0 {5e-9+hold-ramp} 0 {5e-9+hold+ramp} {vdd} {25e-9+hold-ramp} {vdd} {25e-9+hold+ramp} 0 {45e-9+hold-ramp} 0 {45e-9+hold+ramp} {vdd} {65e-9+hold-ramp} {vdd} {65e-9+hold+ramp} 0)
rdin3 din3_src din3 50

* no read decides here, so every completion line stays high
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

* latches transparent on the inverse of the first inputs, as the pins start, and second stages the same
.ic v(xdut.xcs.q)=0 v(xdut.xcs.qb)={vdd}
.ic v(xdut.xwe.q)=0 v(xdut.xwe.qb)={vdd} v(xdut.xwe.hold)=0 v(xdut.xwe.hold_b)={vdd}
.ic v(xdut.xaddr0.q)={vdd} v(xdut.xaddr0.qb)=0 v(xdut.xaddr0.hold)={vdd} v(xdut.xaddr0.hold_b)=0
.ic v(xdut.xaddr1.q)=0 v(xdut.xaddr1.qb)={vdd} v(xdut.xaddr1.hold)=0 v(xdut.xaddr1.hold_b)={vdd}
.ic v(xdut.xaddr2.q)={vdd} v(xdut.xaddr2.qb)=0 v(xdut.xaddr2.hold)={vdd} v(xdut.xaddr2.hold_b)=0
.ic v(xdut.xaddr3.q)=0 v(xdut.xaddr3.qb)={vdd} v(xdut.xaddr3.hold)=0 v(xdut.xaddr3.hold_b)={vdd}
.ic v(xdut.xaddr4.q)={vdd} v(xdut.xaddr4.qb)=0 v(xdut.xaddr4.hold)={vdd} v(xdut.xaddr4.hold_b)=0
.ic v(xdut.xaddr5.q)=0 v(xdut.xaddr5.qb)={vdd} v(xdut.xaddr5.hold)=0 v(xdut.xaddr5.hold_b)={vdd}
.ic v(xdut.xdin0.q)=0 v(xdut.xdin0.qb)={vdd} v(xdut.xdin0.hold)=0 v(xdut.xdin0.hold_b)={vdd}
.ic v(xdut.xdin1.q)={vdd} v(xdut.xdin1.qb)=0 v(xdut.xdin1.hold)={vdd} v(xdut.xdin1.hold_b)=0
.ic v(xdut.xdin2.q)=0 v(xdut.xdin2.qb)={vdd} v(xdut.xdin2.hold)=0 v(xdut.xdin2.hold_b)={vdd}
.ic v(xdut.xdin3.q)={vdd} v(xdut.xdin3.qb)=0 v(xdut.xdin3.hold)={vdd} v(xdut.xdin3.hold_b)=0
.ic v(xdut.write)=0 v(xdut.write_b)={vdd}

.save v(vdd) v(clk) v(cs) v(we) v(addr0) v(addr1) v(addr2) v(addr3) v(addr4) v(addr5)
.save v(din0) v(din1) v(din2) v(din3) v(wl_en) v(pch_b) v(wen) v(wr_en)
.save v(xdut.xcs.q) v(xdut.xwe.q) v(xdut.xaddr0.q) v(xdut.xaddr1.q) v(xdut.xaddr2.q)
.save v(xdut.xaddr3.q) v(xdut.xaddr4.q) v(xdut.xaddr5.q) v(xdut.xdin0.q) v(xdut.xdin1.q)
.save v(xdut.xdin2.q) v(xdut.xdin3.q) v(xdut.write)
.save v(xdut.xcs.qb) v(xdut.xwe.qb) v(xdut.xaddr0.qb) v(xdut.xaddr1.qb) v(xdut.xaddr2.qb)
.save v(xdut.xaddr3.qb) v(xdut.xaddr4.qb) v(xdut.xaddr5.qb) v(xdut.xdin0.qb) v(xdut.xdin1.qb)
.save v(xdut.xdin2.qb) v(xdut.xdin3.qb) v(xdut.write_b)
.save v(xdut.we_l) v(xdut.we_lb) v(a0) v(a1) v(a2) v(a3) v(a4) v(a5)
.save v(a0_b) v(a1_b) v(a2_b) v(a3_b) v(a4_b) v(a5_b) v(d0) v(d1) v(d2) v(d3)

.option minbreak=1e-14
.tran 5p 71n 0 20p

.control
set num_threads=1
run

meas tran supply find v(vdd) at=1e-9 > /dev/null
let half = supply/2
let tenth = supply*0.1

* storage nodes of the latches, the we sample as write
set latches = ( cs we addr0 addr1 addr2 addr3 addr4 addr5 din0 din1 din2 din3 write )
foreach name cs we addr0 addr1 addr2 addr3 addr4 addr5 din0 din1 din2 din3
  let q_{$name} = v(xdut.x{$name}.q)
  let qb_{$name} = v(xdut.x{$name}.qb)
  let pin_{$name} = v($name)
end
let q_write = v(xdut.write)
let qb_write = v(xdut.write_b)
let pin_write = v(we)

* second-stage lines and the pins they follow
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

* every storage node near its preset rail before the first inputs arrive
let preset_ok = 1
foreach name $latches
  let vq = -10
  let vqb = -10
  meas tran vq find q_$name at=2.5e-9 > /dev/null
  meas tran vqb find qb_$name at=2.5e-9 > /dev/null
  if abs(vq - half) < half - 0.1 | abs(vq - half) > half + 0.1
    let preset_ok = 0
  end
  if abs(vqb - half) < half - 0.1 | abs(vqb - half) > half + 0.1
    let preset_ok = 0
  end
end

* the storage nodes against the value presented before each edge: the least of q - qb (or qb - q)
* from just before the edge to 2 ns after it, and q on its rail at 2 and 5 ns
let hold_ok = 1
let latch_margin_mv = 1e6
* the least time from clk to a pin at half, the hold that the bench applies at the pins
let applied_hold_ps = 1e6
foreach edge 5e-9 25e-9 45e-9 65e-9
  let before = $edge - 0.2e-9
  let start = $edge - 0.1e-9
  let stop = $edge + 2e-9
  let late = $edge + 5e-9
  let from = $edge - 0.5e-9
  let tclk = -1
  meas tran tclk when v(clk)=half rise=1 td=$&from > /dev/null
  if tclk < from
    let preset_ok = 0
  end
  foreach name $latches
    let vin = -10
    let vstop = -10
    let vlate = -10
    let tpin = -1
    meas tran vin find pin_$name at=$&before > /dev/null
    meas tran vstop find q_$name at=$&stop > /dev/null
    meas tran vlate find q_$name at=$&late > /dev/null
    meas tran tpin when pin_$name=half cross=1 td=$&from > /dev/null
    let want = supply*(vin gt half)
    if abs(vstop - want) > tenth | abs(vlate - want) > tenth | vin < -1 | tpin < from
      let hold_ok = 0
    end
    let split = (q_$name - qb_$name)*(2*(vin gt half) - 1)
    let least = -10
    meas tran least min split from=$&start to=$&stop > /dev/null
    if least*1000 < latch_margin_mv
      let latch_margin_mv = least*1000
    end
    if (tpin - tclk)*1e12 < applied_hold_ps
      let applied_hold_ps = (tpin - tclk)*1e12
    end
  end

  * second stages 3 ns after the edge: the we and address lines take the pins in the three accesses,
  * the data lines in the two writes, and every other line keeps its value from before the edge
  let check = $edge + 3e-9
  set taken = ( we_l we_lb a0 a1 a2 a3 a4 a5 a0_b a1_b a2_b a3_b a4_b a5_b )
  set kept = ( d0 d1 d2 d3 )
  if $edge < 40e-9
    set taken = ( $taken d0 d1 d2 d3 )
    set kept = ( )
  end
  if $edge > 60e-9
    set kept = ( $taken $kept )
    set taken = ( )
  end
  foreach line $taken
    let vin = -10
    let vline = -10
    meas tran vin find want_$line at=$&before > /dev/null
    meas tran vline find $line at=$&check > /dev/null
    if abs(vline - supply*(vin gt half)) > tenth | vin < -1
      let hold_ok = 0
    end
  end
  foreach line $kept
    let vin = -10
    let vline = -10
    meas tran vin find $line at=$&before > /dev/null
    meas tran vline find $line at=$&check > /dev/null
    if abs(vline - supply*(vin gt half)) > tenth | vin < -1
      let hold_ok = 0
    end
  end
end

* the read starts no write, and the cycle with cs low no access
foreach node wen wr_en
  let peak = 10
  meas tran peak max v($node) from=45e-9 to=54e-9 > /dev/null
  if peak > tenth
    let hold_ok = 0
  end
end
foreach node wl_en pch_b
  let peak = 10
  meas tran peak max v($node) from=65e-9 to=71e-9 > /dev/null
  if peak > tenth
    let hold_ok = 0
  end
end

if preset_ok < 1
  let hold_ok = 0
  let latch_margin_mv = -1e6
end

echo "preset_ok = $&preset_ok"
echo "hold_ok = $&hold_ok"
echo "latch_margin_mv = $&latch_margin_mv"
echo "applied_hold_ps = $&applied_hold_ps"
.endc
.end
