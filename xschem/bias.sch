v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Beta multiplier with start-up leg, CTAT leg for a flat ibias_dco, start boost on ibias_tdc} 0 -520 0 0 0.4 0.4 {}
T {The boost fires once per enable. Mboost_latch cuts the comparator when boost_done rises, and only en low rearms it.} 0 -430 0 0 0.2 0.2 {}
T {Wire loads: about 0.1 fF/um, local nets 1 to 8 fF, each output line about 300 um to its block} 0 -470 0 0 0.2 0.2 {}
C {devices/iopin.sym} 0 -380 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} 0 -340 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} 0 -300 0 0 {name=p3 lab=en}
C {devices/opin.sym} 200 -380 0 0 {name=p4 lab=ibias_ldo}
C {devices/opin.sym} 200 -340 0 0 {name=p5 lab=ibias_dco}
C {devices/opin.sym} 200 -300 0 0 {name=p6 lab=ibias_tdc}

C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=Mmirror_a L=2 W=8 nf=1 mult=1 ad="'W * 0.29'" as="'W * 0.29'" pd="'2*(W + 0.29)'" ps="'2*(W + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l1 lab=vdd}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=pmos_gate}
C {devices/lab_pin.sym} 20 30 0 0 {name=l3 lab=nmos_gate}
C {devices/lab_pin.sym} 20 0 0 0 {name=l4 lab=vdd}
T {L=2 for mirror accuracy} 40 30 0 0 0.2 0.2 {}

C {sky130_fd_pr/pfet_01v8.sym} 300 0 0 0 {name=Mmirror_b L=2 W=8 nf=1 mult=1 ad="'W * 0.29'" as="'W * 0.29'" pd="'2*(W + 0.29)'" ps="'2*(W + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 -30 0 0 {name=l5 lab=vdd}
C {devices/lab_pin.sym} 280 0 0 0 {name=l6 lab=pmos_gate}
C {devices/lab_pin.sym} 320 30 0 0 {name=l7 lab=pmos_gate}
C {devices/lab_pin.sym} 320 0 0 0 {name=l8 lab=vdd}
T {matches Mmirror_a} 340 30 0 0 0.2 0.2 {}

C {sky130_fd_pr/nfet_01v8.sym} 600 0 0 0 {name=Mdiode L=2 W=4 nf=1 mult=1 ad="'W * 0.29'" as="'W * 0.29'" pd="'2*(W + 0.29)'" ps="'2*(W + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 -30 0 0 {name=l9 lab=nmos_gate}
C {devices/lab_pin.sym} 580 0 0 0 {name=l10 lab=nmos_gate}
C {devices/lab_pin.sym} 620 30 0 0 {name=l11 lab=vss}
C {devices/lab_pin.sym} 620 0 0 0 {name=l12 lab=vss}
T {unit device, long for matching} 640 30 0 0 0.2 0.2 {}

C {sky130_fd_pr/nfet_01v8.sym} 900 0 0 0 {name=Mratio L=2 W=4 nf=1 mult=4 ad="'W * 0.29'" as="'W * 0.29'" pd="'2*(W + 0.29)'" ps="'2*(W + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 -30 0 0 {name=l13 lab=pmos_gate}
C {devices/lab_pin.sym} 880 0 0 0 {name=l14 lab=nmos_gate}
C {devices/lab_pin.sym} 920 30 0 0 {name=l15 lab=degeneration}
C {devices/lab_pin.sym} 920 0 0 0 {name=l16 lab=vss}
T {4x unit, ln 4 across R} 940 30 0 0 0.2 0.2 {}

C {sky130_fd_pr/res_high_po.sym} 0 300 0 0 {name=Rdegeneration W=1 L=40 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 270 0 0 {name=l17 lab=degeneration}
C {devices/lab_pin.sym} 0 330 0 0 {name=l18 lab=vss}
C {devices/lab_pin.sym} -20 300 0 0 {name=l19 lab=vss}
T {13 kohm sets the 5 uA unit} 40 330 0 0 0.2 0.2 {}

C {sky130_fd_pr/pfet_01v8.sym} 300 300 0 0 {name=Mout_ldo L=2 W=8 nf=1 mult=1 ad="'W * 0.29'" as="'W * 0.29'" pd="'2*(W + 0.29)'" ps="'2*(W + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 270 0 0 {name=l20 lab=vdd}
C {devices/lab_pin.sym} 280 300 0 0 {name=l21 lab=pmos_gate}
C {devices/lab_pin.sym} 320 330 0 0 {name=l22 lab=ibias_ldo}
C {devices/lab_pin.sym} 320 300 0 0 {name=l23 lab=vdd}
T {1x unit, 5 uA} 340 330 0 0 0.2 0.2 {}

C {sky130_fd_pr/pfet_01v8.sym} 600 300 0 0 {name=Mout_tdc L=2 W=8 nf=1 mult=2 ad="'W * 0.29'" as="'W * 0.29'" pd="'2*(W + 0.29)'" ps="'2*(W + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 270 0 0 {name=l24 lab=vdd}
C {devices/lab_pin.sym} 580 300 0 0 {name=l25 lab=pmos_gate}
C {devices/lab_pin.sym} 620 330 0 0 {name=l26 lab=ibias_tdc}
C {devices/lab_pin.sym} 620 300 0 0 {name=l27 lab=vdd}
T {2x unit, 10 uA} 640 330 0 0 0.2 0.2 {}

C {sky130_fd_pr/pfet_01v8.sym} 900 300 0 0 {name=Mout_dco_ptat L=2 W=7.2 nf=1 mult=1 ad="'W * 0.29'" as="'W * 0.29'" pd="'2*(W + 0.29)'" ps="'2*(W + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 270 0 0 {name=l28 lab=vdd}
C {devices/lab_pin.sym} 880 300 0 0 {name=l29 lab=pmos_gate}
C {devices/lab_pin.sym} 920 330 0 0 {name=l30 lab=ibias_dco}
C {devices/lab_pin.sym} 920 300 0 0 {name=l31 lab=vdd}
T {0.9x unit, PTAT share of ibias_dco} 940 330 0 0 0.2 0.2 {}

C {sky130_fd_pr/pfet_01v8.sym} 0 600 0 0 {name=Mctat_bias L=2 W=2 nf=1 mult=1 ad="'W * 0.29'" as="'W * 0.29'" pd="'2*(W + 0.29)'" ps="'2*(W + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 570 0 0 {name=l32 lab=vdd}
C {devices/lab_pin.sym} -20 600 0 0 {name=l33 lab=pmos_gate}
C {devices/lab_pin.sym} 20 630 0 0 {name=l34 lab=ctat_fb}
C {devices/lab_pin.sym} 20 600 0 0 {name=l35 lab=vdd}
T {quarter unit keeps Msense in weak inversion} 40 630 0 0 0.2 0.2 {}

C {sky130_fd_pr/nfet_01v8.sym} 300 600 0 0 {name=Msense L=1 W=80 nf=1 mult=1 ad="'W * 0.29'" as="'W * 0.29'" pd="'2*(W + 0.29)'" ps="'2*(W + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 570 0 0 {name=l36 lab=ctat_fb}
C {devices/lab_pin.sym} 280 600 0 0 {name=l37 lab=ctat_x}
C {devices/lab_pin.sym} 320 630 0 0 {name=l38 lab=vss}
C {devices/lab_pin.sym} 320 600 0 0 {name=l39 lab=vss}
T {weak inversion, Vgs falls about 1 mV/K} 340 630 0 0 0.2 0.2 {}

C {sky130_fd_pr/nfet_01v8.sym} 600 600 0 0 {name=Mfollow L=1 W=8 nf=1 mult=1 ad="'W * 0.29'" as="'W * 0.29'" pd="'2*(W + 0.29)'" ps="'2*(W + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 570 0 0 {name=l40 lab=ctat_gate}
C {devices/lab_pin.sym} 580 600 0 0 {name=l41 lab=ctat_fb}
C {devices/lab_pin.sym} 620 630 0 0 {name=l42 lab=ctat_x}
C {devices/lab_pin.sym} 620 600 0 0 {name=l43 lab=vss}
T {holds Vgs of Msense on Rctat} 640 630 0 0 0.2 0.2 {}

C {sky130_fd_pr/res_high_po.sym} 900 600 0 0 {name=Rctat W=1 L=540 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 900 570 0 0 {name=l44 lab=ctat_x}
C {devices/lab_pin.sym} 900 630 0 0 {name=l45 lab=ctat_bottom}
C {devices/lab_pin.sym} 880 600 0 0 {name=l46 lab=vss}
T {180 kohm, 2.7 uA CTAT unit} 940 630 0 0 0.2 0.2 {}

C {sky130_fd_pr/nfet_01v8.sym} 0 900 0 0 {name=Mctat_enable L=0.15 W=10 nf=1 mult=1 ad="'W * 0.29'" as="'W * 0.29'" pd="'2*(W + 0.29)'" ps="'2*(W + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 870 0 0 {name=l47 lab=ctat_bottom}
C {devices/lab_pin.sym} -20 900 0 0 {name=l48 lab=en}
C {devices/lab_pin.sym} 20 930 0 0 {name=l49 lab=vss}
C {devices/lab_pin.sym} 20 900 0 0 {name=l50 lab=vss}
T {opens Rctat while disabled, 0.3 kohm on} 40 930 0 0 0.2 0.2 {}

C {sky130_fd_pr/pfet_01v8.sym} 300 900 0 0 {name=Mctat_diode L=1 W=64 nf=1 mult=1 ad="'W * 0.29'" as="'W * 0.29'" pd="'2*(W + 0.29)'" ps="'2*(W + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 870 0 0 {name=l51 lab=vdd}
C {devices/lab_pin.sym} 280 900 0 0 {name=l52 lab=ctat_gate}
C {devices/lab_pin.sym} 320 930 0 0 {name=l53 lab=ctat_gate}
C {devices/lab_pin.sym} 320 900 0 0 {name=l54 lab=vdd}
T {wide for headroom at ss -40 C} 340 930 0 0 0.2 0.2 {}

C {sky130_fd_pr/pfet_01v8.sym} 600 900 0 0 {name=Mout_dco_ctat L=1 W=64 nf=1 mult=2 ad="'W * 0.29'" as="'W * 0.29'" pd="'2*(W + 0.29)'" ps="'2*(W + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 870 0 0 {name=l55 lab=vdd}
C {devices/lab_pin.sym} 580 900 0 0 {name=l56 lab=ctat_gate}
C {devices/lab_pin.sym} 620 930 0 0 {name=l57 lab=ibias_dco}
C {devices/lab_pin.sym} 620 900 0 0 {name=l58 lab=vdd}
T {2x CTAT unit, flat sum with the PTAT share} 640 930 0 0 0.2 0.2 {}

C {sky130_fd_pr/pfet_01v8.sym} 900 900 0 0 {name=Mctat_off L=0.15 W=1 nf=1 mult=1 ad="'W * 0.29'" as="'W * 0.29'" pd="'2*(W + 0.29)'" ps="'2*(W + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 870 0 0 {name=l59 lab=vdd}
C {devices/lab_pin.sym} 880 900 0 0 {name=l60 lab=en}
C {devices/lab_pin.sym} 920 930 0 0 {name=l61 lab=ctat_gate}
C {devices/lab_pin.sym} 920 900 0 0 {name=l62 lab=vdd}
T {holds CTAT mirror off, en low} 940 930 0 0 0.2 0.2 {}

C {sky130_fd_pr/pfet_01v8.sym} 0 1200 0 0 {name=Mboost L=0.5 W=12 nf=1 mult=1 ad="'W * 0.29'" as="'W * 0.29'" pd="'2*(W + 0.29)'" ps="'2*(W + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 1170 0 0 {name=l63 lab=vdd}
C {devices/lab_pin.sym} -20 1200 0 0 {name=l64 lab=pmos_gate}
C {devices/lab_pin.sym} 20 1230 0 0 {name=l65 lab=boost_drain}
C {devices/lab_pin.sym} 20 1200 0 0 {name=l66 lab=vdd}
T {short and small, so it barely loads pmos_gate} 40 1230 0 0 0.2 0.2 {}

C {sky130_fd_pr/pfet_01v8.sym} 300 1200 0 0 {name=Mboost_switch L=0.15 W=2 nf=1 mult=1 ad="'W * 0.29'" as="'W * 0.29'" pd="'2*(W + 0.29)'" ps="'2*(W + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 1170 0 0 {name=l67 lab=boost_drain}
C {devices/lab_pin.sym} 280 1200 0 0 {name=l68 lab=boost_done}
C {devices/lab_pin.sym} 320 1230 0 0 {name=l69 lab=ibias_tdc}
C {devices/lab_pin.sym} 320 1200 0 0 {name=l70 lab=vdd}
T {passes the boost until boost_done rises} 340 1230 0 0 0.2 0.2 {}

C {sky130_fd_pr/pfet_01v8.sym} 600 1200 0 0 {name=Mboost_pullup L=2 W=12 nf=1 mult=1 ad="'W * 0.29'" as="'W * 0.29'" pd="'2*(W + 0.29)'" ps="'2*(W + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 1170 0 0 {name=l71 lab=vdd}
C {devices/lab_pin.sym} 580 1200 0 0 {name=l72 lab=pmos_gate}
C {devices/lab_pin.sym} 620 1230 0 0 {name=l73 lab=boost_pull}
C {devices/lab_pin.sym} 620 1200 0 0 {name=l74 lab=vdd}
T {1.5 units against Mboost_sense set the trip point} 640 1230 0 0 0.2 0.2 {}

C {sky130_fd_pr/pfet_01v8.sym} 900 1200 0 0 {name=Mboost_latch L=0.15 W=1 nf=1 mult=1 ad="'W * 0.29'" as="'W * 0.29'" pd="'2*(W + 0.29)'" ps="'2*(W + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 1170 0 0 {name=l75 lab=boost_pull}
C {devices/lab_pin.sym} 880 1200 0 0 {name=l76 lab=boost_done}
C {devices/lab_pin.sym} 920 1230 0 0 {name=l77 lab=boost_on}
C {devices/lab_pin.sym} 920 1200 0 0 {name=l78 lab=vdd}
T {cuts the pull-up once the boost ends} 940 1230 0 0 0.2 0.2 {}

C {sky130_fd_pr/pfet_01v8.sym} 0 1500 0 0 {name=Mboost_done_p L=0.15 W=0.42 nf=1 mult=1 ad="'W * 0.29'" as="'W * 0.29'" pd="'2*(W + 0.29)'" ps="'2*(W + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 1470 0 0 {name=l79 lab=vdd}
C {devices/lab_pin.sym} -20 1500 0 0 {name=l80 lab=boost_on}
C {devices/lab_pin.sym} 20 1530 0 0 {name=l81 lab=boost_done}
C {devices/lab_pin.sym} 20 1500 0 0 {name=l82 lab=vdd}
T {inverter, boost_done} 40 1530 0 0 0.2 0.2 {}

C {sky130_fd_pr/nfet_01v8.sym} 300 1500 0 0 {name=Mboost_done_n L=0.15 W=0.42 nf=1 mult=1 ad="'W * 0.29'" as="'W * 0.29'" pd="'2*(W + 0.29)'" ps="'2*(W + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 1470 0 0 {name=l83 lab=boost_done}
C {devices/lab_pin.sym} 280 1500 0 0 {name=l84 lab=boost_on}
C {devices/lab_pin.sym} 320 1530 0 0 {name=l85 lab=vss}
C {devices/lab_pin.sym} 320 1500 0 0 {name=l86 lab=vss}
T {inverter, boost_done} 340 1530 0 0 0.2 0.2 {}

C {sky130_fd_pr/pfet_01v8.sym} 600 1500 0 0 {name=Mboost_reset L=0.15 W=1 nf=1 mult=1 ad="'W * 0.29'" as="'W * 0.29'" pd="'2*(W + 0.29)'" ps="'2*(W + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 1470 0 0 {name=l87 lab=vdd}
C {devices/lab_pin.sym} 580 1500 0 0 {name=l88 lab=en}
C {devices/lab_pin.sym} 620 1530 0 0 {name=l89 lab=boost_on}
C {devices/lab_pin.sym} 620 1500 0 0 {name=l90 lab=vdd}
T {rearms the boost while en is low} 640 1530 0 0 0.2 0.2 {}

C {sky130_fd_pr/nfet_01v8.sym} 900 1500 0 0 {name=Mboost_sense L=0.5 W=1 nf=1 mult=1 ad="'W * 0.29'" as="'W * 0.29'" pd="'2*(W + 0.29)'" ps="'2*(W + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 1470 0 0 {name=l91 lab=boost_on}
C {devices/lab_pin.sym} 880 1500 0 0 {name=l92 lab=ibias_tdc}
C {devices/lab_pin.sym} 920 1530 0 0 {name=l93 lab=vss}
C {devices/lab_pin.sym} 920 1500 0 0 {name=l94 lab=vss}
T {same as the TDC reference diode} 940 1530 0 0 0.2 0.2 {}

C {sky130_fd_pr/pfet_01v8.sym} 0 1800 0 0 {name=Mdisable L=0.15 W=1 nf=1 mult=1 ad="'W * 0.29'" as="'W * 0.29'" pd="'2*(W + 0.29)'" ps="'2*(W + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 1770 0 0 {name=l95 lab=vdd}
C {devices/lab_pin.sym} -20 1800 0 0 {name=l96 lab=en}
C {devices/lab_pin.sym} 20 1830 0 0 {name=l97 lab=pmos_gate}
C {devices/lab_pin.sym} 20 1800 0 0 {name=l98 lab=vdd}
T {holds mirrors off, en low} 40 1830 0 0 0.2 0.2 {}

C {sky130_fd_pr/pfet_01v8.sym} 300 1800 0 0 {name=Mstart_load L=15 W=0.42 nf=1 mult=1 ad="'W * 0.29'" as="'W * 0.29'" pd="'2*(W + 0.29)'" ps="'2*(W + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 1770 0 0 {name=l99 lab=vdd}
C {devices/lab_pin.sym} 280 1800 0 0 {name=l100 lab=vss}
C {devices/lab_pin.sym} 320 1830 0 0 {name=l101 lab=startup_kick}
C {devices/lab_pin.sym} 320 1800 0 0 {name=l102 lab=vdd}
T {weak pull-up, 0.7 uA; L=20 bin has Pclm < 0 at ss} 340 1830 0 0 0.2 0.2 {}

C {sky130_fd_pr/nfet_01v8.sym} 600 1800 0 0 {name=Mstart_sense L=0.5 W=4 nf=1 mult=1 ad="'W * 0.29'" as="'W * 0.29'" pd="'2*(W + 0.29)'" ps="'2*(W + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 1770 0 0 {name=l103 lab=startup_kick}
C {devices/lab_pin.sym} 580 1800 0 0 {name=l104 lab=nmos_gate}
C {devices/lab_pin.sym} 620 1830 0 0 {name=l105 lab=vss}
C {devices/lab_pin.sym} 620 1800 0 0 {name=l106 lab=vss}
T {beats the pull-up at every corner} 640 1830 0 0 0.2 0.2 {}

C {sky130_fd_pr/nfet_01v8.sym} 900 1800 0 0 {name=Mstart L=0.15 W=1 nf=1 mult=1 ad="'W * 0.29'" as="'W * 0.29'" pd="'2*(W + 0.29)'" ps="'2*(W + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 1770 0 0 {name=l107 lab=pmos_gate}
C {devices/lab_pin.sym} 880 1800 0 0 {name=l108 lab=startup_kick}
C {devices/lab_pin.sym} 920 1830 0 0 {name=l109 lab=startup_tail}
C {devices/lab_pin.sym} 920 1800 0 0 {name=l110 lab=vss}
T {pulls mirror gate down} 940 1830 0 0 0.2 0.2 {}

C {sky130_fd_pr/nfet_01v8.sym} 0 2100 0 0 {name=Mstart_enable L=0.15 W=1 nf=1 mult=1 ad="'W * 0.29'" as="'W * 0.29'" pd="'2*(W + 0.29)'" ps="'2*(W + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 2070 0 0 {name=l111 lab=startup_tail}
C {devices/lab_pin.sym} -20 2100 0 0 {name=l112 lab=en}
C {devices/lab_pin.sym} 20 2130 0 0 {name=l113 lab=vss}
C {devices/lab_pin.sym} 20 2100 0 0 {name=l114 lab=vss}
T {no kick while disabled} 40 2130 0 0 0.2 0.2 {}

C {devices/capa.sym} 0 2400 0 0 {name=Cw_pmos_gate m=1 value=8f}
C {devices/lab_pin.sym} 0 2370 0 0 {name=l115 lab=pmos_gate}
C {devices/lab_pin.sym} 0 2430 0 0 {name=l116 lab=vss}
C {devices/capa.sym} 100 2400 0 0 {name=Cw_nmos_gate m=1 value=3f}
C {devices/lab_pin.sym} 100 2370 0 0 {name=l117 lab=nmos_gate}
C {devices/lab_pin.sym} 100 2430 0 0 {name=l118 lab=vss}
C {devices/capa.sym} 200 2400 0 0 {name=Cw_degeneration m=1 value=2f}
C {devices/lab_pin.sym} 200 2370 0 0 {name=l119 lab=degeneration}
C {devices/lab_pin.sym} 200 2430 0 0 {name=l120 lab=vss}
C {devices/capa.sym} 300 2400 0 0 {name=Cw_ctat_fb m=1 value=2f}
C {devices/lab_pin.sym} 300 2370 0 0 {name=l121 lab=ctat_fb}
C {devices/lab_pin.sym} 300 2430 0 0 {name=l122 lab=vss}
C {devices/capa.sym} 400 2400 0 0 {name=Cw_ctat_x m=1 value=3f}
C {devices/lab_pin.sym} 400 2370 0 0 {name=l123 lab=ctat_x}
C {devices/lab_pin.sym} 400 2430 0 0 {name=l124 lab=vss}
C {devices/capa.sym} 500 2400 0 0 {name=Cw_ctat_gate m=1 value=5f}
C {devices/lab_pin.sym} 500 2370 0 0 {name=l125 lab=ctat_gate}
C {devices/lab_pin.sym} 500 2430 0 0 {name=l126 lab=vss}
C {devices/capa.sym} 600 2400 0 0 {name=Cw_boost_on m=1 value=2f}
C {devices/lab_pin.sym} 600 2370 0 0 {name=l127 lab=boost_on}
C {devices/lab_pin.sym} 600 2430 0 0 {name=l128 lab=vss}
C {devices/capa.sym} 700 2400 0 0 {name=Cw_boost_drain m=1 value=2f}
C {devices/lab_pin.sym} 700 2370 0 0 {name=l129 lab=boost_drain}
C {devices/lab_pin.sym} 700 2430 0 0 {name=l130 lab=vss}
C {devices/capa.sym} 800 2400 0 0 {name=Cw_boost_pull m=1 value=1f}
C {devices/lab_pin.sym} 800 2370 0 0 {name=l131 lab=boost_pull}
C {devices/lab_pin.sym} 800 2430 0 0 {name=l132 lab=vss}
C {devices/capa.sym} 900 2400 0 0 {name=Cw_boost_done m=1 value=1f}
C {devices/lab_pin.sym} 900 2370 0 0 {name=l133 lab=boost_done}
C {devices/lab_pin.sym} 900 2430 0 0 {name=l134 lab=vss}
C {devices/capa.sym} 1000 2400 0 0 {name=Cw_ctat_bottom m=1 value=1f}
C {devices/lab_pin.sym} 1000 2370 0 0 {name=l135 lab=ctat_bottom}
C {devices/lab_pin.sym} 1000 2430 0 0 {name=l136 lab=vss}
C {devices/capa.sym} 1100 2400 0 0 {name=Cw_startup_kick m=1 value=1f}
C {devices/lab_pin.sym} 1100 2370 0 0 {name=l137 lab=startup_kick}
C {devices/lab_pin.sym} 1100 2430 0 0 {name=l138 lab=vss}
C {devices/capa.sym} 1200 2400 0 0 {name=Cw_startup_tail m=1 value=1f}
C {devices/lab_pin.sym} 1200 2370 0 0 {name=l139 lab=startup_tail}
C {devices/lab_pin.sym} 1200 2430 0 0 {name=l140 lab=vss}
C {devices/capa.sym} 1300 2400 0 0 {name=Cw_ibias_ldo m=1 value=30f}
C {devices/lab_pin.sym} 1300 2370 0 0 {name=l141 lab=ibias_ldo}
C {devices/lab_pin.sym} 1300 2430 0 0 {name=l142 lab=vss}
C {devices/capa.sym} 1400 2400 0 0 {name=Cw_ibias_dco m=1 value=30f}
C {devices/lab_pin.sym} 1400 2370 0 0 {name=l143 lab=ibias_dco}
C {devices/lab_pin.sym} 1400 2430 0 0 {name=l144 lab=vss}
C {devices/capa.sym} 1500 2400 0 0 {name=Cw_ibias_tdc m=1 value=30f}
C {devices/lab_pin.sym} 1500 2370 0 0 {name=l145 lab=ibias_tdc}
C {devices/lab_pin.sym} 1500 2430 0 0 {name=l146 lab=vss}
