girb column write and read check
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

* one bit: column 0 is addressed (row 5), columns 1 to 3 are idle legs with their own cells
xcol0 wl_off wl_off wl_off wl_off wl_off wl wl_off wl_off wl_off wl_off wl_off wl_off wl_off wl_off wl_off wl_off
+ pch_b rbl rblb wbl wblb rsel_b wsel vdd 0 column
xcol1 wl_off wl_off wl_off wl_off wl_off wl wl_off wl_off wl_off wl_off wl_off wl_off wl_off wl_off wl_off wl_off
+ pch_b rbl rblb wbl wblb idle_rsel_b idle_wsel vdd 0 column
xcol2 wl_off wl_off wl_off wl_off wl_off wl wl_off wl_off wl_off wl_off wl_off wl_off wl_off wl_off wl_off wl_off
+ pch_b rbl rblb wbl wblb idle_rsel_b idle_wsel vdd 0 column
xcol3 wl_off wl_off wl_off wl_off wl_off wl wl_off wl_off wl_off wl_off wl_off wl_off wl_off wl_off wl_off wl_off
+ pch_b rbl rblb wbl wblb idle_rsel_b idle_wsel vdd 0 column
xwrite din wen wbl wblb vdd 0 write_driver
xsense rbl rblb pch_b se le dout vdd 0 sense_amp

* dout load
cdout dout 0 20f
xload dout 0 0 vdd vdd dout_load sky130_fd_sc_hd__inv_2

vsupply vdd 0 {vdd}

* bench timing: edges at first + k*period, write 1, read, write 0, read
* every control stands in for the control block and the decoders, through 50 ohm with 150 ps edges
.param period=20e-9 first=1e-9 ramp=0.1875e-9
vpch pch_src 0 pulse(0 {vdd} {first+0.3e-9-ramp/2} {ramp} {ramp} {10.3e-9-ramp} {period})
vwl wl_src 0 pulse(0 {vdd} {first+0.8e-9-ramp/2} {ramp} {ramp} {9.5e-9-ramp} {period})
vwen wen_src 0 pulse(0 {vdd} {first+0.8e-9-ramp/2} {ramp} {ramp} {9.5e-9-ramp} {2*period})
vwsel wsel_src 0 pulse(0 {vdd} {first+0.8e-9-ramp/2} {ramp} {ramp} {9.5e-9-ramp} {2*period})
vrsel rsel_src 0 pulse({vdd} 0 {first+period+0.6e-9-ramp/2} {ramp} {ramp} {9.7e-9-ramp} {2*period})
vse se_src 0 pulse(0 {vdd} {first+period+1.3e-9-ramp/2} {ramp} {ramp} {9.4e-9-ramp} {2*period})
vle le_src 0 pulse(0 {vdd} {first+period+1.5e-9-ramp/2} {ramp} {ramp} {8.8e-9-ramp} {2*period})
vdin din_src 0 pwl(0 {vdd} {first+period+0.15e-9} {vdd} {first+period+0.15e-9+ramp} 0)
vwl_off wl_off_src 0 0
vidle_rsel idle_rsel_src 0 {vdd}
vidle_wsel idle_wsel_src 0 0
rpch pch_src pch_b 50
rwl wl_src wl 50
rwen wen_src wen 50
rwsel wsel_src wsel 50
rrsel rsel_src rsel_b 50
rse se_src se 50
rle le_src le 50
rdin din_src din 50
rwl_off wl_off_src wl_off 50
ridle_rsel idle_rsel_src idle_rsel_b 50
ridle_wsel idle_wsel_src idle_wsel 50

* presets: cell q = (row + column + 1) mod 2, lines precharged, dout opposite to the first read
.ic v(xsense.hold)=0 v(xsense.hold_b)={vdd} v(xsense.sense)={vdd} v(xsense.sense_b)={vdd}
.ic v(rbl)={vdd} v(rblb)={vdd} v(wbl)={vdd} v(wblb)={vdd}
.ic v(xcol0.bl)={vdd} v(xcol0.blb)={vdd} v(xcol1.bl)={vdd} v(xcol1.blb)={vdd}
.ic v(xcol2.bl)={vdd} v(xcol2.blb)={vdd} v(xcol3.bl)={vdd} v(xcol3.blb)={vdd}
.ic
+ v(xcol0.xcell0.q)={vdd} v(xcol0.xcell0.qb)=0 v(xcol0.xcell1.q)=0 v(xcol0.xcell1.qb)={vdd}
+ v(xcol0.xcell2.q)={vdd} v(xcol0.xcell2.qb)=0 v(xcol0.xcell3.q)=0 v(xcol0.xcell3.qb)={vdd}
+ v(xcol0.xcell4.q)={vdd} v(xcol0.xcell4.qb)=0 v(xcol0.xcell5.q)=0 v(xcol0.xcell5.qb)={vdd}
+ v(xcol0.xcell6.q)={vdd} v(xcol0.xcell6.qb)=0 v(xcol0.xcell7.q)=0 v(xcol0.xcell7.qb)={vdd}
+ v(xcol0.xcell8.q)={vdd} v(xcol0.xcell8.qb)=0 v(xcol0.xcell9.q)=0 v(xcol0.xcell9.qb)={vdd}
+ v(xcol0.xcell10.q)={vdd} v(xcol0.xcell10.qb)=0 v(xcol0.xcell11.q)=0 v(xcol0.xcell11.qb)={vdd}
+ v(xcol0.xcell12.q)={vdd} v(xcol0.xcell12.qb)=0 v(xcol0.xcell13.q)=0 v(xcol0.xcell13.qb)={vdd}
+ v(xcol0.xcell14.q)={vdd} v(xcol0.xcell14.qb)=0 v(xcol0.xcell15.q)=0 v(xcol0.xcell15.qb)={vdd}
.ic
+ v(xcol1.xcell0.q)=0 v(xcol1.xcell0.qb)={vdd} v(xcol1.xcell1.q)={vdd} v(xcol1.xcell1.qb)=0
+ v(xcol1.xcell2.q)=0 v(xcol1.xcell2.qb)={vdd} v(xcol1.xcell3.q)={vdd} v(xcol1.xcell3.qb)=0
+ v(xcol1.xcell4.q)=0 v(xcol1.xcell4.qb)={vdd} v(xcol1.xcell5.q)={vdd} v(xcol1.xcell5.qb)=0
+ v(xcol1.xcell6.q)=0 v(xcol1.xcell6.qb)={vdd} v(xcol1.xcell7.q)={vdd} v(xcol1.xcell7.qb)=0
+ v(xcol1.xcell8.q)=0 v(xcol1.xcell8.qb)={vdd} v(xcol1.xcell9.q)={vdd} v(xcol1.xcell9.qb)=0
+ v(xcol1.xcell10.q)=0 v(xcol1.xcell10.qb)={vdd} v(xcol1.xcell11.q)={vdd} v(xcol1.xcell11.qb)=0
+ v(xcol1.xcell12.q)=0 v(xcol1.xcell12.qb)={vdd} v(xcol1.xcell13.q)={vdd} v(xcol1.xcell13.qb)=0
+ v(xcol1.xcell14.q)=0 v(xcol1.xcell14.qb)={vdd} v(xcol1.xcell15.q)={vdd} v(xcol1.xcell15.qb)=0
.ic
+ v(xcol2.xcell0.q)={vdd} v(xcol2.xcell0.qb)=0 v(xcol2.xcell1.q)=0 v(xcol2.xcell1.qb)={vdd}
+ v(xcol2.xcell2.q)={vdd} v(xcol2.xcell2.qb)=0 v(xcol2.xcell3.q)=0 v(xcol2.xcell3.qb)={vdd}
+ v(xcol2.xcell4.q)={vdd} v(xcol2.xcell4.qb)=0 v(xcol2.xcell5.q)=0 v(xcol2.xcell5.qb)={vdd}
+ v(xcol2.xcell6.q)={vdd} v(xcol2.xcell6.qb)=0 v(xcol2.xcell7.q)=0 v(xcol2.xcell7.qb)={vdd}
+ v(xcol2.xcell8.q)={vdd} v(xcol2.xcell8.qb)=0 v(xcol2.xcell9.q)=0 v(xcol2.xcell9.qb)={vdd}
+ v(xcol2.xcell10.q)={vdd} v(xcol2.xcell10.qb)=0 v(xcol2.xcell11.q)=0 v(xcol2.xcell11.qb)={vdd}
+ v(xcol2.xcell12.q)={vdd} v(xcol2.xcell12.qb)=0 v(xcol2.xcell13.q)=0 v(xcol2.xcell13.qb)={vdd}
+ v(xcol2.xcell14.q)={vdd} v(xcol2.xcell14.qb)=0 v(xcol2.xcell15.q)=0 v(xcol2.xcell15.qb)={vdd}
.ic
+ v(xcol3.xcell0.q)=0 v(xcol3.xcell0.qb)={vdd} v(xcol3.xcell1.q)={vdd} v(xcol3.xcell1.qb)=0
+ v(xcol3.xcell2.q)=0 v(xcol3.xcell2.qb)={vdd} v(xcol3.xcell3.q)={vdd} v(xcol3.xcell3.qb)=0
+ v(xcol3.xcell4.q)=0 v(xcol3.xcell4.qb)={vdd} v(xcol3.xcell5.q)={vdd} v(xcol3.xcell5.qb)=0
+ v(xcol3.xcell6.q)=0 v(xcol3.xcell6.qb)={vdd} v(xcol3.xcell7.q)={vdd} v(xcol3.xcell7.qb)=0
+ v(xcol3.xcell8.q)=0 v(xcol3.xcell8.qb)={vdd} v(xcol3.xcell9.q)={vdd} v(xcol3.xcell9.qb)=0
+ v(xcol3.xcell10.q)=0 v(xcol3.xcell10.qb)={vdd} v(xcol3.xcell11.q)={vdd} v(xcol3.xcell11.qb)=0
+ v(xcol3.xcell12.q)=0 v(xcol3.xcell12.qb)={vdd} v(xcol3.xcell13.q)={vdd} v(xcol3.xcell13.qb)=0
+ v(xcol3.xcell14.q)=0 v(xcol3.xcell14.qb)={vdd} v(xcol3.xcell15.q)={vdd} v(xcol3.xcell15.qb)=0

.csparam vdd_v={vdd}
.csparam half={vdd/2}
.csparam settled={vdd-0.01}
.csparam first_s={first}
.csparam period_s={period}
* keep the 50 ps step limit: without it ngspice stops with a too small timestep where le falls
.tran 5p 81.2n 0 50p

.control
set num_threads=1
save v(wl) v(se) v(dout) v(rbl) v(rblb) v(xcol0.xcell5.q) v(xcol0.xcell5.qb)
+ v(xcol0.bl) v(xcol0.blb) v(xcol1.bl) v(xcol1.blb) v(xcol2.bl) v(xcol2.blb) v(xcol3.bl) v(xcol3.blb)
+ v(xsense.hold) v(xsense.hold_b) v(pch_b)
foreach col 0 1 2 3
  foreach row 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
    save v(xcol{$col}.xcell{$row}.q) v(xcol{$col}.xcell{$row}.qb)
  end
end
run

* presets near a rail before the first edge, and unchanged at the end
let t_start = first_s/2
let t_end = first_s + 4*period_s
let bad_presets = 0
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
foreach node hold hold_b
  meas tran preset find v(xsense.{$node}) at=$&t_start
  if (abs(preset) gt 0.1) & (abs(preset - vdd_v) gt 0.1)
    let bad_presets = bad_presets + 1
  end
end
echo "bad_presets = $&bad_presets"

* write time, wordline 50 % to cell nodes crossing
meas tran wl_write1 when v(wl)=half rise=1
meas tran wl_write0 when v(wl)=half rise=3
meas tran flip_write1 when v(xcol0.xcell5.q)=v(xcol0.xcell5.qb) rise=1
meas tran flip_write0 when v(xcol0.xcell5.q)=v(xcol0.xcell5.qb) fall=1
let write1_ns = (flip_write1 - wl_write1)*1e9
let write0_ns = (flip_write0 - wl_write0)*1e9
let write_ns = write1_ns
if write0_ns gt write_ns
  let write_ns = write0_ns
end
echo "write1_ns = $&write1_ns"
echo "write0_ns = $&write0_ns"
echo "write_ns = $&write_ns"

* split at the sense lines at the se edge
meas tran rbl_read1 find v(rbl) when v(se)=half rise=1
meas tran rblb_read1 find v(rblb) when v(se)=half rise=1
meas tran rbl_read0 find v(rbl) when v(se)=half rise=2
meas tran rblb_read0 find v(rblb) when v(se)=half rise=2
let split1_mv = (rbl_read1 - rblb_read1)*1000
let split0_mv = (rblb_read0 - rbl_read0)*1000
let split_mv = split1_mv
if split0_mv lt split_mv
  let split_mv = split0_mv
end
echo "split1_mv = $&split1_mv"
echo "split0_mv = $&split0_mv"
echo "split_mv = $&split_mv"

* dout of each read, and clock-to-dout from the rising edge
let t_read1 = first_s + period_s + 9e-9
let t_read0 = first_s + 3*period_s + 9e-9
meas tran dout_read1 find v(dout) at=$&t_read1
meas tran dout_read0 find v(dout) at=$&t_read0
meas tran dout_rise when v(dout)=half rise=1
meas tran dout_fall when v(dout)=half fall=1
let dout1_ns = (dout_rise - first_s - period_s)*1e9
let dout0_ns = (dout_fall - first_s - 3*period_s)*1e9
echo "dout1_ns = $&dout1_ns"
echo "dout0_ns = $&dout0_ns"

* bitline and sense line precharge error at the end of each low phase
let precharge_mv = 0
foreach cycle 1 2 3 4
  let t_edge = first_s + $cycle*period_s
  foreach line xcol0.bl xcol0.blb xcol1.bl xcol1.blb xcol2.bl xcol2.blb xcol3.bl xcol3.blb rbl rblb
    meas tran line_end find v({$line}) at=$&t_edge
    let error_mv = (vdd_v - line_end)*1000
    if error_mv gt precharge_mv
      let precharge_mv = error_mv
    end
  end
end
echo "precharge_mv = $&precharge_mv"

* restore time of the written bitline, precharge on (pch_b 50 %) to within 10 mV of vdd
let t_low1 = first_s + 10e-9
let t_low0 = first_s + 2*period_s + 10e-9
meas tran pch_on1 when v(pch_b)=half fall=1
meas tran pch_on0 when v(pch_b)=half fall=3
meas tran restored1 when v(xcol0.blb)=settled rise=1 td=$&t_low1
meas tran restored0 when v(xcol0.bl)=settled rise=1 td=$&t_low0
let restore1_ns = (restored1 - pch_on1)*1e9
let restore0_ns = (restored0 - pch_on0)*1e9
let restore_ns = restore1_ns
if restore0_ns gt restore_ns
  let restore_ns = restore0_ns
end
echo "restore_ns = $&restore_ns"

let ok = 0
if (bad_presets eq 0) & (dout_read1 gt vdd_v - 0.1) & (dout_read0 lt 0.1) & (split_mv gt 0)
  let ok = 1
end
echo "ok = $&ok"
.endc
