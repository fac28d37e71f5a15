* girb row decoder: two 2-to-4 predecoders gated by wl_en, a nand2 per row, inverter wordline drivers
.subckt row_decoder a2 a3 a4 a5 a2_b a3_b a4_b a5_b wl_en
+ wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 vdd vss

* The predecoders carry wl_en, so the predecoded lines stay low while the latches are open in
* the low phase and address changes there move nothing past the predecoder inputs.

* predecoder on a3 a2
xpa0 a2_b a3_b wl_en pa0 vdd vss row_decoder_and3
xpa1 a2 a3_b wl_en pa1 vdd vss row_decoder_and3
xpa2 a2_b a3 wl_en pa2 vdd vss row_decoder_and3
xpa3 a2 a3 wl_en pa3 vdd vss row_decoder_and3

* predecoder on a5 a4
xpb0 a4_b a5_b wl_en pb0 vdd vss row_decoder_and3
xpb1 a4 a5_b wl_en pb1 vdd vss row_decoder_and3
xpb2 a4_b a5 wl_en pb2 vdd vss row_decoder_and3
xpb3 a4 a5 wl_en pb3 vdd vss row_decoder_and3

* rows
xr0 pa0 pb0 wl0 vdd vss row_decoder_row
xr1 pa1 pb0 wl1 vdd vss row_decoder_row
xr2 pa2 pb0 wl2 vdd vss row_decoder_row
xr3 pa3 pb0 wl3 vdd vss row_decoder_row
xr4 pa0 pb1 wl4 vdd vss row_decoder_row
xr5 pa1 pb1 wl5 vdd vss row_decoder_row
xr6 pa2 pb1 wl6 vdd vss row_decoder_row
xr7 pa3 pb1 wl7 vdd vss row_decoder_row
xr8 pa0 pb2 wl8 vdd vss row_decoder_row
xr9 pa1 pb2 wl9 vdd vss row_decoder_row
xr10 pa2 pb2 wl10 vdd vss row_decoder_row
xr11 pa3 pb2 wl11 vdd vss row_decoder_row
xr12 pa0 pb3 wl12 vdd vss row_decoder_row
xr13 pa1 pb3 wl13 vdd vss row_decoder_row
xr14 pa2 pb3 wl14 vdd vss row_decoder_row
xr15 pa3 pb3 wl15 vdd vss row_decoder_row

* wires along the 16 rows, about 40 um each at 0.15 fF/um, and wl_en to the predecoders
cwl_en wl_en vss 3f
cpa0 pa0 vss 6f
cpa1 pa1 vss 6f
cpa2 pa2 vss 6f
cpa3 pa3 vss 6f
cpb0 pb0 vss 6f
cpb1 pb1 vss 6f
cpb2 pb2 vss 6f
cpb3 pb3 vss 6f
.ends

* predecoder gate, drives four row nand2 inputs and its wire
.subckt row_decoder_and3 a b en y vdd vss
* wl_en nearest the output, because it arrives last; a and b stay at 1.26 and 0.84, because the
* control's address replica ends in copies of these two gates
xne y_b en n1 vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xna n1 a n2 vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xnb n2 b vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
* 1.26 on en alone raises y_b into the long output pmos as fast as before, for the wordline's fall
xpe y_b en vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xpa y_b a vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xpb y_b b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* inverter for four row nand2 inputs and 6 fF of wire; the pmos is off in standby with y low, so it
* is 0.18 long (under 1 nA against 70 nA at 0.15 at ff_hot) and 3.36 wide for the drive lost to the length
xn y y_b vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xp y y_b vdd vdd sky130_fd_pr__pfet_01v8 w=3.36 l=0.18 ad=0.9744 as=0.9744 pd=7.3 ps=7.3
.ends

* one row: nand2 on the predecoded lines, then the wordline driver
.subckt row_decoder_row pa pb wl vdd vss
* nand2 sized for the long driver gate: 1.05 stack for the wordline's rise, 1.26 pmos for its fall
xna wl_b pa n1 vss sky130_fd_pr__nfet_01v8 w=1.05 l=0.15 ad=0.3045 as=0.3045 pd=2.68 ps=2.68
xnb n1 pb vss vss sky130_fd_pr__nfet_01v8 w=1.05 l=0.15 ad=0.3045 as=0.3045 pd=2.68 ps=2.68
xpa wl_b pa vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xpb wl_b pb vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
* driver for 16 cells, about 42 fF: 12 fF of 0.42 um access gates and 30 fF of wordline (extracted column);
* the pmos is off in standby with the wordline low, so it is 0.18 long (about 1 nA against 140 nA at 0.15
* at ff_hot) and 4.83 wide, which keeps the wordline's rise at ss_cold within 1 % of the 3.36/0.15 driver
xn wl wl_b vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xp wl wl_b vdd vdd sky130_fd_pr__pfet_01v8 w=4.83 l=0.18 ad=1.4007 as=1.4007 pd=10.24 ps=10.24
.ends
