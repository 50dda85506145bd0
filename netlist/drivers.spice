* Logic-side drivers and loads for benches and the closed-loop deck

* Output stage of a two-stage buffer, about sky130_fd_sc_hd__buf_2 strength
.subckt logic_drv in out vdd vss
xmp1 mid in vdd vdd sky130_fd_pr__pfet_01v8 w=0.64 l=0.15 ad=0.186 as=0.186 pd=1.86 ps=1.86
xmn1 mid in vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmp2 out mid vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmn2 out mid vss vss sky130_fd_pr__nfet_01v8 w=1.3 l=0.15 ad=0.377 as=0.377 pd=3.18 ps=3.18
cw out vss 2f
.ends

* Final inverter of a standard-cell output, driven from an inverted bridge in the closed loop
.subckt logic_out_stage in out vdd vss
xmp out in vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmn out in vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.189 as=0.189 pd=1.88 ps=1.88
cw out vss 2f
.ends

* Input pin of a standard cell, gate capacitance of a D flip-flop input
.subckt logic_load in vss
c1 in vss 2.5f
.ends
