* TDC: front end, code drivers, 28-cell line and the bias diode

.subckt tdc_line vdd vss ibias start stop pvt_cap_b5 pvt_cap_b4 pvt_cap_b3 pvt_cap_b2 pvt_cap_b1 pvt_cap_b0 tdc_coarse_b1 tdc_coarse_b0
+ q27 q26 q25 q24 q23 q22 q21 q20 q19 q18 q17 q16 q15 q14 q13 q12 q11 q10 q9 q8 q7 q6 q5 q4 q3 q2 q1 q0
x0 vdd vss ibias start tap1 stop pvt_cap_b5 pvt_cap_b4 pvt_cap_b3 pvt_cap_b2 pvt_cap_b1 pvt_cap_b0 tdc_coarse_b1 tdc_coarse_b0 q0 tdc_cell
x1 vdd vss ibias tap1 tap2 stop pvt_cap_b5 pvt_cap_b4 pvt_cap_b3 pvt_cap_b2 pvt_cap_b1 pvt_cap_b0 tdc_coarse_b1 tdc_coarse_b0 q1 tdc_cell
x2 vdd vss ibias tap2 tap3 stop pvt_cap_b5 pvt_cap_b4 pvt_cap_b3 pvt_cap_b2 pvt_cap_b1 pvt_cap_b0 tdc_coarse_b1 tdc_coarse_b0 q2 tdc_cell
x3 vdd vss ibias tap3 tap4 stop pvt_cap_b5 pvt_cap_b4 pvt_cap_b3 pvt_cap_b2 pvt_cap_b1 pvt_cap_b0 tdc_coarse_b1 tdc_coarse_b0 q3 tdc_cell
x4 vdd vss ibias tap4 tap5 stop pvt_cap_b5 pvt_cap_b4 pvt_cap_b3 pvt_cap_b2 pvt_cap_b1 pvt_cap_b0 tdc_coarse_b1 tdc_coarse_b0 q4 tdc_cell
x5 vdd vss ibias tap5 tap6 stop pvt_cap_b5 pvt_cap_b4 pvt_cap_b3 pvt_cap_b2 pvt_cap_b1 pvt_cap_b0 tdc_coarse_b1 tdc_coarse_b0 q5 tdc_cell
x6 vdd vss ibias tap6 tap7 stop pvt_cap_b5 pvt_cap_b4 pvt_cap_b3 pvt_cap_b2 pvt_cap_b1 pvt_cap_b0 tdc_coarse_b1 tdc_coarse_b0 q6 tdc_cell
x7 vdd vss ibias tap7 tap8 stop pvt_cap_b5 pvt_cap_b4 pvt_cap_b3 pvt_cap_b2 pvt_cap_b1 pvt_cap_b0 tdc_coarse_b1 tdc_coarse_b0 q7 tdc_cell
x8 vdd vss ibias tap8 tap9 stop pvt_cap_b5 pvt_cap_b4 pvt_cap_b3 pvt_cap_b2 pvt_cap_b1 pvt_cap_b0 tdc_coarse_b1 tdc_coarse_b0 q8 tdc_cell
x9 vdd vss ibias tap9 tap10 stop pvt_cap_b5 pvt_cap_b4 pvt_cap_b3 pvt_cap_b2 pvt_cap_b1 pvt_cap_b0 tdc_coarse_b1 tdc_coarse_b0 q9 tdc_cell
x10 vdd vss ibias tap10 tap11 stop pvt_cap_b5 pvt_cap_b4 pvt_cap_b3 pvt_cap_b2 pvt_cap_b1 pvt_cap_b0 tdc_coarse_b1 tdc_coarse_b0 q10 tdc_cell
x11 vdd vss ibias tap11 tap12 stop pvt_cap_b5 pvt_cap_b4 pvt_cap_b3 pvt_cap_b2 pvt_cap_b1 pvt_cap_b0 tdc_coarse_b1 tdc_coarse_b0 q11 tdc_cell
x12 vdd vss ibias tap12 tap13 stop pvt_cap_b5 pvt_cap_b4 pvt_cap_b3 pvt_cap_b2 pvt_cap_b1 pvt_cap_b0 tdc_coarse_b1 tdc_coarse_b0 q12 tdc_cell
x13 vdd vss ibias tap13 tap14 stop pvt_cap_b5 pvt_cap_b4 pvt_cap_b3 pvt_cap_b2 pvt_cap_b1 pvt_cap_b0 tdc_coarse_b1 tdc_coarse_b0 q13 tdc_cell
x14 vdd vss ibias tap14 tap15 stop pvt_cap_b5 pvt_cap_b4 pvt_cap_b3 pvt_cap_b2 pvt_cap_b1 pvt_cap_b0 tdc_coarse_b1 tdc_coarse_b0 q14 tdc_cell
x15 vdd vss ibias tap15 tap16 stop pvt_cap_b5 pvt_cap_b4 pvt_cap_b3 pvt_cap_b2 pvt_cap_b1 pvt_cap_b0 tdc_coarse_b1 tdc_coarse_b0 q15 tdc_cell
x16 vdd vss ibias tap16 tap17 stop pvt_cap_b5 pvt_cap_b4 pvt_cap_b3 pvt_cap_b2 pvt_cap_b1 pvt_cap_b0 tdc_coarse_b1 tdc_coarse_b0 q16 tdc_cell
x17 vdd vss ibias tap17 tap18 stop pvt_cap_b5 pvt_cap_b4 pvt_cap_b3 pvt_cap_b2 pvt_cap_b1 pvt_cap_b0 tdc_coarse_b1 tdc_coarse_b0 q17 tdc_cell
x18 vdd vss ibias tap18 tap19 stop pvt_cap_b5 pvt_cap_b4 pvt_cap_b3 pvt_cap_b2 pvt_cap_b1 pvt_cap_b0 tdc_coarse_b1 tdc_coarse_b0 q18 tdc_cell
x19 vdd vss ibias tap19 tap20 stop pvt_cap_b5 pvt_cap_b4 pvt_cap_b3 pvt_cap_b2 pvt_cap_b1 pvt_cap_b0 tdc_coarse_b1 tdc_coarse_b0 q19 tdc_cell
x20 vdd vss ibias tap20 tap21 stop pvt_cap_b5 pvt_cap_b4 pvt_cap_b3 pvt_cap_b2 pvt_cap_b1 pvt_cap_b0 tdc_coarse_b1 tdc_coarse_b0 q20 tdc_cell
x21 vdd vss ibias tap21 tap22 stop pvt_cap_b5 pvt_cap_b4 pvt_cap_b3 pvt_cap_b2 pvt_cap_b1 pvt_cap_b0 tdc_coarse_b1 tdc_coarse_b0 q21 tdc_cell
x22 vdd vss ibias tap22 tap23 stop pvt_cap_b5 pvt_cap_b4 pvt_cap_b3 pvt_cap_b2 pvt_cap_b1 pvt_cap_b0 tdc_coarse_b1 tdc_coarse_b0 q22 tdc_cell
x23 vdd vss ibias tap23 tap24 stop pvt_cap_b5 pvt_cap_b4 pvt_cap_b3 pvt_cap_b2 pvt_cap_b1 pvt_cap_b0 tdc_coarse_b1 tdc_coarse_b0 q23 tdc_cell
x24 vdd vss ibias tap24 tap25 stop pvt_cap_b5 pvt_cap_b4 pvt_cap_b3 pvt_cap_b2 pvt_cap_b1 pvt_cap_b0 tdc_coarse_b1 tdc_coarse_b0 q24 tdc_cell
x25 vdd vss ibias tap25 tap26 stop pvt_cap_b5 pvt_cap_b4 pvt_cap_b3 pvt_cap_b2 pvt_cap_b1 pvt_cap_b0 tdc_coarse_b1 tdc_coarse_b0 q25 tdc_cell
x26 vdd vss ibias tap26 tap27 stop pvt_cap_b5 pvt_cap_b4 pvt_cap_b3 pvt_cap_b2 pvt_cap_b1 pvt_cap_b0 tdc_coarse_b1 tdc_coarse_b0 q26 tdc_cell
x27 vdd vss ibias tap27 tap28 stop pvt_cap_b5 pvt_cap_b4 pvt_cap_b3 pvt_cap_b2 pvt_cap_b1 pvt_cap_b0 tdc_coarse_b1 tdc_coarse_b0 q27 tdc_cell

* long lines along the 28 cells
* Estimated at a 20 um cell pitch and 0.1 fF/um of wire, 2 fF a cell and 56 fF a line.
cw_stop stop vss 56f
cw_ibias ibias vss 56f
cw_cap5 pvt_cap_b5 vss 56f
cw_cap4 pvt_cap_b4 vss 56f
cw_cap3 pvt_cap_b3 vss 56f
cw_cap2 pvt_cap_b2 vss 56f
cw_cap1 pvt_cap_b1 vss 56f
cw_cap0 pvt_cap_b0 vss 56f
cw_coarse1 tdc_coarse_b1 vss 56f
cw_coarse0 tdc_coarse_b0 vss 56f
.ends

.subckt tdc vdd vss ibias up dn ref comp phase pvt_cap5 pvt_cap4 pvt_cap3 pvt_cap2 pvt_cap1 pvt_cap0 tdc_coarse1 tdc_coarse0
+ q27 q26 q25 q24 q23 q22 q21 q20 q19 q18 q17 q16 q15 q14 q13 q12 q11 q10 q9 q8 q7 q6 q5 q4 q3 q2 q1 q0 sign
xfront vdd vss up dn ref comp phase start stop sign tdc_front

* code drivers
* The bank switches are PMOS, so each PVT_CAP bit is inverted here. The inverters also hold the
* gate lines against the kick of 28 switch channels, which moved a logic output by about 0.7 V.
* Each inverter is sized with its bit's weight (1/0.5 um for bit 0, eight 4/2 um fingers for bit 5),
* because a softer line lets its switches' channels load mid more: with one 4/2 um inverter on
* every bit, bit 5 weighed 1.7 LSB. The coarse bits are inverted the same way and turned round
* again in each cell. Their lines only carry 56 static gates, so 1/0.5 um is enough.
xcode5_p pvt_cap_b5 pvt_cap5 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=8
xcode5_n pvt_cap_b5 pvt_cap5 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=8
xcode4_p pvt_cap_b4 pvt_cap4 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=4
xcode4_n pvt_cap_b4 pvt_cap4 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=4
xcode3_p pvt_cap_b3 pvt_cap3 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=2
xcode3_n pvt_cap_b3 pvt_cap3 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=2
xcode2_p pvt_cap_b2 pvt_cap2 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=1
xcode2_n pvt_cap_b2 pvt_cap2 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=1
xcode1_p pvt_cap_b1 pvt_cap1 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=1
xcode1_n pvt_cap_b1 pvt_cap1 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=1
xcode0_p pvt_cap_b0 pvt_cap0 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=1
xcode0_n pvt_cap_b0 pvt_cap0 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=1
xcoarse1_p tdc_coarse_b1 tdc_coarse1 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=1
xcoarse1_n tdc_coarse_b1 tdc_coarse1 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=1
xcoarse0_p tdc_coarse_b0 tdc_coarse0 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=1
xcoarse0_n tdc_coarse_b0 tdc_coarse0 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=1
* wire from the logic's outputs, about 10 um each
cw_driver_net5 pvt_cap5 vss 1f
cw_driver_net4 pvt_cap4 vss 1f
cw_driver_net3 pvt_cap3 vss 1f
cw_driver_net2 pvt_cap2 vss 1f
cw_driver_net1 pvt_cap1 vss 1f
cw_driver_net0 pvt_cap0 vss 1f
cw_coarse_net1 tdc_coarse1 vss 1f
cw_coarse_net0 tdc_coarse0 vss 1f

xline vdd vss ibias start stop pvt_cap_b5 pvt_cap_b4 pvt_cap_b3 pvt_cap_b2 pvt_cap_b1 pvt_cap_b0 tdc_coarse_b1 tdc_coarse_b0
+ q27 q26 q25 q24 q23 q22 q21 q20 q19 q18 q17 q16 q15 q14 q13 q12 q11 q10 q9 q8 q7 q6 q5 q4 q3 q2 q1 q0 tdc_line

* mirror reference for the starving devices, one finger of their geometry
* Each cell mirrors it 130 to 240 times, so ibias_tdc sets about 1.5 mA per cell while an edge runs.
xdiode ibias ibias vss vss sky130_fd_pr__nfet_01v8 L=0.5 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=1
.ends
