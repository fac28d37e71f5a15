* girb 6t bit cell, two cross-coupled half cells; q faces bl
.subckt bitcell bl blb wl vdd vss
xa bl wl qb q vdd vss halfcell
xb blb wl q qb vdd vss halfcell
.ends
