* girb column mux leg: pmos read pair, nmos write pair
.subckt colmux bl blb rbl rblb wbl wblb rsel_b wsel vdd vss
* read pair, 1.0 um as the column decoder assumes; pmos passes a high bitline level without a threshold drop
xread_bl bl rsel_b rbl vdd sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xread_blb blb rsel_b rblb vdd sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* write pair in series with the 1.5 um driver pulls the bitline well under the cell trip point
xwrite_bl wbl wsel bl vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xwrite_blb wblb wsel blb vss sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

.ends
