girb bit cell leakage, wordline low, both bitlines at vdd
.include $ROOT/circuits/bitcell.sp

vdd vdd 0 {vdd}
vbl bl 0 {vdd}
vblb blb 0 {vdd}
vwl wl_drive 0 0
rwl wl_drive wl 50
xcell bl blb wl vdd 0 bitcell

.ic v(xcell.q)=0 v(xcell.qb)={vdd}
.tran 10p 4n

.control
set num_threads=1
run

* both storage nodes must sit at their rails before the current is taken
meas tran q_start find v(xcell.q) at=2n
meas tran qb_start find v(xcell.qb) at=2n
meas tran rail find v(vdd) at=2n
meas tran supply_a avg i(vdd) from=2n to=4n
meas tran bitline_a avg i(vbl) from=2n to=4n
meas tran bitline_b_a avg i(vblb) from=2n to=4n
let cell = -(supply_a + bitline_a + bitline_b_a) * 1e9
if abs(q_start) > 0.1 or abs(qb_start - rail) > 0.1
  echo "preset lost: q = $&q_start, qb = $&qb_start"
  let cell = 1e9
end
echo "cell_na = $&cell"
.endc
.end
