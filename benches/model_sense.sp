girb model sense: decision time of one sense amplifier at a known split
* typed by girb/stimulus.py (python3 -m girb.stimulus); do not edit by hand

vsupply vdd 0 {vdd}
xsense rbl rblb pch_b se le dout pending vdd 0 sense_amp
cdout dout 0 20f
xload dout 0 0 vdd vdd dout_next sky130_fd_sc_hd__inv_2
vtest rbl_src 0 {(high_mv - (1 - read_one)*split_mv)/1000}
vtest_b rblb_src 0 {(high_mv - read_one*split_mv)/1000}
rtest rbl_src rbl 50
rtest_b rblb_src rblb 50

vpch pch_src 0 pwl(0 0 0.2062n 0 0.3937n {vdd})
vse se_src 0 pwl(0 0 {(0.6 - se_edge_ns/2)*1e-9} 0 {(0.6 + se_edge_ns/2)*1e-9} {vdd})
vle le_src 0 pwl(0 0 {(0.6 + le_delay_ns - se_edge_ns/2)*1e-9} 0 {(0.6 + le_delay_ns + se_edge_ns/2)*1e-9} {vdd})
rpch pch_src pch_b 50
rse se_src se 50
rle le_src le 50
.ic v(xsense.hold)={vdd*(1 - read_one)} v(xsense.hold_b)={vdd*read_one}

.csparam vdd_v={vdd}
.csparam half={vdd/2}
.csparam read_one={read_one}

.control
save v(se) v(dout) v(xsense.one) v(xsense.zero) v(xsense.hold) v(xsense.hold_b)
tran 5p 4n 0 20p
* the decision node and dout of the value read, with dout turned so that both rise
let decided = read_one*v(xsense.one) + (1 - read_one)*v(xsense.zero)
let undecided = (1 - read_one)*v(xsense.one) + read_one*v(xsense.zero)
let output = read_one*v(dout) + (1 - read_one)*(vdd_v - v(dout))
meas tran hold_start find v(xsense.hold) at=0.3n
meas tran hold_b_start find v(xsense.hold_b) at=0.3n
let bad_presets = (abs(hold_start - vdd_v*(1 - read_one)) gt 0.1) + (abs(hold_b_start - vdd_v*read_one) gt 0.1)
meas tran decided_peak max decided from=0.3n
meas tran undecided_peak max undecided from=0.3n
meas tran output_end find output at=3.95n
let resolved = (decided_peak gt half) * (undecided_peak lt half) * (output_end gt half)
echo "bad_presets = $&bad_presets"
echo "resolved = $&resolved"
if resolved
  meas tran se_at when v(se)=half rise=1
  meas tran decided_at when decided=half rise=1
  meas tran dout_at when output=half rise=1
  let t_sense_ns = (decided_at - se_at) * 1e9
  let t_out_ns = (dout_at - decided_at) * 1e9
  echo "t_sense_ns = $&t_sense_ns"
  echo "t_out_ns = $&t_out_ns"
end
.endc
.end
