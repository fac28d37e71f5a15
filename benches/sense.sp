girb sense margin sample: split at the se edge and offset of a second sense amplifier
.include ../circuits/bitcell.sp

.subckt column wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15
+ pch_b rbl rblb wbl wblb rsel_b wsel vdd vss
xcell0 bl blb wl0 vdd vss bitcell
xcell1 bl blb wl1 vdd vss bitcell
xcell2 bl blb wl2 vdd vss bitcell
xcell3 bl blb wl3 vdd vss bitcell
xcell4 bl blb wl4 vdd vss bitcell
xcell5 bl blb wl5 vdd vss bitcell
xcell6 bl blb wl6 vdd vss bitcell
xcell7 bl blb wl7 vdd vss bitcell
xcell8 bl blb wl8 vdd vss bitcell
xcell9 bl blb wl9 vdd vss bitcell
xcell10 bl blb wl10 vdd vss bitcell
xcell11 bl blb wl11 vdd vss bitcell
xcell12 bl blb wl12 vdd vss bitcell
xcell13 bl blb wl13 vdd vss bitcell
xcell14 bl blb wl14 vdd vss bitcell
xcell15 bl blb wl15 vdd vss bitcell
xprecharge bl blb pch_b vdd precharge
xmux bl blb rbl rblb wbl wblb rsel_b wsel vdd vss colmux
.ends

* read of row 5 at mux position 0, whose cell holds a 1; columns 1 to 3 are idle legs with their own cells
xcol0 wl_off wl_off wl_off wl_off wl_off wl wl_off wl_off wl_off wl_off wl_off wl_off wl_off wl_off wl_off wl_off
+ pch_b rbl rblb wbl wblb rsel_b wsel_off vdd 0 column
xcol1 wl_off wl_off wl_off wl_off wl_off wl wl_off wl_off wl_off wl_off wl_off wl_off wl_off wl_off wl_off wl_off
+ pch_b rbl rblb wbl wblb idle_rsel_b wsel_off vdd 0 column
xcol2 wl_off wl_off wl_off wl_off wl_off wl wl_off wl_off wl_off wl_off wl_off wl_off wl_off wl_off wl_off wl_off
+ pch_b rbl rblb wbl wblb idle_rsel_b wsel_off vdd 0 column
xcol3 wl_off wl_off wl_off wl_off wl_off wl wl_off wl_off wl_off wl_off wl_off wl_off wl_off wl_off wl_off wl_off
+ pch_b rbl rblb wbl wblb idle_rsel_b wsel_off vdd 0 column
xwrite din wen wbl wblb vdd 0 write_driver
xsense rbl rblb pch_b se le dout vdd 0 sense_amp
cdout dout 0 20f
xload dout 0 0 vdd vdd dout_load sky130_fd_sc_hd__inv_2

* second amplifier, inputs set by the search to the read's common mode plus and minus half the difference
xoffset rbl_test rblb_test pch_test se_test le_test dout_test vdd 0 sense_amp
cdout_test dout_test 0 20f
xload_test dout_test 0 0 vdd vdd dout_test_load sky130_fd_sc_hd__inv_2
vtest rbl_test_src 0 {vdd}
vtest_b rblb_test_src 0 {vdd}
rtest rbl_test_src rbl_test 50
rtest_b rblb_test_src rblb_test 50

* its own controls, with the read's edges but earlier, to keep each step of the search short
vpch_test pch_test_src 0 pwl(0 0 {0.3e-9-ramp/2} 0 {0.3e-9+ramp/2} {vdd})
vse_test se_test_src 0 pwl(0 0 {0.6e-9-ramp/2} 0 {0.6e-9+ramp/2} {vdd})
vle_test le_test_src 0 pwl(0 0 {0.8e-9-ramp/2} 0 {0.8e-9+ramp/2} {vdd})
rpch_test pch_test_src pch_test 50
rse_test se_test_src se_test 50
rle_test le_test_src le_test 50

vsupply vdd 0 {vdd}

* bench timing: one read cycle from the edge at first
* these sources stand in for the control block and one row driver, through 50 ohm with 150 ps edges
.param first=1e-9 ramp=0.1875e-9
vpch pch_src 0 pwl(0 0 {first+0.3e-9-ramp/2} 0 {first+0.3e-9+ramp/2} {vdd})
vwl wl_src 0 pwl(0 0 {first+0.8e-9-ramp/2} 0 {first+0.8e-9+ramp/2} {vdd})
vrsel rsel_src 0 pwl(0 {vdd} {first+0.6e-9-ramp/2} {vdd} {first+0.6e-9+ramp/2} 0)
vse se_src 0 pwl(0 0 {first+1.3e-9-ramp/2} 0 {first+1.3e-9+ramp/2} {vdd})
vle le_src 0 pwl(0 0 {first+1.5e-9-ramp/2} 0 {first+1.5e-9+ramp/2} {vdd})
rpch pch_src pch_b 50
rwl wl_src wl 50
rrsel rsel_src rsel_b 50
rse se_src se 50
rle le_src le 50

* idle controls
vwl_off wl_off_src 0 0
vidle_rsel idle_rsel_src 0 {vdd}
vwsel_off wsel_off_src 0 0
vwen wen_src 0 0
vdin din_src 0 0
rwl_off wl_off_src wl_off 50
ridle_rsel idle_rsel_src idle_rsel_b 50
rwsel_off wsel_off_src wsel_off 50
rwen wen_src wen 50
rdin din_src din 50

* presets: cell q = (row + column) mod 2, lines precharged, both douts low
.ic v(xsense.hold)=0 v(xsense.hold_b)={vdd} v(xsense.sense)={vdd} v(xsense.sense_b)={vdd}
.ic v(xoffset.hold)=0 v(xoffset.hold_b)={vdd} v(xoffset.sense)={vdd} v(xoffset.sense_b)={vdd}
.ic v(rbl)={vdd} v(rblb)={vdd} v(wbl)={vdd} v(wblb)={vdd}
.ic v(xcol0.bl)={vdd} v(xcol0.blb)={vdd} v(xcol1.bl)={vdd} v(xcol1.blb)={vdd}
.ic v(xcol2.bl)={vdd} v(xcol2.blb)={vdd} v(xcol3.bl)={vdd} v(xcol3.blb)={vdd}
.ic
+ v(xcol0.xcell0.q)=0 v(xcol0.xcell0.qb)={vdd} v(xcol0.xcell1.q)={vdd} v(xcol0.xcell1.qb)=0
+ v(xcol0.xcell2.q)=0 v(xcol0.xcell2.qb)={vdd} v(xcol0.xcell3.q)={vdd} v(xcol0.xcell3.qb)=0
+ v(xcol0.xcell4.q)=0 v(xcol0.xcell4.qb)={vdd} v(xcol0.xcell5.q)={vdd} v(xcol0.xcell5.qb)=0
+ v(xcol0.xcell6.q)=0 v(xcol0.xcell6.qb)={vdd} v(xcol0.xcell7.q)={vdd} v(xcol0.xcell7.qb)=0
+ v(xcol0.xcell8.q)=0 v(xcol0.xcell8.qb)={vdd} v(xcol0.xcell9.q)={vdd} v(xcol0.xcell9.qb)=0
+ v(xcol0.xcell10.q)=0 v(xcol0.xcell10.qb)={vdd} v(xcol0.xcell11.q)={vdd} v(xcol0.xcell11.qb)=0
+ v(xcol0.xcell12.q)=0 v(xcol0.xcell12.qb)={vdd} v(xcol0.xcell13.q)={vdd} v(xcol0.xcell13.qb)=0
+ v(xcol0.xcell14.q)=0 v(xcol0.xcell14.qb)={vdd} v(xcol0.xcell15.q)={vdd} v(xcol0.xcell15.qb)=0
.ic
+ v(xcol1.xcell0.q)={vdd} v(xcol1.xcell0.qb)=0 v(xcol1.xcell1.q)=0 v(xcol1.xcell1.qb)={vdd}
+ v(xcol1.xcell2.q)={vdd} v(xcol1.xcell2.qb)=0 v(xcol1.xcell3.q)=0 v(xcol1.xcell3.qb)={vdd}
+ v(xcol1.xcell4.q)={vdd} v(xcol1.xcell4.qb)=0 v(xcol1.xcell5.q)=0 v(xcol1.xcell5.qb)={vdd}
+ v(xcol1.xcell6.q)={vdd} v(xcol1.xcell6.qb)=0 v(xcol1.xcell7.q)=0 v(xcol1.xcell7.qb)={vdd}
+ v(xcol1.xcell8.q)={vdd} v(xcol1.xcell8.qb)=0 v(xcol1.xcell9.q)=0 v(xcol1.xcell9.qb)={vdd}
+ v(xcol1.xcell10.q)={vdd} v(xcol1.xcell10.qb)=0 v(xcol1.xcell11.q)=0 v(xcol1.xcell11.qb)={vdd}
+ v(xcol1.xcell12.q)={vdd} v(xcol1.xcell12.qb)=0 v(xcol1.xcell13.q)=0 v(xcol1.xcell13.qb)={vdd}
+ v(xcol1.xcell14.q)={vdd} v(xcol1.xcell14.qb)=0 v(xcol1.xcell15.q)=0 v(xcol1.xcell15.qb)={vdd}
.ic
+ v(xcol2.xcell0.q)=0 v(xcol2.xcell0.qb)={vdd} v(xcol2.xcell1.q)={vdd} v(xcol2.xcell1.qb)=0
+ v(xcol2.xcell2.q)=0 v(xcol2.xcell2.qb)={vdd} v(xcol2.xcell3.q)={vdd} v(xcol2.xcell3.qb)=0
+ v(xcol2.xcell4.q)=0 v(xcol2.xcell4.qb)={vdd} v(xcol2.xcell5.q)={vdd} v(xcol2.xcell5.qb)=0
+ v(xcol2.xcell6.q)=0 v(xcol2.xcell6.qb)={vdd} v(xcol2.xcell7.q)={vdd} v(xcol2.xcell7.qb)=0
+ v(xcol2.xcell8.q)=0 v(xcol2.xcell8.qb)={vdd} v(xcol2.xcell9.q)={vdd} v(xcol2.xcell9.qb)=0
+ v(xcol2.xcell10.q)=0 v(xcol2.xcell10.qb)={vdd} v(xcol2.xcell11.q)={vdd} v(xcol2.xcell11.qb)=0
+ v(xcol2.xcell12.q)=0 v(xcol2.xcell12.qb)={vdd} v(xcol2.xcell13.q)={vdd} v(xcol2.xcell13.qb)=0
+ v(xcol2.xcell14.q)=0 v(xcol2.xcell14.qb)={vdd} v(xcol2.xcell15.q)={vdd} v(xcol2.xcell15.qb)=0
.ic
+ v(xcol3.xcell0.q)={vdd} v(xcol3.xcell0.qb)=0 v(xcol3.xcell1.q)=0 v(xcol3.xcell1.qb)={vdd}
+ v(xcol3.xcell2.q)={vdd} v(xcol3.xcell2.qb)=0 v(xcol3.xcell3.q)=0 v(xcol3.xcell3.qb)={vdd}
+ v(xcol3.xcell4.q)={vdd} v(xcol3.xcell4.qb)=0 v(xcol3.xcell5.q)=0 v(xcol3.xcell5.qb)={vdd}
+ v(xcol3.xcell6.q)={vdd} v(xcol3.xcell6.qb)=0 v(xcol3.xcell7.q)=0 v(xcol3.xcell7.qb)={vdd}
+ v(xcol3.xcell8.q)={vdd} v(xcol3.xcell8.qb)=0 v(xcol3.xcell9.q)=0 v(xcol3.xcell9.qb)={vdd}
+ v(xcol3.xcell10.q)={vdd} v(xcol3.xcell10.qb)=0 v(xcol3.xcell11.q)=0 v(xcol3.xcell11.qb)={vdd}
+ v(xcol3.xcell12.q)={vdd} v(xcol3.xcell12.qb)=0 v(xcol3.xcell13.q)=0 v(xcol3.xcell13.qb)={vdd}
+ v(xcol3.xcell14.q)={vdd} v(xcol3.xcell14.qb)=0 v(xcol3.xcell15.q)=0 v(xcol3.xcell15.qb)={vdd}

.csparam vdd_v={vdd}
.csparam half={vdd/2}
.csparam first_s={first}

.control
set num_threads=1
save v(rbl) v(rblb) v(se) v(dout) v(xsense.hold) v(xsense.hold_b)
+ v(xoffset.sense) v(xoffset.sense_b) v(xoffset.hold) v(xoffset.hold_b)
foreach col 0 1 2 3
  foreach row 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
    save v(xcol{$col}.xcell{$row}.q) v(xcol{$col}.xcell{$row}.qb)
  end
end

* state of the search is kept in the const plot, which every later transient can read
let t_start = 0.2e-9
let t_end = first_s + 3e-9
let t_decide = 1.4e-9
let bad_presets = 0

* real read, with the same 50 ps step limit as the column check
tran 5p 4n 0 50p
foreach col 0 1 2 3
  foreach row 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
    foreach node q qb
      meas tran preset find v(xcol{$col}.xcell{$row}.{$node}) at=$&t_start
      meas tran final find v(xcol{$col}.xcell{$row}.{$node}) at=$&t_end
      if (abs(preset) gt 0.1) & (abs(preset - vdd_v) gt 0.1)
        let bad_presets = bad_presets + 1
      end
      if abs(final - preset) gt 0.1
        let bad_presets = bad_presets + 1
      end
    end
  end
end
foreach node xsense.hold xsense.hold_b xoffset.hold xoffset.hold_b
  meas tran preset find v({$node}) at=$&t_start
  if (abs(preset) gt 0.1) & (abs(preset - vdd_v) gt 0.1)
    let bad_presets = bad_presets + 1
  end
end
meas tran rbl_se find v(rbl) when v(se)=half rise=1
meas tran rblb_se find v(rblb) when v(se)=half rise=1
meas tran dout_read find v(dout) at=$&t_end
let common_v = (rbl_se + rblb_se)/2
let read_ok = dout_read gt vdd_v - 0.1
set bad_read = "$&bad_presets"
set read_ok = "$&read_ok"
set split_v = "$&rbl_se"
set split_b = "$&rblb_se"
set common_v = "$&common_v"

* offset: bisection of the input difference over +-256 mV in 9 steps, 1 mV resolution
* alter keeps the parsed circuit, so every step sees the same mismatch draw
setplot const
let bad_presets = $bad_read
let split_v = $split_v - $split_b
let low = -0.256
let high = 0.256
let step = 0
while step lt 9
  let middle = (low + high)/2
  let level = $common_v + middle/2
  let level_b = $common_v - middle/2
  alter vtest dc = $&level
  alter vtest_b dc = $&level_b
  tran 5p 1.5n 0 50p
  let bad = 0
  foreach node xoffset.hold xoffset.hold_b
    meas tran preset find v({$node}) at=$&t_start
    if (abs(preset) gt 0.1) & (abs(preset - vdd_v) gt 0.1)
      let bad = bad + 1
    end
  end
  meas tran decided_one find v(xoffset.sense_b) at=$&t_decide
  meas tran decided_zero find v(xoffset.sense) at=$&t_decide
  let one = decided_one gt decided_zero
  set bad = "$&bad"
  set one = "$&one"
  setplot const
  let bad_presets = bad_presets + $bad
  if $one
    let high = middle
  else
    let low = middle
  end
  let step = step + 1
end

let offset_v = (low + high)/2
let split_mv = split_v*1000
let offset_mv = offset_v*1000
let common_mv = $common_v*1000
let offset_per_split = offset_v/split_v
if (bad_presets gt 0) | ($read_ok eq 0) | (split_v le 0)
  let offset_per_split = 1e6
end
echo "bad_presets = $&bad_presets"
echo "read_ok = $read_ok"
echo "common_mv = $&common_mv"
echo "split_mv = $&split_mv"
echo "offset_mv = $&offset_mv"
echo "offset_per_split = $&offset_per_split"
.endc
