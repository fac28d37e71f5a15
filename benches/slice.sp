girb slice bench: the drawn slice writes and reads back both values in rows 0 and 15
* typed by girb/stimulus.py (python3 -m girb.stimulus); do not edit by hand

vsupply vdd 0 {vdd}
vidle_rsel idle_rsel_src 0 {vdd}
ridle_rsel idle_rsel_src idle_rsel_b 50
vidle_wsel idle_wsel_src 0 0
ridle_wsel idle_wsel_src idle_wsel 50
vwl_off wl_off_src 0 0
rwl_off wl_off_src wl_off 50

* strobes and data through the source impedance
vpch_b pch_b_src 0 pwl(0 0 1.2063n 0 1.3938n {vdd} 11.5062n {vdd} 11.6937n 0 21.2063n 0 21.3938n {vdd} 31.5063n {vdd} 31.6938n 0 41.2062n 0 41.3937n {vdd} 51.5063n {vdd} 51.6938n 0 61.2062n 0 61.3937n {vdd} 71.5062n {vdd} 71.6937n 0 81.2062n 0 81.3937n {vdd} 91.5062n {vdd} 91.6937n 0 101.2062n 0 101.3937n {vdd} 111.5062n {vdd} 111.6937n 0 121.2062n 0 121.3937n {vdd} 131.5062n {vdd} 131.6937n 0 141.2063n 0 141.3938n {vdd} 151.5062n {vdd} 151.6937n 0)
rpch_b pch_b_src pch_b 50
vrsel_b rsel_b_src 0 pwl(0 {vdd} 41.5063n {vdd} 41.6938n 0 51.2062n 0 51.3937n {vdd} 61.5063n {vdd} 61.6938n 0 71.2062n 0 71.3937n {vdd} 121.5062n {vdd} 121.6937n 0 131.2063n 0 131.3938n {vdd} 141.5062n {vdd} 141.6937n 0 151.2063n 0 151.3938n {vdd})
rrsel_b rsel_b_src rsel_b 50
vwsel wsel_src 0 pwl(0 0 1.7063n 0 1.8938n {vdd} 11.2063n {vdd} 11.3938n 0 21.7063n 0 21.8938n {vdd} 31.2063n {vdd} 31.3938n 0 81.7062n 0 81.8937n {vdd} 91.2062n {vdd} 91.3937n 0 101.7062n 0 101.8937n {vdd} 111.2062n {vdd} 111.3937n 0)
rwsel wsel_src wsel 50
vwen wen_src 0 pwl(0 0 1.7063n 0 1.8938n {vdd} 11.2063n {vdd} 11.3938n 0 21.7063n 0 21.8938n {vdd} 31.2063n {vdd} 31.3938n 0 81.7062n 0 81.8937n {vdd} 91.2062n {vdd} 91.3937n 0 101.7062n 0 101.8937n {vdd} 111.2062n {vdd} 111.3937n 0)
rwen wen_src wen 50
vse se_src 0 pwl(0 0 42.2062n 0 42.3937n {vdd} 51.6063n {vdd} 51.7938n 0 62.2062n 0 62.3937n {vdd} 71.6063n {vdd} 71.7938n 0 122.2062n 0 122.3937n {vdd} 131.6062n {vdd} 131.7937n 0 142.2063n 0 142.3938n {vdd} 151.6062n {vdd} 151.7937n 0)
rse se_src se 50
vle le_src 0 pwl(0 0 42.4062n 0 42.5938n {vdd} 51.2062n {vdd} 51.3937n 0 62.4062n 0 62.5938n {vdd} 71.2062n {vdd} 71.3937n 0 122.4062n 0 122.5938n {vdd} 131.2063n {vdd} 131.3938n 0 142.4062n 0 142.5938n {vdd} 151.2063n {vdd} 151.3938n 0)
rle le_src le 50
vwl0 wl0_src 0 pwl(0 0 1.7063n 0 1.8938n {vdd} 11.2063n {vdd} 11.3938n 0 41.7062n 0 41.8937n {vdd} 51.2062n {vdd} 51.3937n 0 81.7062n 0 81.8937n {vdd} 91.2062n {vdd} 91.3937n 0 141.7063n 0 141.8938n {vdd} 151.2063n {vdd} 151.3938n 0)
rwl0 wl0_src wl0 50
vwl15 wl15_src 0 pwl(0 0 21.7063n 0 21.8938n {vdd} 31.2063n {vdd} 31.3938n 0 61.7062n 0 61.8937n {vdd} 71.2062n {vdd} 71.3937n 0 101.7062n 0 101.8937n {vdd} 111.2062n {vdd} 111.3937n 0 121.7062n 0 121.8937n {vdd} 131.2063n {vdd} 131.3938n 0)
rwl15 wl15_src wl15 50
vdin din_src 0 pwl(0 {vdd} 18.9062n {vdd} 19.0938n 0 98.9062n 0 99.0938n {vdd})
rdin din_src din 50

xslice wl0 wl_off wl_off wl_off wl_off wl_off wl_off wl_off wl_off wl_off wl_off wl_off wl_off wl_off wl_off wl15 pch_b rsel_b wsel din wen se le dout pending rbl rblb wbl wblb vdd vdd 0 slice
xload1 bl1 blb1 wl0 wl_off wl_off wl_off wl_off wl_off wl_off wl_off wl_off wl_off wl_off wl_off wl_off wl_off wl_off wl15 pch_b idle_rsel_b idle_wsel rbl rblb wbl wblb vdd 0 column
xload2 bl2 blb2 wl0 wl_off wl_off wl_off wl_off wl_off wl_off wl_off wl_off wl_off wl_off wl_off wl_off wl_off wl_off wl15 pch_b idle_rsel_b idle_wsel rbl rblb wbl wblb vdd 0 column
xload3 bl3 blb3 wl0 wl_off wl_off wl_off wl_off wl_off wl_off wl_off wl_off wl_off wl_off wl_off wl_off wl_off wl_off wl15 pch_b idle_rsel_b idle_wsel rbl rblb wbl wblb vdd 0 column

* dout load
cdout dout 0 20f
xnext dout 0 0 vdd vdd dout_next sky130_fd_sc_hd__inv_2

.ic v(xslice.xcol.q0)=0
.ic v(xslice.xcol.qb0)={vdd}
.ic v(xslice.xcol.q1)={vdd}
.ic v(xslice.xcol.qb1)=0
.ic v(xslice.xcol.q2)=0
.ic v(xslice.xcol.qb2)={vdd}
.ic v(xslice.xcol.q3)={vdd}
.ic v(xslice.xcol.qb3)=0
.ic v(xslice.xcol.q4)=0
.ic v(xslice.xcol.qb4)={vdd}
.ic v(xslice.xcol.q5)={vdd}
.ic v(xslice.xcol.qb5)=0
.ic v(xslice.xcol.q6)=0
.ic v(xslice.xcol.qb6)={vdd}
.ic v(xslice.xcol.q7)={vdd}
.ic v(xslice.xcol.qb7)=0
.ic v(xslice.xcol.q8)=0
.ic v(xslice.xcol.qb8)={vdd}
.ic v(xslice.xcol.q9)={vdd}
.ic v(xslice.xcol.qb9)=0
.ic v(xslice.xcol.q10)=0
.ic v(xslice.xcol.qb10)={vdd}
.ic v(xslice.xcol.q11)={vdd}
.ic v(xslice.xcol.qb11)=0
.ic v(xslice.xcol.q12)=0
.ic v(xslice.xcol.qb12)={vdd}
.ic v(xslice.xcol.q13)={vdd}
.ic v(xslice.xcol.qb13)=0
.ic v(xslice.xcol.q14)=0
.ic v(xslice.xcol.qb14)={vdd}
.ic v(xslice.xcol.q15)={vdd}
.ic v(xslice.xcol.qb15)=0
.ic v(xload1.q0)={vdd}
.ic v(xload1.qb0)=0
.ic v(xload1.q1)=0
.ic v(xload1.qb1)={vdd}
.ic v(xload1.q2)={vdd}
.ic v(xload1.qb2)=0
.ic v(xload1.q3)=0
.ic v(xload1.qb3)={vdd}
.ic v(xload1.q4)={vdd}
.ic v(xload1.qb4)=0
.ic v(xload1.q5)=0
.ic v(xload1.qb5)={vdd}
.ic v(xload1.q6)={vdd}
.ic v(xload1.qb6)=0
.ic v(xload1.q7)=0
.ic v(xload1.qb7)={vdd}
.ic v(xload1.q8)={vdd}
.ic v(xload1.qb8)=0
.ic v(xload1.q9)=0
.ic v(xload1.qb9)={vdd}
.ic v(xload1.q10)={vdd}
.ic v(xload1.qb10)=0
.ic v(xload1.q11)=0
.ic v(xload1.qb11)={vdd}
.ic v(xload1.q12)={vdd}
.ic v(xload1.qb12)=0
.ic v(xload1.q13)=0
.ic v(xload1.qb13)={vdd}
.ic v(xload1.q14)={vdd}
.ic v(xload1.qb14)=0
.ic v(xload1.q15)=0
.ic v(xload1.qb15)={vdd}
.ic v(xload2.q0)=0
.ic v(xload2.qb0)={vdd}
.ic v(xload2.q1)={vdd}
.ic v(xload2.qb1)=0
.ic v(xload2.q2)=0
.ic v(xload2.qb2)={vdd}
.ic v(xload2.q3)={vdd}
.ic v(xload2.qb3)=0
.ic v(xload2.q4)=0
.ic v(xload2.qb4)={vdd}
.ic v(xload2.q5)={vdd}
.ic v(xload2.qb5)=0
.ic v(xload2.q6)=0
.ic v(xload2.qb6)={vdd}
.ic v(xload2.q7)={vdd}
.ic v(xload2.qb7)=0
.ic v(xload2.q8)=0
.ic v(xload2.qb8)={vdd}
.ic v(xload2.q9)={vdd}
.ic v(xload2.qb9)=0
.ic v(xload2.q10)=0
.ic v(xload2.qb10)={vdd}
.ic v(xload2.q11)={vdd}
.ic v(xload2.qb11)=0
.ic v(xload2.q12)=0
.ic v(xload2.qb12)={vdd}
.ic v(xload2.q13)={vdd}
.ic v(xload2.qb13)=0
.ic v(xload2.q14)=0
.ic v(xload2.qb14)={vdd}
.ic v(xload2.q15)={vdd}
.ic v(xload2.qb15)=0
.ic v(xload3.q0)={vdd}
.ic v(xload3.qb0)=0
.ic v(xload3.q1)=0
.ic v(xload3.qb1)={vdd}
.ic v(xload3.q2)={vdd}
.ic v(xload3.qb2)=0
.ic v(xload3.q3)=0
.ic v(xload3.qb3)={vdd}
.ic v(xload3.q4)={vdd}
.ic v(xload3.qb4)=0
.ic v(xload3.q5)=0
.ic v(xload3.qb5)={vdd}
.ic v(xload3.q6)={vdd}
.ic v(xload3.qb6)=0
.ic v(xload3.q7)=0
.ic v(xload3.qb7)={vdd}
.ic v(xload3.q8)={vdd}
.ic v(xload3.qb8)=0
.ic v(xload3.q9)=0
.ic v(xload3.qb9)={vdd}
.ic v(xload3.q10)={vdd}
.ic v(xload3.qb10)=0
.ic v(xload3.q11)=0
.ic v(xload3.qb11)={vdd}
.ic v(xload3.q12)={vdd}
.ic v(xload3.qb12)=0
.ic v(xload3.q13)=0
.ic v(xload3.qb13)={vdd}
.ic v(xload3.q14)={vdd}
.ic v(xload3.qb14)=0
.ic v(xload3.q15)=0
.ic v(xload3.qb15)={vdd}
.ic v(xslice.xsa.hold)=0
.ic v(xslice.xsa.hold_b)={vdd}

.csparam vdd_v={vdd}
.tran 25p 161n 0 50p

.control
save v(dout) v(rbl) v(rblb) v(se) v(xslice.xsa.hold) v(xslice.xsa.hold_b)
save v(xslice.xcol.q0) v(xslice.xcol.qb0) v(xslice.xcol.q1) v(xslice.xcol.qb1) v(xslice.xcol.q2) v(xslice.xcol.qb2) v(xslice.xcol.q3) v(xslice.xcol.qb3)
save v(xslice.xcol.q4) v(xslice.xcol.qb4) v(xslice.xcol.q5) v(xslice.xcol.qb5) v(xslice.xcol.q6) v(xslice.xcol.qb6) v(xslice.xcol.q7) v(xslice.xcol.qb7)
save v(xslice.xcol.q8) v(xslice.xcol.qb8) v(xslice.xcol.q9) v(xslice.xcol.qb9) v(xslice.xcol.q10) v(xslice.xcol.qb10) v(xslice.xcol.q11) v(xslice.xcol.qb11)
save v(xslice.xcol.q12) v(xslice.xcol.qb12) v(xslice.xcol.q13) v(xslice.xcol.qb13) v(xslice.xcol.q14) v(xslice.xcol.qb14) v(xslice.xcol.q15) v(xslice.xcol.qb15)
save v(xload1.q0) v(xload1.qb0) v(xload1.q1) v(xload1.qb1) v(xload1.q2) v(xload1.qb2) v(xload1.q3) v(xload1.qb3)
save v(xload1.q4) v(xload1.qb4) v(xload1.q5) v(xload1.qb5) v(xload1.q6) v(xload1.qb6) v(xload1.q7) v(xload1.qb7)
save v(xload1.q8) v(xload1.qb8) v(xload1.q9) v(xload1.qb9) v(xload1.q10) v(xload1.qb10) v(xload1.q11) v(xload1.qb11)
save v(xload1.q12) v(xload1.qb12) v(xload1.q13) v(xload1.qb13) v(xload1.q14) v(xload1.qb14) v(xload1.q15) v(xload1.qb15)
save v(xload2.q0) v(xload2.qb0) v(xload2.q1) v(xload2.qb1) v(xload2.q2) v(xload2.qb2) v(xload2.q3) v(xload2.qb3)
save v(xload2.q4) v(xload2.qb4) v(xload2.q5) v(xload2.qb5) v(xload2.q6) v(xload2.qb6) v(xload2.q7) v(xload2.qb7)
save v(xload2.q8) v(xload2.qb8) v(xload2.q9) v(xload2.qb9) v(xload2.q10) v(xload2.qb10) v(xload2.q11) v(xload2.qb11)
save v(xload2.q12) v(xload2.qb12) v(xload2.q13) v(xload2.qb13) v(xload2.q14) v(xload2.qb14) v(xload2.q15) v(xload2.qb15)
save v(xload3.q0) v(xload3.qb0) v(xload3.q1) v(xload3.qb1) v(xload3.q2) v(xload3.qb2) v(xload3.q3) v(xload3.qb3)
save v(xload3.q4) v(xload3.qb4) v(xload3.q5) v(xload3.qb5) v(xload3.q6) v(xload3.qb6) v(xload3.q7) v(xload3.qb7)
save v(xload3.q8) v(xload3.qb8) v(xload3.q9) v(xload3.qb9) v(xload3.q10) v(xload3.qb10) v(xload3.q11) v(xload3.qb11)
save v(xload3.q12) v(xload3.qb12) v(xload3.q13) v(xload3.qb13) v(xload3.q14) v(xload3.qb14) v(xload3.q15) v(xload3.qb15)
run

* presets near a rail before the first edge; cells not written unchanged at the end
let bad_presets = 0
let wrong_cells = 0
meas tran level find v(xslice.xcol.q0) at=0.5n
let bad_presets = bad_presets + ((abs(level) gt 0.1) & (abs(level - vdd_v) gt 0.1))
meas tran level find v(xslice.xcol.qb0) at=0.5n
let bad_presets = bad_presets + ((abs(level) gt 0.1) & (abs(level - vdd_v) gt 0.1))
meas tran level find v(xslice.xcol.q1) at=0.5n
let bad_presets = bad_presets + ((abs(level) gt 0.1) & (abs(level - vdd_v) gt 0.1))
meas tran level find v(xslice.xcol.q1) at=160.5n
let wrong_cells = wrong_cells + (abs(level - vdd_v) gt 0.1)
meas tran level find v(xslice.xcol.qb1) at=0.5n
let bad_presets = bad_presets + ((abs(level) gt 0.1) & (abs(level - vdd_v) gt 0.1))
meas tran level find v(xslice.xcol.qb1) at=160.5n
let wrong_cells = wrong_cells + (abs(level - 0) gt 0.1)
meas tran level find v(xslice.xcol.q2) at=0.5n
let bad_presets = bad_presets + ((abs(level) gt 0.1) & (abs(level - vdd_v) gt 0.1))
meas tran level find v(xslice.xcol.q2) at=160.5n
let wrong_cells = wrong_cells + (abs(level - 0) gt 0.1)
meas tran level find v(xslice.xcol.qb2) at=0.5n
let bad_presets = bad_presets + ((abs(level) gt 0.1) & (abs(level - vdd_v) gt 0.1))
meas tran level find v(xslice.xcol.qb2) at=160.5n
let wrong_cells = wrong_cells + (abs(level - vdd_v) gt 0.1)
meas tran level find v(xslice.xcol.q3) at=0.5n
let bad_presets = bad_presets + ((abs(level) gt 0.1) & (abs(level - vdd_v) gt 0.1))
meas tran level find v(xslice.xcol.q3) at=160.5n
let wrong_cells = wrong_cells + (abs(level - vdd_v) gt 0.1)
meas tran level find v(xslice.xcol.qb3) at=0.5n
let bad_presets = bad_presets + ((abs(level) gt 0.1) & (abs(level - vdd_v) gt 0.1))
meas tran level find v(xslice.xcol.qb3) at=160.5n
let wrong_cells = wrong_cells + (abs(level - 0) gt 0.1)
meas tran level find v(xslice.xcol.q4) at=0.5n
let bad_presets = bad_presets + ((abs(level) gt 0.1) & (abs(level - vdd_v) gt 0.1))
meas tran level find v(xslice.xcol.q4) at=160.5n
let wrong_cells = wrong_cells + (abs(level - 0) gt 0.1)
meas tran level find v(xslice.xcol.qb4) at=0.5n
let bad_presets = bad_presets + ((abs(level) gt 0.1) & (abs(level - vdd_v) gt 0.1))
meas tran level find v(xslice.xcol.qb4) at=160.5n
let wrong_cells = wrong_cells + (abs(level - vdd_v) gt 0.1)
meas tran level find v(xslice.xcol.q5) at=0.5n
let bad_presets = bad_presets + ((abs(level) gt 0.1) & (abs(level - vdd_v) gt 0.1))
meas tran level find v(xslice.xcol.q5) at=160.5n
let wrong_cells = wrong_cells + (abs(level - vdd_v) gt 0.1)
meas tran level find v(xslice.xcol.qb5) at=0.5n
let bad_presets = bad_presets + ((abs(level) gt 0.1) & (abs(level - vdd_v) gt 0.1))
meas tran level find v(xslice.xcol.qb5) at=160.5n
let wrong_cells = wrong_cells + (abs(level - 0) gt 0.1)
meas tran level find v(xslice.xcol.q6) at=0.5n
let bad_presets = bad_presets + ((abs(level) gt 0.1) & (abs(level - vdd_v) gt 0.1))
meas tran level find v(xslice.xcol.q6) at=160.5n
let wrong_cells = wrong_cells + (abs(level - 0) gt 0.1)
meas tran level find v(xslice.xcol.qb6) at=0.5n
let bad_presets = bad_presets + ((abs(level) gt 0.1) & (abs(level - vdd_v) gt 0.1))
meas tran level find v(xslice.xcol.qb6) at=160.5n
let wrong_cells = wrong_cells + (abs(level - vdd_v) gt 0.1)
meas tran level find v(xslice.xcol.q7) at=0.5n
let bad_presets = bad_presets + ((abs(level) gt 0.1) & (abs(level - vdd_v) gt 0.1))
meas tran level find v(xslice.xcol.q7) at=160.5n
let wrong_cells = wrong_cells + (abs(level - vdd_v) gt 0.1)
meas tran level find v(xslice.xcol.qb7) at=0.5n
let bad_presets = bad_presets + ((abs(level) gt 0.1) & (abs(level - vdd_v) gt 0.1))
meas tran level find v(xslice.xcol.qb7) at=160.5n
let wrong_cells = wrong_cells + (abs(level - 0) gt 0.1)
meas tran level find v(xslice.xcol.q8) at=0.5n
let bad_presets = bad_presets + ((abs(level) gt 0.1) & (abs(level - vdd_v) gt 0.1))
meas tran level find v(xslice.xcol.q8) at=160.5n
let wrong_cells = wrong_cells + (abs(level - 0) gt 0.1)
meas tran level find v(xslice.xcol.qb8) at=0.5n
let bad_presets = bad_presets + ((abs(level) gt 0.1) & (abs(level - vdd_v) gt 0.1))
meas tran level find v(xslice.xcol.qb8) at=160.5n
let wrong_cells = wrong_cells + (abs(level - vdd_v) gt 0.1)
meas tran level find v(xslice.xcol.q9) at=0.5n
let bad_presets = bad_presets + ((abs(level) gt 0.1) & (abs(level - vdd_v) gt 0.1))
meas tran level find v(xslice.xcol.q9) at=160.5n
let wrong_cells = wrong_cells + (abs(level - vdd_v) gt 0.1)
meas tran level find v(xslice.xcol.qb9) at=0.5n
let bad_presets = bad_presets + ((abs(level) gt 0.1) & (abs(level - vdd_v) gt 0.1))
meas tran level find v(xslice.xcol.qb9) at=160.5n
let wrong_cells = wrong_cells + (abs(level - 0) gt 0.1)
meas tran level find v(xslice.xcol.q10) at=0.5n
let bad_presets = bad_presets + ((abs(level) gt 0.1) & (abs(level - vdd_v) gt 0.1))
meas tran level find v(xslice.xcol.q10) at=160.5n
let wrong_cells = wrong_cells + (abs(level - 0) gt 0.1)
meas tran level find v(xslice.xcol.qb10) at=0.5n
let bad_presets = bad_presets + ((abs(level) gt 0.1) & (abs(level - vdd_v) gt 0.1))
meas tran level find v(xslice.xcol.qb10) at=160.5n
let wrong_cells = wrong_cells + (abs(level - vdd_v) gt 0.1)
meas tran level find v(xslice.xcol.q11) at=0.5n
let bad_presets = bad_presets + ((abs(level) gt 0.1) & (abs(level - vdd_v) gt 0.1))
meas tran level find v(xslice.xcol.q11) at=160.5n
let wrong_cells = wrong_cells + (abs(level - vdd_v) gt 0.1)
meas tran level find v(xslice.xcol.qb11) at=0.5n
let bad_presets = bad_presets + ((abs(level) gt 0.1) & (abs(level - vdd_v) gt 0.1))
meas tran level find v(xslice.xcol.qb11) at=160.5n
let wrong_cells = wrong_cells + (abs(level - 0) gt 0.1)
meas tran level find v(xslice.xcol.q12) at=0.5n
let bad_presets = bad_presets + ((abs(level) gt 0.1) & (abs(level - vdd_v) gt 0.1))
meas tran level find v(xslice.xcol.q12) at=160.5n
let wrong_cells = wrong_cells + (abs(level - 0) gt 0.1)
meas tran level find v(xslice.xcol.qb12) at=0.5n
let bad_presets = bad_presets + ((abs(level) gt 0.1) & (abs(level - vdd_v) gt 0.1))
meas tran level find v(xslice.xcol.qb12) at=160.5n
let wrong_cells = wrong_cells + (abs(level - vdd_v) gt 0.1)
meas tran level find v(xslice.xcol.q13) at=0.5n
let bad_presets = bad_presets + ((abs(level) gt 0.1) & (abs(level - vdd_v) gt 0.1))
meas tran level find v(xslice.xcol.q13) at=160.5n
let wrong_cells = wrong_cells + (abs(level - vdd_v) gt 0.1)
meas tran level find v(xslice.xcol.qb13) at=0.5n
let bad_presets = bad_presets + ((abs(level) gt 0.1) & (abs(level - vdd_v) gt 0.1))
meas tran level find v(xslice.xcol.qb13) at=160.5n
let wrong_cells = wrong_cells + (abs(level - 0) gt 0.1)
meas tran level find v(xslice.xcol.q14) at=0.5n
let bad_presets = bad_presets + ((abs(level) gt 0.1) & (abs(level - vdd_v) gt 0.1))
meas tran level find v(xslice.xcol.q14) at=160.5n
let wrong_cells = wrong_cells + (abs(level - 0) gt 0.1)
meas tran level find v(xslice.xcol.qb14) at=0.5n
let bad_presets = bad_presets + ((abs(level) gt 0.1) & (abs(level - vdd_v) gt 0.1))
meas tran level find v(xslice.xcol.qb14) at=160.5n
let wrong_cells = wrong_cells + (abs(level - vdd_v) gt 0.1)
meas tran level find v(xslice.xcol.q15) at=0.5n
let bad_presets = bad_presets + ((abs(level) gt 0.1) & (abs(level - vdd_v) gt 0.1))
meas tran level find v(xslice.xcol.qb15) at=0.5n
let bad_presets = bad_presets + ((abs(level) gt 0.1) & (abs(level - vdd_v) gt 0.1))
meas tran level find v(xload1.q0) at=0.5n
let bad_presets = bad_presets + ((abs(level) gt 0.1) & (abs(level - vdd_v) gt 0.1))
meas tran level find v(xload1.q0) at=160.5n
let wrong_cells = wrong_cells + (abs(level - vdd_v) gt 0.1)
meas tran level find v(xload1.qb0) at=0.5n
let bad_presets = bad_presets + ((abs(level) gt 0.1) & (abs(level - vdd_v) gt 0.1))
meas tran level find v(xload1.qb0) at=160.5n
let wrong_cells = wrong_cells + (abs(level - 0) gt 0.1)
meas tran level find v(xload1.q1) at=0.5n
let bad_presets = bad_presets + ((abs(level) gt 0.1) & (abs(level - vdd_v) gt 0.1))
meas tran level find v(xload1.q1) at=160.5n
let wrong_cells = wrong_cells + (abs(level - 0) gt 0.1)
meas tran level find v(xload1.qb1) at=0.5n
let bad_presets = bad_presets + ((abs(level) gt 0.1) & (abs(level - vdd_v) gt 0.1))
meas tran level find v(xload1.qb1) at=160.5n
let wrong_cells = wrong_cells + (abs(level - vdd_v) gt 0.1)
meas tran level find v(xload1.q2) at=0.5n
let bad_presets = bad_presets + ((abs(level) gt 0.1) & (abs(level - vdd_v) gt 0.1))
meas tran level find v(xload1.q2) at=160.5n
let wrong_cells = wrong_cells + (abs(level - vdd_v) gt 0.1)
meas tran level find v(xload1.qb2) at=0.5n
let bad_presets = bad_presets + ((abs(level) gt 0.1) & (abs(level - vdd_v) gt 0.1))
meas tran level find v(xload1.qb2) at=160.5n
let wrong_cells = wrong_cells + (abs(level - 0) gt 0.1)
meas tran level find v(xload1.q3) at=0.5n
let bad_presets = bad_presets + ((abs(level) gt 0.1) & (abs(level - vdd_v) gt 0.1))
meas tran level find v(xload1.q3) at=160.5n
let wrong_cells = wrong_cells + (abs(level - 0) gt 0.1)
meas tran level find v(xload1.qb3) at=0.5n
let bad_presets = bad_presets + ((abs(level) gt 0.1) & (abs(level - vdd_v) gt 0.1))
meas tran level find v(xload1.qb3) at=160.5n
let wrong_cells = wrong_cells + (abs(level - vdd_v) gt 0.1)
meas tran level find v(xload1.q4) at=0.5n
let bad_presets = bad_presets + ((abs(level) gt 0.1) & (abs(level - vdd_v) gt 0.1))
meas tran level find v(xload1.q4) at=160.5n
let wrong_cells = wrong_cells + (abs(level - vdd_v) gt 0.1)
meas tran level find v(xload1.qb4) at=0.5n
let bad_presets = bad_presets + ((abs(level) gt 0.1) & (abs(level - vdd_v) gt 0.1))
meas tran level find v(xload1.qb4) at=160.5n
let wrong_cells = wrong_cells + (abs(level - 0) gt 0.1)
meas tran level find v(xload1.q5) at=0.5n
let bad_presets = bad_presets + ((abs(level) gt 0.1) & (abs(level - vdd_v) gt 0.1))
meas tran level find v(xload1.q5) at=160.5n
let wrong_cells = wrong_cells + (abs(level - 0) gt 0.1)
meas tran level find v(xload1.qb5) at=0.5n
let bad_presets = bad_presets + ((abs(level) gt 0.1) & (abs(level - vdd_v) gt 0.1))
meas tran level find v(xload1.qb5) at=160.5n
let wrong_cells = wrong_cells + (abs(level - vdd_v) gt 0.1)
meas tran level find v(xload1.q6) at=0.5n
let bad_presets = bad_presets + ((abs(level) gt 0.1) & (abs(level - vdd_v) gt 0.1))
meas tran level find v(xload1.q6) at=160.5n
let wrong_cells = wrong_cells + (abs(level - vdd_v) gt 0.1)
meas tran level find v(xload1.qb6) at=0.5n
let bad_presets = bad_presets + ((abs(level) gt 0.1) & (abs(level - vdd_v) gt 0.1))
meas tran level find v(xload1.qb6) at=160.5n
let wrong_cells = wrong_cells + (abs(level - 0) gt 0.1)
meas tran level find v(xload1.q7) at=0.5n
let bad_presets = bad_presets + ((abs(level) gt 0.1) & (abs(level - vdd_v) gt 0.1))
meas tran level find v(xload1.q7) at=160.5n
let wrong_cells = wrong_cells + (abs(level - 0) gt 0.1)
meas tran level find v(xload1.qb7) at=0.5n
let bad_presets = bad_presets + ((abs(level) gt 0.1) & (abs(level - vdd_v) gt 0.1))
meas tran level find v(xload1.qb7) at=160.5n
let wrong_cells = wrong_cells + (abs(level - vdd_v) gt 0.1)
meas tran level find v(xload1.q8) at=0.5n
let bad_presets = bad_presets + ((abs(level) gt 0.1) & (abs(level - vdd_v) gt 0.1))
meas tran level find v(xload1.q8) at=160.5n
let wrong_cells = wrong_cells + (abs(level - vdd_v) gt 0.1)
meas tran level find v(xload1.qb8) at=0.5n
let bad_presets = bad_presets + ((abs(level) gt 0.1) & (abs(level - vdd_v) gt 0.1))
meas tran level find v(xload1.qb8) at=160.5n
let wrong_cells = wrong_cells + (abs(level - 0) gt 0.1)
meas tran level find v(xload1.q9) at=0.5n
let bad_presets = bad_presets + ((abs(level) gt 0.1) & (abs(level - vdd_v) gt 0.1))
meas tran level find v(xload1.q9) at=160.5n
let wrong_cells = wrong_cells + (abs(level - 0) gt 0.1)
meas tran level find v(xload1.qb9) at=0.5n
let bad_presets = bad_presets + ((abs(level) gt 0.1) & (abs(level - vdd_v) gt 0.1))
meas tran level find v(xload1.qb9) at=160.5n
let wrong_cells = wrong_cells + (abs(level - vdd_v) gt 0.1)
meas tran level find v(xload1.q10) at=0.5n
let bad_presets = bad_presets + ((abs(level) gt 0.1) & (abs(level - vdd_v) gt 0.1))
meas tran level find v(xload1.q10) at=160.5n
let wrong_cells = wrong_cells + (abs(level - vdd_v) gt 0.1)
meas tran level find v(xload1.qb10) at=0.5n
let bad_presets = bad_presets + ((abs(level) gt 0.1) & (abs(level - vdd_v) gt 0.1))
meas tran level find v(xload1.qb10) at=160.5n
let wrong_cells = wrong_cells + (abs(level - 0) gt 0.1)
meas tran level find v(xload1.q11) at=0.5n
let bad_presets = bad_presets + ((abs(level) gt 0.1) & (abs(level - vdd_v) gt 0.1))
meas tran level find v(xload1.q11) at=160.5n
let wrong_cells = wrong_cells + (abs(level - 0) gt 0.1)
meas tran level find v(xload1.qb11) at=0.5n
let bad_presets = bad_presets + ((abs(level) gt 0.1) & (abs(level - vdd_v) gt 0.1))
meas tran level find v(xload1.qb11) at=160.5n
let wrong_cells = wrong_cells + (abs(level - vdd_v) gt 0.1)
meas tran level find v(xload1.q12) at=0.5n
let bad_presets = bad_presets + ((abs(level) gt 0.1) & (abs(level - vdd_v) gt 0.1))
meas tran level find v(xload1.q12) at=160.5n
let wrong_cells = wrong_cells + (abs(level - vdd_v) gt 0.1)
meas tran level find v(xload1.qb12) at=0.5n
let bad_presets = bad_presets + ((abs(level) gt 0.1) & (abs(level - vdd_v) gt 0.1))
meas tran level find v(xload1.qb12) at=160.5n
let wrong_cells = wrong_cells + (abs(level - 0) gt 0.1)
meas tran level find v(xload1.q13) at=0.5n
let bad_presets = bad_presets + ((abs(level) gt 0.1) & (abs(level - vdd_v) gt 0.1))
meas tran level find v(xload1.q13) at=160.5n
let wrong_cells = wrong_cells + (abs(level - 0) gt 0.1)
meas tran level find v(xload1.qb13) at=0.5n
let bad_presets = bad_presets + ((abs(level) gt 0.1) & (abs(level - vdd_v) gt 0.1))
meas tran level find v(xload1.qb13) at=160.5n
let wrong_cells = wrong_cells + (abs(level - vdd_v) gt 0.1)
meas tran level find v(xload1.q14) at=0.5n
let bad_presets = bad_presets + ((abs(level) gt 0.1) & (abs(level - vdd_v) gt 0.1))
meas tran level find v(xload1.q14) at=160.5n
let wrong_cells = wrong_cells + (abs(level - vdd_v) gt 0.1)
meas tran level find v(xload1.qb14) at=0.5n
let bad_presets = bad_presets + ((abs(level) gt 0.1) & (abs(level - vdd_v) gt 0.1))
meas tran level find v(xload1.qb14) at=160.5n
let wrong_cells = wrong_cells + (abs(level - 0) gt 0.1)
meas tran level find v(xload1.q15) at=0.5n
let bad_presets = bad_presets + ((abs(level) gt 0.1) & (abs(level - vdd_v) gt 0.1))
meas tran level find v(xload1.q15) at=160.5n
let wrong_cells = wrong_cells + (abs(level - 0) gt 0.1)
meas tran level find v(xload1.qb15) at=0.5n
let bad_presets = bad_presets + ((abs(level) gt 0.1) & (abs(level - vdd_v) gt 0.1))
meas tran level find v(xload1.qb15) at=160.5n
let wrong_cells = wrong_cells + (abs(level - vdd_v) gt 0.1)
meas tran level find v(xload2.q0) at=0.5n
let bad_presets = bad_presets + ((abs(level) gt 0.1) & (abs(level - vdd_v) gt 0.1))
meas tran level find v(xload2.q0) at=160.5n
let wrong_cells = wrong_cells + (abs(level - 0) gt 0.1)
meas tran level find v(xload2.qb0) at=0.5n
let bad_presets = bad_presets + ((abs(level) gt 0.1) & (abs(level - vdd_v) gt 0.1))
meas tran level find v(xload2.qb0) at=160.5n
let wrong_cells = wrong_cells + (abs(level - vdd_v) gt 0.1)
meas tran level find v(xload2.q1) at=0.5n
let bad_presets = bad_presets + ((abs(level) gt 0.1) & (abs(level - vdd_v) gt 0.1))
meas tran level find v(xload2.q1) at=160.5n
let wrong_cells = wrong_cells + (abs(level - vdd_v) gt 0.1)
meas tran level find v(xload2.qb1) at=0.5n
let bad_presets = bad_presets + ((abs(level) gt 0.1) & (abs(level - vdd_v) gt 0.1))
meas tran level find v(xload2.qb1) at=160.5n
let wrong_cells = wrong_cells + (abs(level - 0) gt 0.1)
meas tran level find v(xload2.q2) at=0.5n
let bad_presets = bad_presets + ((abs(level) gt 0.1) & (abs(level - vdd_v) gt 0.1))
meas tran level find v(xload2.q2) at=160.5n
let wrong_cells = wrong_cells + (abs(level - 0) gt 0.1)
meas tran level find v(xload2.qb2) at=0.5n
let bad_presets = bad_presets + ((abs(level) gt 0.1) & (abs(level - vdd_v) gt 0.1))
meas tran level find v(xload2.qb2) at=160.5n
let wrong_cells = wrong_cells + (abs(level - vdd_v) gt 0.1)
meas tran level find v(xload2.q3) at=0.5n
let bad_presets = bad_presets + ((abs(level) gt 0.1) & (abs(level - vdd_v) gt 0.1))
meas tran level find v(xload2.q3) at=160.5n
let wrong_cells = wrong_cells + (abs(level - vdd_v) gt 0.1)
meas tran level find v(xload2.qb3) at=0.5n
let bad_presets = bad_presets + ((abs(level) gt 0.1) & (abs(level - vdd_v) gt 0.1))
meas tran level find v(xload2.qb3) at=160.5n
let wrong_cells = wrong_cells + (abs(level - 0) gt 0.1)
meas tran level find v(xload2.q4) at=0.5n
let bad_presets = bad_presets + ((abs(level) gt 0.1) & (abs(level - vdd_v) gt 0.1))
meas tran level find v(xload2.q4) at=160.5n
let wrong_cells = wrong_cells + (abs(level - 0) gt 0.1)
meas tran level find v(xload2.qb4) at=0.5n
let bad_presets = bad_presets + ((abs(level) gt 0.1) & (abs(level - vdd_v) gt 0.1))
meas tran level find v(xload2.qb4) at=160.5n
let wrong_cells = wrong_cells + (abs(level - vdd_v) gt 0.1)
meas tran level find v(xload2.q5) at=0.5n
let bad_presets = bad_presets + ((abs(level) gt 0.1) & (abs(level - vdd_v) gt 0.1))
meas tran level find v(xload2.q5) at=160.5n
let wrong_cells = wrong_cells + (abs(level - vdd_v) gt 0.1)
meas tran level find v(xload2.qb5) at=0.5n
let bad_presets = bad_presets + ((abs(level) gt 0.1) & (abs(level - vdd_v) gt 0.1))
meas tran level find v(xload2.qb5) at=160.5n
let wrong_cells = wrong_cells + (abs(level - 0) gt 0.1)
meas tran level find v(xload2.q6) at=0.5n
let bad_presets = bad_presets + ((abs(level) gt 0.1) & (abs(level - vdd_v) gt 0.1))
meas tran level find v(xload2.q6) at=160.5n
let wrong_cells = wrong_cells + (abs(level - 0) gt 0.1)
meas tran level find v(xload2.qb6) at=0.5n
let bad_presets = bad_presets + ((abs(level) gt 0.1) & (abs(level - vdd_v) gt 0.1))
meas tran level find v(xload2.qb6) at=160.5n
let wrong_cells = wrong_cells + (abs(level - vdd_v) gt 0.1)
meas tran level find v(xload2.q7) at=0.5n
let bad_presets = bad_presets + ((abs(level) gt 0.1) & (abs(level - vdd_v) gt 0.1))
meas tran level find v(xload2.q7) at=160.5n
let wrong_cells = wrong_cells + (abs(level - vdd_v) gt 0.1)
meas tran level find v(xload2.qb7) at=0.5n
let bad_presets = bad_presets + ((abs(level) gt 0.1) & (abs(level - vdd_v) gt 0.1))
meas tran level find v(xload2.qb7) at=160.5n
let wrong_cells = wrong_cells + (abs(level - 0) gt 0.1)
meas tran level find v(xload2.q8) at=0.5n
let bad_presets = bad_presets + ((abs(level) gt 0.1) & (abs(level - vdd_v) gt 0.1))
meas tran level find v(xload2.q8) at=160.5n
let wrong_cells = wrong_cells + (abs(level - 0) gt 0.1)
meas tran level find v(xload2.qb8) at=0.5n
let bad_presets = bad_presets + ((abs(level) gt 0.1) & (abs(level - vdd_v) gt 0.1))
meas tran level find v(xload2.qb8) at=160.5n
let wrong_cells = wrong_cells + (abs(level - vdd_v) gt 0.1)
meas tran level find v(xload2.q9) at=0.5n
let bad_presets = bad_presets + ((abs(level) gt 0.1) & (abs(level - vdd_v) gt 0.1))
meas tran level find v(xload2.q9) at=160.5n
let wrong_cells = wrong_cells + (abs(level - vdd_v) gt 0.1)
meas tran level find v(xload2.qb9) at=0.5n
let bad_presets = bad_presets + ((abs(level) gt 0.1) & (abs(level - vdd_v) gt 0.1))
meas tran level find v(xload2.qb9) at=160.5n
let wrong_cells = wrong_cells + (abs(level - 0) gt 0.1)
meas tran level find v(xload2.q10) at=0.5n
let bad_presets = bad_presets + ((abs(level) gt 0.1) & (abs(level - vdd_v) gt 0.1))
meas tran level find v(xload2.q10) at=160.5n
let wrong_cells = wrong_cells + (abs(level - 0) gt 0.1)
meas tran level find v(xload2.qb10) at=0.5n
let bad_presets = bad_presets + ((abs(level) gt 0.1) & (abs(level - vdd_v) gt 0.1))
meas tran level find v(xload2.qb10) at=160.5n
let wrong_cells = wrong_cells + (abs(level - vdd_v) gt 0.1)
meas tran level find v(xload2.q11) at=0.5n
let bad_presets = bad_presets + ((abs(level) gt 0.1) & (abs(level - vdd_v) gt 0.1))
meas tran level find v(xload2.q11) at=160.5n
let wrong_cells = wrong_cells + (abs(level - vdd_v) gt 0.1)
meas tran level find v(xload2.qb11) at=0.5n
let bad_presets = bad_presets + ((abs(level) gt 0.1) & (abs(level - vdd_v) gt 0.1))
meas tran level find v(xload2.qb11) at=160.5n
let wrong_cells = wrong_cells + (abs(level - 0) gt 0.1)
meas tran level find v(xload2.q12) at=0.5n
let bad_presets = bad_presets + ((abs(level) gt 0.1) & (abs(level - vdd_v) gt 0.1))
meas tran level find v(xload2.q12) at=160.5n
let wrong_cells = wrong_cells + (abs(level - 0) gt 0.1)
meas tran level find v(xload2.qb12) at=0.5n
let bad_presets = bad_presets + ((abs(level) gt 0.1) & (abs(level - vdd_v) gt 0.1))
meas tran level find v(xload2.qb12) at=160.5n
let wrong_cells = wrong_cells + (abs(level - vdd_v) gt 0.1)
meas tran level find v(xload2.q13) at=0.5n
let bad_presets = bad_presets + ((abs(level) gt 0.1) & (abs(level - vdd_v) gt 0.1))
meas tran level find v(xload2.q13) at=160.5n
let wrong_cells = wrong_cells + (abs(level - vdd_v) gt 0.1)
meas tran level find v(xload2.qb13) at=0.5n
let bad_presets = bad_presets + ((abs(level) gt 0.1) & (abs(level - vdd_v) gt 0.1))
meas tran level find v(xload2.qb13) at=160.5n
let wrong_cells = wrong_cells + (abs(level - 0) gt 0.1)
meas tran level find v(xload2.q14) at=0.5n
let bad_presets = bad_presets + ((abs(level) gt 0.1) & (abs(level - vdd_v) gt 0.1))
meas tran level find v(xload2.q14) at=160.5n
let wrong_cells = wrong_cells + (abs(level - 0) gt 0.1)
meas tran level find v(xload2.qb14) at=0.5n
let bad_presets = bad_presets + ((abs(level) gt 0.1) & (abs(level - vdd_v) gt 0.1))
meas tran level find v(xload2.qb14) at=160.5n
let wrong_cells = wrong_cells + (abs(level - vdd_v) gt 0.1)
meas tran level find v(xload2.q15) at=0.5n
let bad_presets = bad_presets + ((abs(level) gt 0.1) & (abs(level - vdd_v) gt 0.1))
meas tran level find v(xload2.q15) at=160.5n
let wrong_cells = wrong_cells + (abs(level - vdd_v) gt 0.1)
meas tran level find v(xload2.qb15) at=0.5n
let bad_presets = bad_presets + ((abs(level) gt 0.1) & (abs(level - vdd_v) gt 0.1))
meas tran level find v(xload2.qb15) at=160.5n
let wrong_cells = wrong_cells + (abs(level - 0) gt 0.1)
meas tran level find v(xload3.q0) at=0.5n
let bad_presets = bad_presets + ((abs(level) gt 0.1) & (abs(level - vdd_v) gt 0.1))
meas tran level find v(xload3.q0) at=160.5n
let wrong_cells = wrong_cells + (abs(level - vdd_v) gt 0.1)
meas tran level find v(xload3.qb0) at=0.5n
let bad_presets = bad_presets + ((abs(level) gt 0.1) & (abs(level - vdd_v) gt 0.1))
meas tran level find v(xload3.qb0) at=160.5n
let wrong_cells = wrong_cells + (abs(level - 0) gt 0.1)
meas tran level find v(xload3.q1) at=0.5n
let bad_presets = bad_presets + ((abs(level) gt 0.1) & (abs(level - vdd_v) gt 0.1))
meas tran level find v(xload3.q1) at=160.5n
let wrong_cells = wrong_cells + (abs(level - 0) gt 0.1)
meas tran level find v(xload3.qb1) at=0.5n
let bad_presets = bad_presets + ((abs(level) gt 0.1) & (abs(level - vdd_v) gt 0.1))
meas tran level find v(xload3.qb1) at=160.5n
let wrong_cells = wrong_cells + (abs(level - vdd_v) gt 0.1)
meas tran level find v(xload3.q2) at=0.5n
let bad_presets = bad_presets + ((abs(level) gt 0.1) & (abs(level - vdd_v) gt 0.1))
meas tran level find v(xload3.q2) at=160.5n
let wrong_cells = wrong_cells + (abs(level - vdd_v) gt 0.1)
meas tran level find v(xload3.qb2) at=0.5n
let bad_presets = bad_presets + ((abs(level) gt 0.1) & (abs(level - vdd_v) gt 0.1))
meas tran level find v(xload3.qb2) at=160.5n
let wrong_cells = wrong_cells + (abs(level - 0) gt 0.1)
meas tran level find v(xload3.q3) at=0.5n
let bad_presets = bad_presets + ((abs(level) gt 0.1) & (abs(level - vdd_v) gt 0.1))
meas tran level find v(xload3.q3) at=160.5n
let wrong_cells = wrong_cells + (abs(level - 0) gt 0.1)
meas tran level find v(xload3.qb3) at=0.5n
let bad_presets = bad_presets + ((abs(level) gt 0.1) & (abs(level - vdd_v) gt 0.1))
meas tran level find v(xload3.qb3) at=160.5n
let wrong_cells = wrong_cells + (abs(level - vdd_v) gt 0.1)
meas tran level find v(xload3.q4) at=0.5n
let bad_presets = bad_presets + ((abs(level) gt 0.1) & (abs(level - vdd_v) gt 0.1))
meas tran level find v(xload3.q4) at=160.5n
let wrong_cells = wrong_cells + (abs(level - vdd_v) gt 0.1)
meas tran level find v(xload3.qb4) at=0.5n
let bad_presets = bad_presets + ((abs(level) gt 0.1) & (abs(level - vdd_v) gt 0.1))
meas tran level find v(xload3.qb4) at=160.5n
let wrong_cells = wrong_cells + (abs(level - 0) gt 0.1)
meas tran level find v(xload3.q5) at=0.5n
let bad_presets = bad_presets + ((abs(level) gt 0.1) & (abs(level - vdd_v) gt 0.1))
meas tran level find v(xload3.q5) at=160.5n
let wrong_cells = wrong_cells + (abs(level - 0) gt 0.1)
meas tran level find v(xload3.qb5) at=0.5n
let bad_presets = bad_presets + ((abs(level) gt 0.1) & (abs(level - vdd_v) gt 0.1))
meas tran level find v(xload3.qb5) at=160.5n
let wrong_cells = wrong_cells + (abs(level - vdd_v) gt 0.1)
meas tran level find v(xload3.q6) at=0.5n
let bad_presets = bad_presets + ((abs(level) gt 0.1) & (abs(level - vdd_v) gt 0.1))
meas tran level find v(xload3.q6) at=160.5n
let wrong_cells = wrong_cells + (abs(level - vdd_v) gt 0.1)
meas tran level find v(xload3.qb6) at=0.5n
let bad_presets = bad_presets + ((abs(level) gt 0.1) & (abs(level - vdd_v) gt 0.1))
meas tran level find v(xload3.qb6) at=160.5n
let wrong_cells = wrong_cells + (abs(level - 0) gt 0.1)
meas tran level find v(xload3.q7) at=0.5n
let bad_presets = bad_presets + ((abs(level) gt 0.1) & (abs(level - vdd_v) gt 0.1))
meas tran level find v(xload3.q7) at=160.5n
let wrong_cells = wrong_cells + (abs(level - 0) gt 0.1)
meas tran level find v(xload3.qb7) at=0.5n
let bad_presets = bad_presets + ((abs(level) gt 0.1) & (abs(level - vdd_v) gt 0.1))
meas tran level find v(xload3.qb7) at=160.5n
let wrong_cells = wrong_cells + (abs(level - vdd_v) gt 0.1)
meas tran level find v(xload3.q8) at=0.5n
let bad_presets = bad_presets + ((abs(level) gt 0.1) & (abs(level - vdd_v) gt 0.1))
meas tran level find v(xload3.q8) at=160.5n
let wrong_cells = wrong_cells + (abs(level - vdd_v) gt 0.1)
meas tran level find v(xload3.qb8) at=0.5n
let bad_presets = bad_presets + ((abs(level) gt 0.1) & (abs(level - vdd_v) gt 0.1))
meas tran level find v(xload3.qb8) at=160.5n
let wrong_cells = wrong_cells + (abs(level - 0) gt 0.1)
meas tran level find v(xload3.q9) at=0.5n
let bad_presets = bad_presets + ((abs(level) gt 0.1) & (abs(level - vdd_v) gt 0.1))
meas tran level find v(xload3.q9) at=160.5n
let wrong_cells = wrong_cells + (abs(level - 0) gt 0.1)
meas tran level find v(xload3.qb9) at=0.5n
let bad_presets = bad_presets + ((abs(level) gt 0.1) & (abs(level - vdd_v) gt 0.1))
meas tran level find v(xload3.qb9) at=160.5n
let wrong_cells = wrong_cells + (abs(level - vdd_v) gt 0.1)
meas tran level find v(xload3.q10) at=0.5n
let bad_presets = bad_presets + ((abs(level) gt 0.1) & (abs(level - vdd_v) gt 0.1))
meas tran level find v(xload3.q10) at=160.5n
let wrong_cells = wrong_cells + (abs(level - vdd_v) gt 0.1)
meas tran level find v(xload3.qb10) at=0.5n
let bad_presets = bad_presets + ((abs(level) gt 0.1) & (abs(level - vdd_v) gt 0.1))
meas tran level find v(xload3.qb10) at=160.5n
let wrong_cells = wrong_cells + (abs(level - 0) gt 0.1)
meas tran level find v(xload3.q11) at=0.5n
let bad_presets = bad_presets + ((abs(level) gt 0.1) & (abs(level - vdd_v) gt 0.1))
meas tran level find v(xload3.q11) at=160.5n
let wrong_cells = wrong_cells + (abs(level - 0) gt 0.1)
meas tran level find v(xload3.qb11) at=0.5n
let bad_presets = bad_presets + ((abs(level) gt 0.1) & (abs(level - vdd_v) gt 0.1))
meas tran level find v(xload3.qb11) at=160.5n
let wrong_cells = wrong_cells + (abs(level - vdd_v) gt 0.1)
meas tran level find v(xload3.q12) at=0.5n
let bad_presets = bad_presets + ((abs(level) gt 0.1) & (abs(level - vdd_v) gt 0.1))
meas tran level find v(xload3.q12) at=160.5n
let wrong_cells = wrong_cells + (abs(level - vdd_v) gt 0.1)
meas tran level find v(xload3.qb12) at=0.5n
let bad_presets = bad_presets + ((abs(level) gt 0.1) & (abs(level - vdd_v) gt 0.1))
meas tran level find v(xload3.qb12) at=160.5n
let wrong_cells = wrong_cells + (abs(level - 0) gt 0.1)
meas tran level find v(xload3.q13) at=0.5n
let bad_presets = bad_presets + ((abs(level) gt 0.1) & (abs(level - vdd_v) gt 0.1))
meas tran level find v(xload3.q13) at=160.5n
let wrong_cells = wrong_cells + (abs(level - 0) gt 0.1)
meas tran level find v(xload3.qb13) at=0.5n
let bad_presets = bad_presets + ((abs(level) gt 0.1) & (abs(level - vdd_v) gt 0.1))
meas tran level find v(xload3.qb13) at=160.5n
let wrong_cells = wrong_cells + (abs(level - vdd_v) gt 0.1)
meas tran level find v(xload3.q14) at=0.5n
let bad_presets = bad_presets + ((abs(level) gt 0.1) & (abs(level - vdd_v) gt 0.1))
meas tran level find v(xload3.q14) at=160.5n
let wrong_cells = wrong_cells + (abs(level - vdd_v) gt 0.1)
meas tran level find v(xload3.qb14) at=0.5n
let bad_presets = bad_presets + ((abs(level) gt 0.1) & (abs(level - vdd_v) gt 0.1))
meas tran level find v(xload3.qb14) at=160.5n
let wrong_cells = wrong_cells + (abs(level - 0) gt 0.1)
meas tran level find v(xload3.q15) at=0.5n
let bad_presets = bad_presets + ((abs(level) gt 0.1) & (abs(level - vdd_v) gt 0.1))
meas tran level find v(xload3.q15) at=160.5n
let wrong_cells = wrong_cells + (abs(level - 0) gt 0.1)
meas tran level find v(xload3.qb15) at=0.5n
let bad_presets = bad_presets + ((abs(level) gt 0.1) & (abs(level - vdd_v) gt 0.1))
meas tran level find v(xload3.qb15) at=160.5n
let wrong_cells = wrong_cells + (abs(level - vdd_v) gt 0.1)
meas tran level find v(xslice.xsa.hold) at=0.5n
let bad_presets = bad_presets + ((abs(level) gt 0.1) & (abs(level - vdd_v) gt 0.1))
meas tran level find v(xslice.xsa.hold_b) at=0.5n
let bad_presets = bad_presets + ((abs(level) gt 0.1) & (abs(level - vdd_v) gt 0.1))

* dout at the end of each read's high phase
let bits_ok = 0
meas tran level find v(dout) at=50n
let bits_ok = bits_ok + ((level gt vdd_v/2) eq 1)
meas tran level find v(dout) at=70n
let bits_ok = bits_ok + ((level gt vdd_v/2) eq 0)
meas tran level find v(dout) at=130n
let bits_ok = bits_ok + ((level gt vdd_v/2) eq 1)
meas tran level find v(dout) at=150n
let bits_ok = bits_ok + ((level gt vdd_v/2) eq 0)
if (bad_presets gt 0) | (wrong_cells gt 0)
  let bits_ok = 0
end
echo "bad_presets = $&bad_presets"
echo "wrong_cells = $&wrong_cells"
echo "bits_ok = $&bits_ok"
.endc
.end
