* girb row decoder: two 2-to-4 predecoders, a nand3 per row, inverter wordline drivers
.subckt row_decoder a2 a3 a4 a5 a2_b a3_b a4_b a5_b wl_en
+ wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 vdd vss

* predecoder on a3 a2
xpa0 a2_b a3_b pa0 vdd vss row_decoder_and2
xpa1 a2 a3_b pa1 vdd vss row_decoder_and2
xpa2 a2_b a3 pa2 vdd vss row_decoder_and2
xpa3 a2 a3 pa3 vdd vss row_decoder_and2

* predecoder on a5 a4
xpb0 a4_b a5_b pb0 vdd vss row_decoder_and2
xpb1 a4 a5_b pb1 vdd vss row_decoder_and2
xpb2 a4_b a5 pb2 vdd vss row_decoder_and2
xpb3 a4 a5 pb3 vdd vss row_decoder_and2

* rows
xr0 pa0 pb0 wl_en wl0 vdd vss row_decoder_row
xr1 pa1 pb0 wl_en wl1 vdd vss row_decoder_row
xr2 pa2 pb0 wl_en wl2 vdd vss row_decoder_row
xr3 pa3 pb0 wl_en wl3 vdd vss row_decoder_row
xr4 pa0 pb1 wl_en wl4 vdd vss row_decoder_row
xr5 pa1 pb1 wl_en wl5 vdd vss row_decoder_row
xr6 pa2 pb1 wl_en wl6 vdd vss row_decoder_row
xr7 pa3 pb1 wl_en wl7 vdd vss row_decoder_row
xr8 pa0 pb2 wl_en wl8 vdd vss row_decoder_row
xr9 pa1 pb2 wl_en wl9 vdd vss row_decoder_row
xr10 pa2 pb2 wl_en wl10 vdd vss row_decoder_row
xr11 pa3 pb2 wl_en wl11 vdd vss row_decoder_row
xr12 pa0 pb3 wl_en wl12 vdd vss row_decoder_row
xr13 pa1 pb3 wl_en wl13 vdd vss row_decoder_row
xr14 pa2 pb3 wl_en wl14 vdd vss row_decoder_row
xr15 pa3 pb3 wl_en wl15 vdd vss row_decoder_row

* wires along the 16 rows, about 40 um each at 0.15 fF/um
cwl_en wl_en vss 6f
cpa0 pa0 vss 6f
cpa1 pa1 vss 6f
cpa2 pa2 vss 6f
cpa3 pa3 vss 6f
cpb0 pb0 vss 6f
cpb1 pb1 vss 6f
cpb2 pb2 vss 6f
cpb3 pb3 vss 6f
.ends

* predecoder gate, drives four row nand3 inputs and its wire
.subckt row_decoder_and2 a b y vdd vss
xna y_b a n1 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xnb n1 b vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xpa y_b a vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xpb y_b b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* 2x inverter for about 15 fF of gates and wire
xn y y_b vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xp y y_b vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
.ends

* one row: nand3 on the predecoded lines and wl_en, then the wordline driver
.subckt row_decoder_row pa pb en wl vdd vss
* series stack at 3x minimum so the fall matches a minimum inverter
xna wl_b en n1 vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xnb n1 pa n2 vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xnc n2 pb vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xpa wl_b en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xpb wl_b pa vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xpc wl_b pb vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* driver for 16 cells, about 24 fF with 0.6 um access gates and wire
xn wl wl_b vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xp wl wl_b vdd vdd sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 ad=0.9744 as=0.9744 pd=7.3 ps=7.3
.ends
