girb model noise: input-referred noise of one sense amplifier as it starts to decide
* typed by girb/stimulus.py (python3 -m girb.stimulus); do not edit by hand

vsupply vdd 0 {vdd}
xnoise rbl rblb pch_b se le dout pending vdd 0 sense_amp
cdout dout 0 20f
xload dout 0 0 vdd vdd dout_next sky130_fd_sc_hd__inv_2
vtest rbl_src 0 dc {common_mv/1000} ac 1
vtest_b rblb_src 0 dc {common_mv/1000}
rtest rbl_src rbl 50
rtest_b rblb_src rblb 50
vpch pch_src 0 {vdd}
vse se_src 0 {vdd}
vle le_src 0 0
rpch pch_src pch_b 50
rse se_src se 50
rle le_src le 50

* the sense nodes are held at vdd by noiseless fixture resistors, so that the input pair's
* differential current is read out while it is still in saturation; at the latch's own balanced
* point the pair is in triode and its noise referred to the input is many times too high
rhold xnoise.sense vdd 100 noisy=0
rhold_b xnoise.sense_b vdd 100 noisy=0

.csparam vdd_v={vdd}
.csparam f_low={f_low}
.csparam f_high={f_high}

.control
op
let balance_mv = (v(xnoise.sense) - v(xnoise.sense_b)) * 1000
let sense_drop_mv = (vdd_v - v(xnoise.sense)) * 1000
echo "balance_mv = $&balance_mv"
echo "sense_drop_mv = $&sense_drop_mv"
noise v(xnoise.sense, xnoise.sense_b) vtest dec 20 $&f_low $&f_high
setplot noise2
let noise_uv = inoise_total * 1e6
echo "noise_uv = $&noise_uv"
.endc
.end
