girb bit cell static noise margins, hold read and write butterflies
* The cell loop is opened: both halves see the same swept input, so the
* bench holds no stored state and needs no preset.  girb.snm reads the files.

vdd vdd 0 {vdd}
vwl wl_drive 0 0
rwl wl_drive wl 50
vbla bla_drive 0 {vdd}
rbla bla_drive bla 50
vblb blb_drive 0 {vdd}
rblb blb_drive blb 50
vsweep x 0 0

* two instances so that each half draws its own mismatch
xa bla wl x qa vdd 0 halfcell
xb blb wl x qb vdd 0 halfcell

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
op
let top = v(vdd)
let step = top / 180
set top = $&top
set step = $&step

* hold: wordline low, bitlines precharged
dc vsweep 0 $top $step
wrdata snm_hold.txt v(qa) v(qb)

* read: wordline high, bitlines at vdd
alter vwl dc = $top
dc vsweep 0 $top $step
wrdata snm_read.txt v(qa) v(qb)

* write: one bitline low at a time
alter vbla dc = 0
dc vsweep 0 $top $step
wrdata snm_write_bl.txt v(qa) v(qb)
alter vbla dc = $top
alter vblb dc = 0
dc vsweep 0 $top $step
wrdata snm_write_blb.txt v(qa) v(qb)
.endc
.end
