girb bit cell write margin, bitline trip with the wordline high
.include $ROOT/circuits/bitcell.sp

* bl falls slowly from vdd to 0 while blb stays at vdd; the cell holds q high
vdd vdd 0 {vdd}
vwl wl_drive 0 pulse(0 {vdd} 1n 150p 150p 1u 2u)
rwl wl_drive wl 50
vbl bl_drive 0 pwl(0 {vdd} 2n {vdd} 202n 0)
rbl bl_drive bl 50
vblb blb_drive 0 {vdd}
rblb blb_drive blb 50
xcell bl blb wl vdd 0 bitcell

* the other 15 cells of the column
cbl bl 0 10f
cblb blb 0 10f

.ic v(xcell.q)={vdd} v(xcell.qb)=0
.tran 50p 204n

.control
set num_threads=1
run

* the preset must hold before the wordline rises
meas tran rail find v(vdd) at=0.9n
meas tran q_start find v(xcell.q) at=0.9n
meas tran qb_start find v(xcell.qb) at=0.9n
let margin = -1000
meas tran trip find v(bl) when v(xcell.q)=v(xcell.qb) fall=1
if abs(q_start - rail) < 0.1 and abs(qb_start) < 0.1
  if length(trip) > 0
    let margin = trip * 1e3
  end
else
  echo "preset lost: q = $&q_start, qb = $&qb_start"
end
echo "margin_mv = $&margin"
.endc
.end
