girb column write and read check
* one bit: column 0 is addressed (row 5), columns 1 to 3 are idle legs with their own cells
xcol0 bl0 blb0 wl_off wl_off wl_off wl_off wl_off wl wl_off wl_off wl_off wl_off wl_off wl_off wl_off wl_off wl_off wl_off
+ pch_b rsel_b wsel rbl rblb wbl wblb vdd 0 column
xcol1 bl1 blb1 wl_off wl_off wl_off wl_off wl_off wl wl_off wl_off wl_off wl_off wl_off wl_off wl_off wl_off wl_off wl_off
+ pch_b idle_rsel_b idle_wsel rbl rblb wbl wblb vdd 0 column
xcol2 bl2 blb2 wl_off wl_off wl_off wl_off wl_off wl wl_off wl_off wl_off wl_off wl_off wl_off wl_off wl_off wl_off wl_off
+ pch_b idle_rsel_b idle_wsel rbl rblb wbl wblb vdd 0 column
xcol3 bl3 blb3 wl_off wl_off wl_off wl_off wl_off wl wl_off wl_off wl_off wl_off wl_off wl_off wl_off wl_off wl_off wl_off
+ pch_b idle_rsel_b idle_wsel rbl rblb wbl wblb vdd 0 column
xwrite din wen wbl wblb vdd 0 write_driver
xsense rbl rblb pch_b se le dout pending vdd 0 sense_amp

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
.ic v(bl0)={vdd} v(blb0)={vdd} v(bl1)={vdd} v(blb1)={vdd}
.ic v(bl2)={vdd} v(blb2)={vdd} v(bl3)={vdd} v(blb3)={vdd}
.ic
+ v(xcol0.q0)={vdd} v(xcol0.qb0)=0 v(xcol0.q1)=0 v(xcol0.qb1)={vdd}
+ v(xcol0.q2)={vdd} v(xcol0.qb2)=0 v(xcol0.q3)=0 v(xcol0.qb3)={vdd}
+ v(xcol0.q4)={vdd} v(xcol0.qb4)=0 v(xcol0.q5)=0 v(xcol0.qb5)={vdd}
+ v(xcol0.q6)={vdd} v(xcol0.qb6)=0 v(xcol0.q7)=0 v(xcol0.qb7)={vdd}
+ v(xcol0.q8)={vdd} v(xcol0.qb8)=0 v(xcol0.q9)=0 v(xcol0.qb9)={vdd}
+ v(xcol0.q10)={vdd} v(xcol0.qb10)=0 v(xcol0.q11)=0 v(xcol0.qb11)={vdd}
+ v(xcol0.q12)={vdd} v(xcol0.qb12)=0 v(xcol0.q13)=0 v(xcol0.qb13)={vdd}
+ v(xcol0.q14)={vdd} v(xcol0.qb14)=0 v(xcol0.q15)=0 v(xcol0.qb15)={vdd}
.ic
+ v(xcol1.q0)=0 v(xcol1.qb0)={vdd} v(xcol1.q1)={vdd} v(xcol1.qb1)=0
+ v(xcol1.q2)=0 v(xcol1.qb2)={vdd} v(xcol1.q3)={vdd} v(xcol1.qb3)=0
+ v(xcol1.q4)=0 v(xcol1.qb4)={vdd} v(xcol1.q5)={vdd} v(xcol1.qb5)=0
+ v(xcol1.q6)=0 v(xcol1.qb6)={vdd} v(xcol1.q7)={vdd} v(xcol1.qb7)=0
+ v(xcol1.q8)=0 v(xcol1.qb8)={vdd} v(xcol1.q9)={vdd} v(xcol1.qb9)=0
+ v(xcol1.q10)=0 v(xcol1.qb10)={vdd} v(xcol1.q11)={vdd} v(xcol1.qb11)=0
+ v(xcol1.q12)=0 v(xcol1.qb12)={vdd} v(xcol1.q13)={vdd} v(xcol1.qb13)=0
+ v(xcol1.q14)=0 v(xcol1.qb14)={vdd} v(xcol1.q15)={vdd} v(xcol1.qb15)=0
.ic
+ v(xcol2.q0)={vdd} v(xcol2.qb0)=0 v(xcol2.q1)=0 v(xcol2.qb1)={vdd}
+ v(xcol2.q2)={vdd} v(xcol2.qb2)=0 v(xcol2.q3)=0 v(xcol2.qb3)={vdd}
+ v(xcol2.q4)={vdd} v(xcol2.qb4)=0 v(xcol2.q5)=0 v(xcol2.qb5)={vdd}
+ v(xcol2.q6)={vdd} v(xcol2.qb6)=0 v(xcol2.q7)=0 v(xcol2.qb7)={vdd}
+ v(xcol2.q8)={vdd} v(xcol2.qb8)=0 v(xcol2.q9)=0 v(xcol2.qb9)={vdd}
+ v(xcol2.q10)={vdd} v(xcol2.qb10)=0 v(xcol2.q11)=0 v(xcol2.qb11)={vdd}
+ v(xcol2.q12)={vdd} v(xcol2.qb12)=0 v(xcol2.q13)=0 v(xcol2.qb13)={vdd}
+ v(xcol2.q14)={vdd} v(xcol2.qb14)=0 v(xcol2.q15)=0 v(xcol2.qb15)={vdd}
.ic
+ v(xcol3.q0)=0 v(xcol3.qb0)={vdd} v(xcol3.q1)={vdd} v(xcol3.qb1)=0
+ v(xcol3.q2)=0 v(xcol3.qb2)={vdd} v(xcol3.q3)={vdd} v(xcol3.qb3)=0
+ v(xcol3.q4)=0 v(xcol3.qb4)={vdd} v(xcol3.q5)={vdd} v(xcol3.qb5)=0
+ v(xcol3.q6)=0 v(xcol3.qb6)={vdd} v(xcol3.q7)={vdd} v(xcol3.qb7)=0
+ v(xcol3.q8)=0 v(xcol3.qb8)={vdd} v(xcol3.q9)={vdd} v(xcol3.qb9)=0
+ v(xcol3.q10)=0 v(xcol3.qb10)={vdd} v(xcol3.q11)={vdd} v(xcol3.qb11)=0
+ v(xcol3.q12)=0 v(xcol3.qb12)={vdd} v(xcol3.q13)={vdd} v(xcol3.qb13)=0
+ v(xcol3.q14)=0 v(xcol3.qb14)={vdd} v(xcol3.q15)={vdd} v(xcol3.qb15)=0

.csparam vdd_v={vdd}
.csparam half={vdd/2}
.csparam settled={vdd-0.01}
.csparam first_s={first}
.csparam period_s={period}
* keep the 50 ps step limit: without it ngspice stops with a too small timestep where le falls
.tran 5p 81.2n 0 50p

.control
set num_threads=1
save v(wl) v(se) v(dout) v(rbl) v(rblb) v(xcol0.q5) v(xcol0.qb5)
+ v(bl0) v(blb0) v(bl1) v(blb1) v(bl2) v(blb2) v(bl3) v(blb3)
+ v(xsense.hold) v(xsense.hold_b) v(pch_b)
foreach col 0 1 2 3
  foreach row 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
    save v(xcol{$col}.q{$row}) v(xcol{$col}.qb{$row})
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
      meas tran preset find v(xcol{$col}.{$node}{$row}) at=$&t_start
      meas tran final find v(xcol{$col}.{$node}{$row}) at=$&t_end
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
meas tran flip_write1 when v(xcol0.q5)=v(xcol0.qb5) rise=1
meas tran flip_write0 when v(xcol0.q5)=v(xcol0.qb5) fall=1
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
  foreach line bl0 blb0 bl1 blb1 bl2 blb2 bl3 blb3 rbl rblb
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
meas tran restored1 when v(blb0)=settled rise=1 td=$&t_low1
meas tran restored0 when v(bl0)=settled rise=1 td=$&t_low0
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
