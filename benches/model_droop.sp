girb model droop: leakage of the unselected cells of the read column onto the high sense line
* typed by girb/stimulus.py (python3 -m girb.stimulus); do not edit by hand

.subckt model_droop wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 pch_b rsel_b0 rsel_b1 rsel_b2 rsel_b3 wsel0 wsel1 wsel2 wsel3 d0 wen se le dout0 rbl0 rblb0 vdd_array vdd vss
xslice0 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 pch_b rsel_b0 wsel0 d0 wen se le dout0 pending0 rbl0 rblb0 wbl0 wblb0 vdd_array vdd vss slice
crbl0 rbl0 vss 2.25f
crblb0 rblb0 vss 2.25f
cwbl0 wbl0 vss 2.25f
cwblb0 wblb0 vss 2.25f
xcol1 bl1 blb1 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 pch_b rsel_b1 wsel1 rbl0 rblb0 wbl0 wblb0 vdd_array vss column
xcol2 bl2 blb2 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 pch_b rsel_b2 wsel2 rbl0 rblb0 wbl0 wblb0 vdd_array vss column
xcol3 bl3 blb3 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 pch_b rsel_b3 wsel3 rbl0 rblb0 wbl0 wblb0 vdd_array vss column
.ends

vsupply vdd 0 {vdd}
* strobes and held inputs through the source impedance
vpch_b pch_b_src 0 pwl(0 0 0.4062n 0 0.5938n {vdd})
rpch_b pch_b_src pch_b 50
vwen wen_src 0 0
rwen wen_src wen 50
vse se_src 0 0
rse se_src se 50
vle le_src 0 0
rle le_src le 50
vd0 d0_src 0 0
rd0 d0_src d0 50
vwl_off wl_off_src 0 0
rwl_off wl_off_src wl_off 50
vrsel_b0 rsel_b0_src 0 {vdd}
rrsel_b0 rsel_b0_src rsel_b0 50
vwsel0 wsel0_src 0 0
rwsel0 wsel0_src wsel0 50
vrsel_b1 rsel_b1_src 0 {vdd}
rrsel_b1 rsel_b1_src rsel_b1 50
vwsel1 wsel1_src 0 0
rwsel1 wsel1_src wsel1 50
vrsel_b2 rsel_b2_src 0 pwl(0 {vdd} 0.4062n {vdd} 0.5938n 0)
rrsel_b2 rsel_b2_src rsel_b2 50
vwsel2 wsel2_src 0 0
rwsel2 wsel2_src wsel2 50
vrsel_b3 rsel_b3_src 0 {vdd}
rrsel_b3 rsel_b3_src rsel_b3 50
vwsel3 wsel3_src 0 0
rwsel3 wsel3_src wsel3 50

xdut wl_off wl_off wl_off wl_off wl_off wl_off wl_off wl_off wl_off wl_off wl_off wl_off wl_off wl_off wl_off wl_off pch_b rsel_b0 rsel_b1 rsel_b2 rsel_b3 wsel0 wsel1 wsel2 wsel3 d0 wen se le dout0 rbl0 rblb0 vdd vdd 0 model_droop
cload0 dout0 0 20f
xload0 dout0 0 0 vdd vdd dout0_next sky130_fd_sc_hd__inv_2

.ic v(xdut.xslice0.xcol_q0)=0
.ic v(xdut.xslice0.xcol_qb0)={vdd}
.ic v(xdut.xslice0.xcol_q1)=0
.ic v(xdut.xslice0.xcol_qb1)={vdd}
.ic v(xdut.xslice0.xcol_q2)=0
.ic v(xdut.xslice0.xcol_qb2)={vdd}
.ic v(xdut.xslice0.xcol_q3)=0
.ic v(xdut.xslice0.xcol_qb3)={vdd}
.ic v(xdut.xslice0.xcol_q4)=0
.ic v(xdut.xslice0.xcol_qb4)={vdd}
.ic v(xdut.xslice0.xcol_q5)=0
.ic v(xdut.xslice0.xcol_qb5)={vdd}
.ic v(xdut.xslice0.xcol_q6)=0
.ic v(xdut.xslice0.xcol_qb6)={vdd}
.ic v(xdut.xslice0.xcol_q7)=0
.ic v(xdut.xslice0.xcol_qb7)={vdd}
.ic v(xdut.xslice0.xcol_q8)=0
.ic v(xdut.xslice0.xcol_qb8)={vdd}
.ic v(xdut.xslice0.xcol_q9)=0
.ic v(xdut.xslice0.xcol_qb9)={vdd}
.ic v(xdut.xslice0.xcol_q10)=0
.ic v(xdut.xslice0.xcol_qb10)={vdd}
.ic v(xdut.xslice0.xcol_q11)=0
.ic v(xdut.xslice0.xcol_qb11)={vdd}
.ic v(xdut.xslice0.xcol_q12)=0
.ic v(xdut.xslice0.xcol_qb12)={vdd}
.ic v(xdut.xslice0.xcol_q13)=0
.ic v(xdut.xslice0.xcol_qb13)={vdd}
.ic v(xdut.xslice0.xcol_q14)=0
.ic v(xdut.xslice0.xcol_qb14)={vdd}
.ic v(xdut.xslice0.xcol_q15)=0
.ic v(xdut.xslice0.xcol_qb15)={vdd}
.ic v(xdut.xcol1.q0)=0
.ic v(xdut.xcol1.qb0)={vdd}
.ic v(xdut.xcol1.q1)=0
.ic v(xdut.xcol1.qb1)={vdd}
.ic v(xdut.xcol1.q2)=0
.ic v(xdut.xcol1.qb2)={vdd}
.ic v(xdut.xcol1.q3)=0
.ic v(xdut.xcol1.qb3)={vdd}
.ic v(xdut.xcol1.q4)=0
.ic v(xdut.xcol1.qb4)={vdd}
.ic v(xdut.xcol1.q5)=0
.ic v(xdut.xcol1.qb5)={vdd}
.ic v(xdut.xcol1.q6)=0
.ic v(xdut.xcol1.qb6)={vdd}
.ic v(xdut.xcol1.q7)=0
.ic v(xdut.xcol1.qb7)={vdd}
.ic v(xdut.xcol1.q8)=0
.ic v(xdut.xcol1.qb8)={vdd}
.ic v(xdut.xcol1.q9)=0
.ic v(xdut.xcol1.qb9)={vdd}
.ic v(xdut.xcol1.q10)=0
.ic v(xdut.xcol1.qb10)={vdd}
.ic v(xdut.xcol1.q11)=0
.ic v(xdut.xcol1.qb11)={vdd}
.ic v(xdut.xcol1.q12)=0
.ic v(xdut.xcol1.qb12)={vdd}
.ic v(xdut.xcol1.q13)=0
.ic v(xdut.xcol1.qb13)={vdd}
.ic v(xdut.xcol1.q14)=0
.ic v(xdut.xcol1.qb14)={vdd}
.ic v(xdut.xcol1.q15)=0
.ic v(xdut.xcol1.qb15)={vdd}
.ic v(xdut.xcol2.q0)={vdd*unselected_q}
.ic v(xdut.xcol2.qb0)={vdd*(1-unselected_q)}
.ic v(xdut.xcol2.q1)={vdd*unselected_q}
.ic v(xdut.xcol2.qb1)={vdd*(1-unselected_q)}
.ic v(xdut.xcol2.q2)={vdd*unselected_q}
.ic v(xdut.xcol2.qb2)={vdd*(1-unselected_q)}
.ic v(xdut.xcol2.q3)={vdd*unselected_q}
.ic v(xdut.xcol2.qb3)={vdd*(1-unselected_q)}
.ic v(xdut.xcol2.q4)={vdd*unselected_q}
.ic v(xdut.xcol2.qb4)={vdd*(1-unselected_q)}
.ic v(xdut.xcol2.q5)={vdd}
.ic v(xdut.xcol2.qb5)=0
.ic v(xdut.xcol2.q6)={vdd*unselected_q}
.ic v(xdut.xcol2.qb6)={vdd*(1-unselected_q)}
.ic v(xdut.xcol2.q7)={vdd*unselected_q}
.ic v(xdut.xcol2.qb7)={vdd*(1-unselected_q)}
.ic v(xdut.xcol2.q8)={vdd*unselected_q}
.ic v(xdut.xcol2.qb8)={vdd*(1-unselected_q)}
.ic v(xdut.xcol2.q9)={vdd*unselected_q}
.ic v(xdut.xcol2.qb9)={vdd*(1-unselected_q)}
.ic v(xdut.xcol2.q10)={vdd*unselected_q}
.ic v(xdut.xcol2.qb10)={vdd*(1-unselected_q)}
.ic v(xdut.xcol2.q11)={vdd*unselected_q}
.ic v(xdut.xcol2.qb11)={vdd*(1-unselected_q)}
.ic v(xdut.xcol2.q12)={vdd*unselected_q}
.ic v(xdut.xcol2.qb12)={vdd*(1-unselected_q)}
.ic v(xdut.xcol2.q13)={vdd*unselected_q}
.ic v(xdut.xcol2.qb13)={vdd*(1-unselected_q)}
.ic v(xdut.xcol2.q14)={vdd*unselected_q}
.ic v(xdut.xcol2.qb14)={vdd*(1-unselected_q)}
.ic v(xdut.xcol2.q15)={vdd*unselected_q}
.ic v(xdut.xcol2.qb15)={vdd*(1-unselected_q)}
.ic v(xdut.xcol3.q0)=0
.ic v(xdut.xcol3.qb0)={vdd}
.ic v(xdut.xcol3.q1)=0
.ic v(xdut.xcol3.qb1)={vdd}
.ic v(xdut.xcol3.q2)=0
.ic v(xdut.xcol3.qb2)={vdd}
.ic v(xdut.xcol3.q3)=0
.ic v(xdut.xcol3.qb3)={vdd}
.ic v(xdut.xcol3.q4)=0
.ic v(xdut.xcol3.qb4)={vdd}
.ic v(xdut.xcol3.q5)=0
.ic v(xdut.xcol3.qb5)={vdd}
.ic v(xdut.xcol3.q6)=0
.ic v(xdut.xcol3.qb6)={vdd}
.ic v(xdut.xcol3.q7)=0
.ic v(xdut.xcol3.qb7)={vdd}
.ic v(xdut.xcol3.q8)=0
.ic v(xdut.xcol3.qb8)={vdd}
.ic v(xdut.xcol3.q9)=0
.ic v(xdut.xcol3.qb9)={vdd}
.ic v(xdut.xcol3.q10)=0
.ic v(xdut.xcol3.qb10)={vdd}
.ic v(xdut.xcol3.q11)=0
.ic v(xdut.xcol3.qb11)={vdd}
.ic v(xdut.xcol3.q12)=0
.ic v(xdut.xcol3.qb12)={vdd}
.ic v(xdut.xcol3.q13)=0
.ic v(xdut.xcol3.qb13)={vdd}
.ic v(xdut.xcol3.q14)=0
.ic v(xdut.xcol3.qb14)={vdd}
.ic v(xdut.xcol3.q15)=0
.ic v(xdut.xcol3.qb15)={vdd}
.ic v(xdut.xslice0.xsa_hold)=0
.ic v(xdut.xslice0.xsa_hold_b)={vdd}

.csparam vdd_v={vdd}

.control
save v(rbl0) v(rblb0)
save v(xdut.xslice0.xcol_q0) v(xdut.xslice0.xcol_qb0) v(xdut.xslice0.xcol_q1) v(xdut.xslice0.xcol_qb1) v(xdut.xslice0.xcol_q2) v(xdut.xslice0.xcol_qb2) v(xdut.xslice0.xcol_q3) v(xdut.xslice0.xcol_qb3)
save v(xdut.xslice0.xcol_q4) v(xdut.xslice0.xcol_qb4) v(xdut.xslice0.xcol_q5) v(xdut.xslice0.xcol_qb5) v(xdut.xslice0.xcol_q6) v(xdut.xslice0.xcol_qb6) v(xdut.xslice0.xcol_q7) v(xdut.xslice0.xcol_qb7)
save v(xdut.xslice0.xcol_q8) v(xdut.xslice0.xcol_qb8) v(xdut.xslice0.xcol_q9) v(xdut.xslice0.xcol_qb9) v(xdut.xslice0.xcol_q10) v(xdut.xslice0.xcol_qb10) v(xdut.xslice0.xcol_q11) v(xdut.xslice0.xcol_qb11)
save v(xdut.xslice0.xcol_q12) v(xdut.xslice0.xcol_qb12) v(xdut.xslice0.xcol_q13) v(xdut.xslice0.xcol_qb13) v(xdut.xslice0.xcol_q14) v(xdut.xslice0.xcol_qb14) v(xdut.xslice0.xcol_q15) v(xdut.xslice0.xcol_qb15)
save v(xdut.xcol1.q0) v(xdut.xcol1.qb0) v(xdut.xcol1.q1) v(xdut.xcol1.qb1) v(xdut.xcol1.q2) v(xdut.xcol1.qb2) v(xdut.xcol1.q3) v(xdut.xcol1.qb3)
save v(xdut.xcol1.q4) v(xdut.xcol1.qb4) v(xdut.xcol1.q5) v(xdut.xcol1.qb5) v(xdut.xcol1.q6) v(xdut.xcol1.qb6) v(xdut.xcol1.q7) v(xdut.xcol1.qb7)
save v(xdut.xcol1.q8) v(xdut.xcol1.qb8) v(xdut.xcol1.q9) v(xdut.xcol1.qb9) v(xdut.xcol1.q10) v(xdut.xcol1.qb10) v(xdut.xcol1.q11) v(xdut.xcol1.qb11)
save v(xdut.xcol1.q12) v(xdut.xcol1.qb12) v(xdut.xcol1.q13) v(xdut.xcol1.qb13) v(xdut.xcol1.q14) v(xdut.xcol1.qb14) v(xdut.xcol1.q15) v(xdut.xcol1.qb15)
save v(xdut.xcol2.q0) v(xdut.xcol2.qb0) v(xdut.xcol2.q1) v(xdut.xcol2.qb1) v(xdut.xcol2.q2) v(xdut.xcol2.qb2) v(xdut.xcol2.q3) v(xdut.xcol2.qb3)
save v(xdut.xcol2.q4) v(xdut.xcol2.qb4) v(xdut.xcol2.q5) v(xdut.xcol2.qb5) v(xdut.xcol2.q6) v(xdut.xcol2.qb6) v(xdut.xcol2.q7) v(xdut.xcol2.qb7)
save v(xdut.xcol2.q8) v(xdut.xcol2.qb8) v(xdut.xcol2.q9) v(xdut.xcol2.qb9) v(xdut.xcol2.q10) v(xdut.xcol2.qb10) v(xdut.xcol2.q11) v(xdut.xcol2.qb11)
save v(xdut.xcol2.q12) v(xdut.xcol2.qb12) v(xdut.xcol2.q13) v(xdut.xcol2.qb13) v(xdut.xcol2.q14) v(xdut.xcol2.qb14) v(xdut.xcol2.q15) v(xdut.xcol2.qb15)
save v(xdut.xcol3.q0) v(xdut.xcol3.qb0) v(xdut.xcol3.q1) v(xdut.xcol3.qb1) v(xdut.xcol3.q2) v(xdut.xcol3.qb2) v(xdut.xcol3.q3) v(xdut.xcol3.qb3)
save v(xdut.xcol3.q4) v(xdut.xcol3.qb4) v(xdut.xcol3.q5) v(xdut.xcol3.qb5) v(xdut.xcol3.q6) v(xdut.xcol3.qb6) v(xdut.xcol3.q7) v(xdut.xcol3.qb7)
save v(xdut.xcol3.q8) v(xdut.xcol3.qb8) v(xdut.xcol3.q9) v(xdut.xcol3.qb9) v(xdut.xcol3.q10) v(xdut.xcol3.qb10) v(xdut.xcol3.q11) v(xdut.xcol3.qb11)
save v(xdut.xcol3.q12) v(xdut.xcol3.qb12) v(xdut.xcol3.q13) v(xdut.xcol3.qb13) v(xdut.xcol3.q14) v(xdut.xcol3.qb14) v(xdut.xcol3.q15) v(xdut.xcol3.qb15)
save v(xdut.xslice0.xsa_hold) v(xdut.xslice0.xsa_hold_b)
tran 25p 22n 0 50p
let bad_presets = 0
meas tran level find v(xdut.xslice0.xcol_q0) at=0.25n
let bad_presets = bad_presets + (abs(level) gt 0.1) * (abs(level - vdd_v) gt 0.1)
meas tran level find v(xdut.xslice0.xcol_qb0) at=0.25n
let bad_presets = bad_presets + (abs(level) gt 0.1) * (abs(level - vdd_v) gt 0.1)
meas tran level find v(xdut.xslice0.xcol_q1) at=0.25n
let bad_presets = bad_presets + (abs(level) gt 0.1) * (abs(level - vdd_v) gt 0.1)
meas tran level find v(xdut.xslice0.xcol_qb1) at=0.25n
let bad_presets = bad_presets + (abs(level) gt 0.1) * (abs(level - vdd_v) gt 0.1)
meas tran level find v(xdut.xslice0.xcol_q2) at=0.25n
let bad_presets = bad_presets + (abs(level) gt 0.1) * (abs(level - vdd_v) gt 0.1)
meas tran level find v(xdut.xslice0.xcol_qb2) at=0.25n
let bad_presets = bad_presets + (abs(level) gt 0.1) * (abs(level - vdd_v) gt 0.1)
meas tran level find v(xdut.xslice0.xcol_q3) at=0.25n
let bad_presets = bad_presets + (abs(level) gt 0.1) * (abs(level - vdd_v) gt 0.1)
meas tran level find v(xdut.xslice0.xcol_qb3) at=0.25n
let bad_presets = bad_presets + (abs(level) gt 0.1) * (abs(level - vdd_v) gt 0.1)
meas tran level find v(xdut.xslice0.xcol_q4) at=0.25n
let bad_presets = bad_presets + (abs(level) gt 0.1) * (abs(level - vdd_v) gt 0.1)
meas tran level find v(xdut.xslice0.xcol_qb4) at=0.25n
let bad_presets = bad_presets + (abs(level) gt 0.1) * (abs(level - vdd_v) gt 0.1)
meas tran level find v(xdut.xslice0.xcol_q5) at=0.25n
let bad_presets = bad_presets + (abs(level) gt 0.1) * (abs(level - vdd_v) gt 0.1)
meas tran level find v(xdut.xslice0.xcol_qb5) at=0.25n
let bad_presets = bad_presets + (abs(level) gt 0.1) * (abs(level - vdd_v) gt 0.1)
meas tran level find v(xdut.xslice0.xcol_q6) at=0.25n
let bad_presets = bad_presets + (abs(level) gt 0.1) * (abs(level - vdd_v) gt 0.1)
meas tran level find v(xdut.xslice0.xcol_qb6) at=0.25n
let bad_presets = bad_presets + (abs(level) gt 0.1) * (abs(level - vdd_v) gt 0.1)
meas tran level find v(xdut.xslice0.xcol_q7) at=0.25n
let bad_presets = bad_presets + (abs(level) gt 0.1) * (abs(level - vdd_v) gt 0.1)
meas tran level find v(xdut.xslice0.xcol_qb7) at=0.25n
let bad_presets = bad_presets + (abs(level) gt 0.1) * (abs(level - vdd_v) gt 0.1)
meas tran level find v(xdut.xslice0.xcol_q8) at=0.25n
let bad_presets = bad_presets + (abs(level) gt 0.1) * (abs(level - vdd_v) gt 0.1)
meas tran level find v(xdut.xslice0.xcol_qb8) at=0.25n
let bad_presets = bad_presets + (abs(level) gt 0.1) * (abs(level - vdd_v) gt 0.1)
meas tran level find v(xdut.xslice0.xcol_q9) at=0.25n
let bad_presets = bad_presets + (abs(level) gt 0.1) * (abs(level - vdd_v) gt 0.1)
meas tran level find v(xdut.xslice0.xcol_qb9) at=0.25n
let bad_presets = bad_presets + (abs(level) gt 0.1) * (abs(level - vdd_v) gt 0.1)
meas tran level find v(xdut.xslice0.xcol_q10) at=0.25n
let bad_presets = bad_presets + (abs(level) gt 0.1) * (abs(level - vdd_v) gt 0.1)
meas tran level find v(xdut.xslice0.xcol_qb10) at=0.25n
let bad_presets = bad_presets + (abs(level) gt 0.1) * (abs(level - vdd_v) gt 0.1)
meas tran level find v(xdut.xslice0.xcol_q11) at=0.25n
let bad_presets = bad_presets + (abs(level) gt 0.1) * (abs(level - vdd_v) gt 0.1)
meas tran level find v(xdut.xslice0.xcol_qb11) at=0.25n
let bad_presets = bad_presets + (abs(level) gt 0.1) * (abs(level - vdd_v) gt 0.1)
meas tran level find v(xdut.xslice0.xcol_q12) at=0.25n
let bad_presets = bad_presets + (abs(level) gt 0.1) * (abs(level - vdd_v) gt 0.1)
meas tran level find v(xdut.xslice0.xcol_qb12) at=0.25n
let bad_presets = bad_presets + (abs(level) gt 0.1) * (abs(level - vdd_v) gt 0.1)
meas tran level find v(xdut.xslice0.xcol_q13) at=0.25n
let bad_presets = bad_presets + (abs(level) gt 0.1) * (abs(level - vdd_v) gt 0.1)
meas tran level find v(xdut.xslice0.xcol_qb13) at=0.25n
let bad_presets = bad_presets + (abs(level) gt 0.1) * (abs(level - vdd_v) gt 0.1)
meas tran level find v(xdut.xslice0.xcol_q14) at=0.25n
let bad_presets = bad_presets + (abs(level) gt 0.1) * (abs(level - vdd_v) gt 0.1)
meas tran level find v(xdut.xslice0.xcol_qb14) at=0.25n
let bad_presets = bad_presets + (abs(level) gt 0.1) * (abs(level - vdd_v) gt 0.1)
meas tran level find v(xdut.xslice0.xcol_q15) at=0.25n
let bad_presets = bad_presets + (abs(level) gt 0.1) * (abs(level - vdd_v) gt 0.1)
meas tran level find v(xdut.xslice0.xcol_qb15) at=0.25n
let bad_presets = bad_presets + (abs(level) gt 0.1) * (abs(level - vdd_v) gt 0.1)
meas tran level find v(xdut.xcol1.q0) at=0.25n
let bad_presets = bad_presets + (abs(level) gt 0.1) * (abs(level - vdd_v) gt 0.1)
meas tran level find v(xdut.xcol1.qb0) at=0.25n
let bad_presets = bad_presets + (abs(level) gt 0.1) * (abs(level - vdd_v) gt 0.1)
meas tran level find v(xdut.xcol1.q1) at=0.25n
let bad_presets = bad_presets + (abs(level) gt 0.1) * (abs(level - vdd_v) gt 0.1)
meas tran level find v(xdut.xcol1.qb1) at=0.25n
let bad_presets = bad_presets + (abs(level) gt 0.1) * (abs(level - vdd_v) gt 0.1)
meas tran level find v(xdut.xcol1.q2) at=0.25n
let bad_presets = bad_presets + (abs(level) gt 0.1) * (abs(level - vdd_v) gt 0.1)
meas tran level find v(xdut.xcol1.qb2) at=0.25n
let bad_presets = bad_presets + (abs(level) gt 0.1) * (abs(level - vdd_v) gt 0.1)
meas tran level find v(xdut.xcol1.q3) at=0.25n
let bad_presets = bad_presets + (abs(level) gt 0.1) * (abs(level - vdd_v) gt 0.1)
meas tran level find v(xdut.xcol1.qb3) at=0.25n
let bad_presets = bad_presets + (abs(level) gt 0.1) * (abs(level - vdd_v) gt 0.1)
meas tran level find v(xdut.xcol1.q4) at=0.25n
let bad_presets = bad_presets + (abs(level) gt 0.1) * (abs(level - vdd_v) gt 0.1)
meas tran level find v(xdut.xcol1.qb4) at=0.25n
let bad_presets = bad_presets + (abs(level) gt 0.1) * (abs(level - vdd_v) gt 0.1)
meas tran level find v(xdut.xcol1.q5) at=0.25n
let bad_presets = bad_presets + (abs(level) gt 0.1) * (abs(level - vdd_v) gt 0.1)
meas tran level find v(xdut.xcol1.qb5) at=0.25n
let bad_presets = bad_presets + (abs(level) gt 0.1) * (abs(level - vdd_v) gt 0.1)
meas tran level find v(xdut.xcol1.q6) at=0.25n
let bad_presets = bad_presets + (abs(level) gt 0.1) * (abs(level - vdd_v) gt 0.1)
meas tran level find v(xdut.xcol1.qb6) at=0.25n
let bad_presets = bad_presets + (abs(level) gt 0.1) * (abs(level - vdd_v) gt 0.1)
meas tran level find v(xdut.xcol1.q7) at=0.25n
let bad_presets = bad_presets + (abs(level) gt 0.1) * (abs(level - vdd_v) gt 0.1)
meas tran level find v(xdut.xcol1.qb7) at=0.25n
let bad_presets = bad_presets + (abs(level) gt 0.1) * (abs(level - vdd_v) gt 0.1)
meas tran level find v(xdut.xcol1.q8) at=0.25n
let bad_presets = bad_presets + (abs(level) gt 0.1) * (abs(level - vdd_v) gt 0.1)
meas tran level find v(xdut.xcol1.qb8) at=0.25n
let bad_presets = bad_presets + (abs(level) gt 0.1) * (abs(level - vdd_v) gt 0.1)
meas tran level find v(xdut.xcol1.q9) at=0.25n
let bad_presets = bad_presets + (abs(level) gt 0.1) * (abs(level - vdd_v) gt 0.1)
meas tran level find v(xdut.xcol1.qb9) at=0.25n
let bad_presets = bad_presets + (abs(level) gt 0.1) * (abs(level - vdd_v) gt 0.1)
meas tran level find v(xdut.xcol1.q10) at=0.25n
let bad_presets = bad_presets + (abs(level) gt 0.1) * (abs(level - vdd_v) gt 0.1)
meas tran level find v(xdut.xcol1.qb10) at=0.25n
let bad_presets = bad_presets + (abs(level) gt 0.1) * (abs(level - vdd_v) gt 0.1)
meas tran level find v(xdut.xcol1.q11) at=0.25n
let bad_presets = bad_presets + (abs(level) gt 0.1) * (abs(level - vdd_v) gt 0.1)
meas tran level find v(xdut.xcol1.qb11) at=0.25n
let bad_presets = bad_presets + (abs(level) gt 0.1) * (abs(level - vdd_v) gt 0.1)
meas tran level find v(xdut.xcol1.q12) at=0.25n
let bad_presets = bad_presets + (abs(level) gt 0.1) * (abs(level - vdd_v) gt 0.1)
meas tran level find v(xdut.xcol1.qb12) at=0.25n
let bad_presets = bad_presets + (abs(level) gt 0.1) * (abs(level - vdd_v) gt 0.1)
meas tran level find v(xdut.xcol1.q13) at=0.25n
let bad_presets = bad_presets + (abs(level) gt 0.1) * (abs(level - vdd_v) gt 0.1)
meas tran level find v(xdut.xcol1.qb13) at=0.25n
let bad_presets = bad_presets + (abs(level) gt 0.1) * (abs(level - vdd_v) gt 0.1)
meas tran level find v(xdut.xcol1.q14) at=0.25n
let bad_presets = bad_presets + (abs(level) gt 0.1) * (abs(level - vdd_v) gt 0.1)
meas tran level find v(xdut.xcol1.qb14) at=0.25n
let bad_presets = bad_presets + (abs(level) gt 0.1) * (abs(level - vdd_v) gt 0.1)
meas tran level find v(xdut.xcol1.q15) at=0.25n
let bad_presets = bad_presets + (abs(level) gt 0.1) * (abs(level - vdd_v) gt 0.1)
meas tran level find v(xdut.xcol1.qb15) at=0.25n
let bad_presets = bad_presets + (abs(level) gt 0.1) * (abs(level - vdd_v) gt 0.1)
meas tran level find v(xdut.xcol2.q0) at=0.25n
let bad_presets = bad_presets + (abs(level) gt 0.1) * (abs(level - vdd_v) gt 0.1)
meas tran level find v(xdut.xcol2.qb0) at=0.25n
let bad_presets = bad_presets + (abs(level) gt 0.1) * (abs(level - vdd_v) gt 0.1)
meas tran level find v(xdut.xcol2.q1) at=0.25n
let bad_presets = bad_presets + (abs(level) gt 0.1) * (abs(level - vdd_v) gt 0.1)
meas tran level find v(xdut.xcol2.qb1) at=0.25n
let bad_presets = bad_presets + (abs(level) gt 0.1) * (abs(level - vdd_v) gt 0.1)
meas tran level find v(xdut.xcol2.q2) at=0.25n
let bad_presets = bad_presets + (abs(level) gt 0.1) * (abs(level - vdd_v) gt 0.1)
meas tran level find v(xdut.xcol2.qb2) at=0.25n
let bad_presets = bad_presets + (abs(level) gt 0.1) * (abs(level - vdd_v) gt 0.1)
meas tran level find v(xdut.xcol2.q3) at=0.25n
let bad_presets = bad_presets + (abs(level) gt 0.1) * (abs(level - vdd_v) gt 0.1)
meas tran level find v(xdut.xcol2.qb3) at=0.25n
let bad_presets = bad_presets + (abs(level) gt 0.1) * (abs(level - vdd_v) gt 0.1)
meas tran level find v(xdut.xcol2.q4) at=0.25n
let bad_presets = bad_presets + (abs(level) gt 0.1) * (abs(level - vdd_v) gt 0.1)
meas tran level find v(xdut.xcol2.qb4) at=0.25n
let bad_presets = bad_presets + (abs(level) gt 0.1) * (abs(level - vdd_v) gt 0.1)
meas tran level find v(xdut.xcol2.q5) at=0.25n
let bad_presets = bad_presets + (abs(level) gt 0.1) * (abs(level - vdd_v) gt 0.1)
meas tran level find v(xdut.xcol2.qb5) at=0.25n
let bad_presets = bad_presets + (abs(level) gt 0.1) * (abs(level - vdd_v) gt 0.1)
meas tran level find v(xdut.xcol2.q6) at=0.25n
let bad_presets = bad_presets + (abs(level) gt 0.1) * (abs(level - vdd_v) gt 0.1)
meas tran level find v(xdut.xcol2.qb6) at=0.25n
let bad_presets = bad_presets + (abs(level) gt 0.1) * (abs(level - vdd_v) gt 0.1)
meas tran level find v(xdut.xcol2.q7) at=0.25n
let bad_presets = bad_presets + (abs(level) gt 0.1) * (abs(level - vdd_v) gt 0.1)
meas tran level find v(xdut.xcol2.qb7) at=0.25n
let bad_presets = bad_presets + (abs(level) gt 0.1) * (abs(level - vdd_v) gt 0.1)
meas tran level find v(xdut.xcol2.q8) at=0.25n
let bad_presets = bad_presets + (abs(level) gt 0.1) * (abs(level - vdd_v) gt 0.1)
meas tran level find v(xdut.xcol2.qb8) at=0.25n
let bad_presets = bad_presets + (abs(level) gt 0.1) * (abs(level - vdd_v) gt 0.1)
meas tran level find v(xdut.xcol2.q9) at=0.25n
let bad_presets = bad_presets + (abs(level) gt 0.1) * (abs(level - vdd_v) gt 0.1)
meas tran level find v(xdut.xcol2.qb9) at=0.25n
let bad_presets = bad_presets + (abs(level) gt 0.1) * (abs(level - vdd_v) gt 0.1)
meas tran level find v(xdut.xcol2.q10) at=0.25n
let bad_presets = bad_presets + (abs(level) gt 0.1) * (abs(level - vdd_v) gt 0.1)
meas tran level find v(xdut.xcol2.qb10) at=0.25n
let bad_presets = bad_presets + (abs(level) gt 0.1) * (abs(level - vdd_v) gt 0.1)
meas tran level find v(xdut.xcol2.q11) at=0.25n
let bad_presets = bad_presets + (abs(level) gt 0.1) * (abs(level - vdd_v) gt 0.1)
meas tran level find v(xdut.xcol2.qb11) at=0.25n
let bad_presets = bad_presets + (abs(level) gt 0.1) * (abs(level - vdd_v) gt 0.1)
meas tran level find v(xdut.xcol2.q12) at=0.25n
let bad_presets = bad_presets + (abs(level) gt 0.1) * (abs(level - vdd_v) gt 0.1)
meas tran level find v(xdut.xcol2.qb12) at=0.25n
let bad_presets = bad_presets + (abs(level) gt 0.1) * (abs(level - vdd_v) gt 0.1)
meas tran level find v(xdut.xcol2.q13) at=0.25n
let bad_presets = bad_presets + (abs(level) gt 0.1) * (abs(level - vdd_v) gt 0.1)
meas tran level find v(xdut.xcol2.qb13) at=0.25n
let bad_presets = bad_presets + (abs(level) gt 0.1) * (abs(level - vdd_v) gt 0.1)
meas tran level find v(xdut.xcol2.q14) at=0.25n
let bad_presets = bad_presets + (abs(level) gt 0.1) * (abs(level - vdd_v) gt 0.1)
meas tran level find v(xdut.xcol2.qb14) at=0.25n
let bad_presets = bad_presets + (abs(level) gt 0.1) * (abs(level - vdd_v) gt 0.1)
meas tran level find v(xdut.xcol2.q15) at=0.25n
let bad_presets = bad_presets + (abs(level) gt 0.1) * (abs(level - vdd_v) gt 0.1)
meas tran level find v(xdut.xcol2.qb15) at=0.25n
let bad_presets = bad_presets + (abs(level) gt 0.1) * (abs(level - vdd_v) gt 0.1)
meas tran level find v(xdut.xcol3.q0) at=0.25n
let bad_presets = bad_presets + (abs(level) gt 0.1) * (abs(level - vdd_v) gt 0.1)
meas tran level find v(xdut.xcol3.qb0) at=0.25n
let bad_presets = bad_presets + (abs(level) gt 0.1) * (abs(level - vdd_v) gt 0.1)
meas tran level find v(xdut.xcol3.q1) at=0.25n
let bad_presets = bad_presets + (abs(level) gt 0.1) * (abs(level - vdd_v) gt 0.1)
meas tran level find v(xdut.xcol3.qb1) at=0.25n
let bad_presets = bad_presets + (abs(level) gt 0.1) * (abs(level - vdd_v) gt 0.1)
meas tran level find v(xdut.xcol3.q2) at=0.25n
let bad_presets = bad_presets + (abs(level) gt 0.1) * (abs(level - vdd_v) gt 0.1)
meas tran level find v(xdut.xcol3.qb2) at=0.25n
let bad_presets = bad_presets + (abs(level) gt 0.1) * (abs(level - vdd_v) gt 0.1)
meas tran level find v(xdut.xcol3.q3) at=0.25n
let bad_presets = bad_presets + (abs(level) gt 0.1) * (abs(level - vdd_v) gt 0.1)
meas tran level find v(xdut.xcol3.qb3) at=0.25n
let bad_presets = bad_presets + (abs(level) gt 0.1) * (abs(level - vdd_v) gt 0.1)
meas tran level find v(xdut.xcol3.q4) at=0.25n
let bad_presets = bad_presets + (abs(level) gt 0.1) * (abs(level - vdd_v) gt 0.1)
meas tran level find v(xdut.xcol3.qb4) at=0.25n
let bad_presets = bad_presets + (abs(level) gt 0.1) * (abs(level - vdd_v) gt 0.1)
meas tran level find v(xdut.xcol3.q5) at=0.25n
let bad_presets = bad_presets + (abs(level) gt 0.1) * (abs(level - vdd_v) gt 0.1)
meas tran level find v(xdut.xcol3.qb5) at=0.25n
let bad_presets = bad_presets + (abs(level) gt 0.1) * (abs(level - vdd_v) gt 0.1)
meas tran level find v(xdut.xcol3.q6) at=0.25n
let bad_presets = bad_presets + (abs(level) gt 0.1) * (abs(level - vdd_v) gt 0.1)
meas tran level find v(xdut.xcol3.qb6) at=0.25n
let bad_presets = bad_presets + (abs(level) gt 0.1) * (abs(level - vdd_v) gt 0.1)
meas tran level find v(xdut.xcol3.q7) at=0.25n
let bad_presets = bad_presets + (abs(level) gt 0.1) * (abs(level - vdd_v) gt 0.1)
meas tran level find v(xdut.xcol3.qb7) at=0.25n
let bad_presets = bad_presets + (abs(level) gt 0.1) * (abs(level - vdd_v) gt 0.1)
meas tran level find v(xdut.xcol3.q8) at=0.25n
let bad_presets = bad_presets + (abs(level) gt 0.1) * (abs(level - vdd_v) gt 0.1)
meas tran level find v(xdut.xcol3.qb8) at=0.25n
let bad_presets = bad_presets + (abs(level) gt 0.1) * (abs(level - vdd_v) gt 0.1)
meas tran level find v(xdut.xcol3.q9) at=0.25n
let bad_presets = bad_presets + (abs(level) gt 0.1) * (abs(level - vdd_v) gt 0.1)
meas tran level find v(xdut.xcol3.qb9) at=0.25n
let bad_presets = bad_presets + (abs(level) gt 0.1) * (abs(level - vdd_v) gt 0.1)
meas tran level find v(xdut.xcol3.q10) at=0.25n
let bad_presets = bad_presets + (abs(level) gt 0.1) * (abs(level - vdd_v) gt 0.1)
meas tran level find v(xdut.xcol3.qb10) at=0.25n
let bad_presets = bad_presets + (abs(level) gt 0.1) * (abs(level - vdd_v) gt 0.1)
meas tran level find v(xdut.xcol3.q11) at=0.25n
let bad_presets = bad_presets + (abs(level) gt 0.1) * (abs(level - vdd_v) gt 0.1)
meas tran level find v(xdut.xcol3.qb11) at=0.25n
let bad_presets = bad_presets + (abs(level) gt 0.1) * (abs(level - vdd_v) gt 0.1)
meas tran level find v(xdut.xcol3.q12) at=0.25n
let bad_presets = bad_presets + (abs(level) gt 0.1) * (abs(level - vdd_v) gt 0.1)
meas tran level find v(xdut.xcol3.qb12) at=0.25n
let bad_presets = bad_presets + (abs(level) gt 0.1) * (abs(level - vdd_v) gt 0.1)
meas tran level find v(xdut.xcol3.q13) at=0.25n
let bad_presets = bad_presets + (abs(level) gt 0.1) * (abs(level - vdd_v) gt 0.1)
meas tran level find v(xdut.xcol3.qb13) at=0.25n
let bad_presets = bad_presets + (abs(level) gt 0.1) * (abs(level - vdd_v) gt 0.1)
meas tran level find v(xdut.xcol3.q14) at=0.25n
let bad_presets = bad_presets + (abs(level) gt 0.1) * (abs(level - vdd_v) gt 0.1)
meas tran level find v(xdut.xcol3.qb14) at=0.25n
let bad_presets = bad_presets + (abs(level) gt 0.1) * (abs(level - vdd_v) gt 0.1)
meas tran level find v(xdut.xcol3.q15) at=0.25n
let bad_presets = bad_presets + (abs(level) gt 0.1) * (abs(level - vdd_v) gt 0.1)
meas tran level find v(xdut.xcol3.qb15) at=0.25n
let bad_presets = bad_presets + (abs(level) gt 0.1) * (abs(level - vdd_v) gt 0.1)
meas tran level find v(xdut.xslice0.xsa_hold) at=0.25n
let bad_presets = bad_presets + (abs(level) gt 0.1) * (abs(level - vdd_v) gt 0.1)
meas tran level find v(xdut.xslice0.xsa_hold_b) at=0.25n
let bad_presets = bad_presets + (abs(level) gt 0.1) * (abs(level - vdd_v) gt 0.1)
meas tran high_first find v(rbl0) at=2n
meas tran high_last find v(rbl0) at=22n
let droop_mv_per_ns = (high_first - high_last) * 1000 / 20
echo "bad_presets = $&bad_presets"
let high_mv = high_first * 1000
echo "high_mv = $&high_mv"
echo "droop_mv_per_ns = $&droop_mv_per_ns"
meas tran high_b_first find v(rblb0) at=2n
meas tran high_b_last find v(rblb0) at=22n
let droop_b_mv_per_ns = (high_b_first - high_b_last) * 1000 / 20
echo "droop_b_mv_per_ns = $&droop_b_mv_per_ns"
.endc
.end
