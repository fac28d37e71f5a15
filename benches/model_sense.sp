girb model sense: decision time of one sense amplifier at a known split
* typed by girb/stimulus.py (python3 -m girb.stimulus); do not edit by hand

vsupply vdd 0 {vdd}
xsense rbl rblb pch_b se le dout pending vdd 0 sense_amp
cdout dout 0 20f
xload dout 0 0 vdd vdd dout_next sky130_fd_sc_hd__inv_2
vtest rbl_src 0 {high_mv/1000}
vtest_b rblb_src 0 {(high_mv - split_mv)/1000}
rtest rbl_src rbl 50
rtest_b rblb_src rblb 50

vpch pch_src 0 pwl(0 0 0.2062n 0 0.3937n {vdd})
vse se_src 0 pwl(0 0 {(0.6 - se_edge_ns/2)*1e-9} 0 {(0.6 + se_edge_ns/2)*1e-9} {vdd})
vle le_src 0 pwl(0 0 {(0.6 + le_delay_ns - se_edge_ns/2)*1e-9} 0 {(0.6 + le_delay_ns + se_edge_ns/2)*1e-9} {vdd})
rpch pch_src pch_b 50
rse se_src se 50
rle le_src le 50
.ic v(xsense.hold)=0 v(xsense.hold_b)={vdd}

.csparam vdd_v={vdd}
.csparam half={vdd/2}

.control
save v(se) v(dout) v(xsense.one) v(xsense.zero) v(xsense.hold) v(xsense.hold_b)
tran 5p 4n 0 20p
meas tran hold_start find v(xsense.hold) at=0.3n
meas tran hold_b_start find v(xsense.hold_b) at=0.3n
let bad_presets = (abs(hold_start) gt 0.1) + (abs(hold_b_start - vdd_v) gt 0.1)
meas tran one_peak max v(xsense.one) from=0.3n
meas tran zero_peak max v(xsense.zero) from=0.3n
meas tran dout_end find v(dout) at=3.95n
let resolved = (one_peak gt half) * (zero_peak lt half) * (dout_end gt half)
echo "bad_presets = $&bad_presets"
echo "resolved = $&resolved"
if resolved
  meas tran se_at when v(se)=half rise=1
  meas tran one_at when v(xsense.one)=half rise=1
  meas tran dout_at when v(dout)=half rise=1
  let t_sense_ns = (one_at - se_at) * 1e9
  let t_out_ns = (dout_at - one_at) * 1e9
  echo "t_sense_ns = $&t_sense_ns"
  echo "t_out_ns = $&t_out_ns"
end
.endc
.end
