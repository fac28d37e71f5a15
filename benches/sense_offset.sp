girb sense offset: bisection of the input difference of one sense amplifier
* typed by girb/stimulus.py (python3 -m girb.stimulus); do not edit by hand

vsupply vdd 0 {vdd}
xoffset rbl rblb pch_b se le dout pending vdd 0 sense_amp
cdout dout 0 20f
xload dout 0 0 vdd vdd dout_next sky130_fd_sc_hd__inv_2
vtest rbl_src 0 {common_mv/1000}
vtest_b rblb_src 0 {common_mv/1000}
rtest rbl_src rbl 50
rtest_b rblb_src rblb 50

* precharge off, se and le with the read's edges, compressed to keep each step short
vpch pch_src 0 pwl(0 0 0.2062n 0 0.3937n {vdd})
vse se_src 0 pwl(0 0 0.5062n 0 0.6937n {vdd})
vle le_src 0 pwl(0 0 0.7063n 0 0.8938n {vdd})
rpch pch_src pch_b 50
rse se_src se 50
rle le_src le 50
.ic v(xoffset.hold)=0 v(xoffset.hold_b)={vdd}

.csparam vdd_v={vdd}
.csparam common_v={common_mv/1000}

.control
save v(xoffset.sense) v(xoffset.sense_b) v(xoffset.hold) v(xoffset.hold_b)
setplot const
let bad_presets = 0
let low = -0.256
let high = 0.256
let step = 0
while step lt 9
  let middle = (low + high)/2
  let level = common_v + middle/2
  let level_b = common_v - middle/2
  alter vtest dc = $&level
  alter vtest_b dc = $&level_b
  tran 5p 1.5n 0 50p
  meas tran hold_start find v(xoffset.hold) at=0.2n
  meas tran hold_b_start find v(xoffset.hold_b) at=0.2n
  meas tran decided_one find v(xoffset.sense_b) at=1.4n
  meas tran decided_zero find v(xoffset.sense) at=1.4n
  set bad = "$&hold_start"
  set bad_b = "$&hold_b_start"
  let one = decided_one gt decided_zero
  set one = "$&one"
  setplot const
  let bad_presets = bad_presets + (abs($bad) gt 0.1) + (abs($bad_b - vdd_v) gt 0.1)
  if $one
    let high = middle
  else
    let low = middle
  end
  let step = step + 1
end
let offset_mv = (low + high)*500
echo "bad_presets = $&bad_presets"
echo "offset_mv = $&offset_mv"
.endc
.end
