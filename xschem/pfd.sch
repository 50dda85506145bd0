v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Tri-state PFD, each flop followed by a 2 ns RC delay that is cleared on reset} -400 -300 0 0 0.4 0.4 {}
C {devices/iopin.sym} -400 -200 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -400 -160 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} -400 -120 0 0 {name=p3 lab=ref}
C {devices/ipin.sym} -400 -80 0 0 {name=p4 lab=div}
C {devices/opin.sym} -300 -120 0 0 {name=p5 lab=up}
C {devices/opin.sym} -300 -80 0 0 {name=p6 lab=dn}

T {up flop} 0 -100 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=M1 L=0.15 W=0.84 nf=1 ad="'W * 0.29'" as="'W * 0.29'" pd="'2*(W + 0.29)'" ps="'2*(W + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l1 lab=vdd}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=reset}
C {devices/lab_pin.sym} 20 30 0 0 {name=l3 lab=up_stack}
C {devices/lab_pin.sym} 20 0 0 0 {name=l4 lab=vdd}
T {2 in series, rearm only} 30 -20 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 150 0 0 {name=M2 L=0.15 W=0.84 nf=1 ad="'W * 0.29'" as="'W * 0.29'" pd="'2*(W + 0.29)'" ps="'2*(W + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 120 0 0 {name=l5 lab=up_set}
C {devices/lab_pin.sym} -20 150 0 0 {name=l6 lab=reset}
C {devices/lab_pin.sym} 20 180 0 0 {name=l7 lab=vss}
C {devices/lab_pin.sym} 20 150 0 0 {name=l8 lab=vss}
T {2x, fast clear of up_set} 30 130 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 0 0 0 {name=M3 L=0.15 W=0.84 nf=1 ad="'W * 0.29'" as="'W * 0.29'" pd="'2*(W + 0.29)'" ps="'2*(W + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 -30 0 0 {name=l9 lab=up_stack}
C {devices/lab_pin.sym} 180 0 0 0 {name=l10 lab=ref}
C {devices/lab_pin.sym} 220 30 0 0 {name=l11 lab=up_set}
C {devices/lab_pin.sym} 220 0 0 0 {name=l12 lab=vdd}
T {2 in series, rearm only} 230 -20 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 150 0 0 {name=M5 L=0.15 W=0.84 nf=1 ad="'W * 0.29'" as="'W * 0.29'" pd="'2*(W + 0.29)'" ps="'2*(W + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 120 0 0 {name=l17 lab=up_hold_b}
C {devices/lab_pin.sym} 380 150 0 0 {name=l18 lab=up_set}
C {devices/lab_pin.sym} 420 180 0 0 {name=l19 lab=up_tail}
C {devices/lab_pin.sym} 420 150 0 0 {name=l20 lab=vss}
T {2x for the series stack} 430 130 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 0 0 0 {name=M6 L=0.15 W=0.84 nf=1 ad="'W * 0.29'" as="'W * 0.29'" pd="'2*(W + 0.29)'" ps="'2*(W + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 -30 0 0 {name=l21 lab=vdd}
C {devices/lab_pin.sym} 580 0 0 0 {name=l22 lab=up_set}
C {devices/lab_pin.sym} 620 30 0 0 {name=l23 lab=up_hold_b}
C {devices/lab_pin.sym} 620 0 0 0 {name=l24 lab=vdd}
T {2x, clears on reset} 630 -20 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 150 0 0 {name=M7 L=0.15 W=0.84 nf=1 ad="'W * 0.29'" as="'W * 0.29'" pd="'2*(W + 0.29)'" ps="'2*(W + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 120 0 0 {name=l25 lab=up_tail}
C {devices/lab_pin.sym} 580 150 0 0 {name=l26 lab=ref}
C {devices/lab_pin.sym} 620 180 0 0 {name=l27 lab=vss}
C {devices/lab_pin.sym} 620 150 0 0 {name=l28 lab=vss}
T {2x for the series stack} 630 130 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 0 0 0 {name=M8 L=0.15 W=0.84 nf=1 ad="'W * 0.29'" as="'W * 0.29'" pd="'2*(W + 0.29)'" ps="'2*(W + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 -30 0 0 {name=l29 lab=vdd}
C {devices/lab_pin.sym} 780 0 0 0 {name=l30 lab=up_hold_b}
C {devices/lab_pin.sym} 820 30 0 0 {name=l31 lab=up_early}
C {devices/lab_pin.sym} 820 0 0 0 {name=l32 lab=vdd}
T {drives 50 k only} 830 -20 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 150 0 0 {name=M9 L=0.15 W=0.42 nf=1 ad="'W * 0.29'" as="'W * 0.29'" pd="'2*(W + 0.29)'" ps="'2*(W + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 120 0 0 {name=l33 lab=up_early}
C {devices/lab_pin.sym} 780 150 0 0 {name=l34 lab=up_hold_b}
C {devices/lab_pin.sym} 820 180 0 0 {name=l35 lab=vss}
C {devices/lab_pin.sym} 820 150 0 0 {name=l36 lab=vss}
T {drives 50 k only} 830 130 0 0 0.15 0.15 {}

T {up delay} 1000 -100 0 0 0.3 0.3 {}
C {sky130_fd_pr/res_high_po.sym} 1000 0 0 0 {name=R1
W=0.35
L=51
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1000 -30 0 0 {name=l37 lab=up_early}
C {devices/lab_pin.sym} 1000 30 0 0 {name=l38 lab=up_rc}
C {devices/lab_pin.sym} 980 0 0 0 {name=l39 lab=vss}
T {52 k with C1, 2.3 ns rise} 1030 -10 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1000 150 0 0 {name=C1 model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1000 120 0 0 {name=l40 lab=up_rc}
C {devices/lab_pin.sym} 1000 180 0 0 {name=l41 lab=vss}
T {54 fF with R1, 2.3 ns rise} 1030 140 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 150 0 0 {name=M10 L=0.15 W=2 nf=1 ad="'W * 0.29'" as="'W * 0.29'" pd="'2*(W + 0.29)'" ps="'2*(W + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 120 0 0 {name=l42 lab=up_rc}
C {devices/lab_pin.sym} 1180 150 0 0 {name=l43 lab=up_hold_b}
C {devices/lab_pin.sym} 1220 180 0 0 {name=l44 lab=vss}
C {devices/lab_pin.sym} 1220 150 0 0 {name=l45 lab=vss}
T {empties C1 in 50 ps} 1230 130 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1400 0 0 0 {name=M11 L=0.15 W=1.26 nf=1 ad="'W * 0.29'" as="'W * 0.29'" pd="'2*(W + 0.29)'" ps="'2*(W + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1420 -30 0 0 {name=l46 lab=vdd}
C {devices/lab_pin.sym} 1380 0 0 0 {name=l47 lab=up_rc}
C {devices/lab_pin.sym} 1420 30 0 0 {name=l48 lab=up_late_b}
C {devices/lab_pin.sym} 1420 0 0 0 {name=l49 lab=vdd}
T {small, slow RC input} 1430 -20 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 150 0 0 {name=M12 L=0.15 W=0.42 nf=1 ad="'W * 0.29'" as="'W * 0.29'" pd="'2*(W + 0.29)'" ps="'2*(W + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1420 120 0 0 {name=l50 lab=up_late_b}
C {devices/lab_pin.sym} 1380 150 0 0 {name=l51 lab=up_rc}
C {devices/lab_pin.sym} 1420 180 0 0 {name=l52 lab=vss}
C {devices/lab_pin.sym} 1420 150 0 0 {name=l53 lab=vss}
T {small, slow RC input} 1430 130 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 0 0 0 {name=M13 L=0.15 W=2 nf=1 ad="'W * 0.29'" as="'W * 0.29'" pd="'2*(W + 0.29)'" ps="'2*(W + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 -30 0 0 {name=l54 lab=vdd}
C {devices/lab_pin.sym} 1580 0 0 0 {name=l55 lab=up_late_b}
C {devices/lab_pin.sym} 1620 30 0 0 {name=l56 lab=up}
C {devices/lab_pin.sym} 1620 0 0 0 {name=l57 lab=vdd}
T {drives front end, about 15 fF} 1630 -20 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 150 0 0 {name=M14 L=0.15 W=1 nf=1 ad="'W * 0.29'" as="'W * 0.29'" pd="'2*(W + 0.29)'" ps="'2*(W + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 120 0 0 {name=l58 lab=up}
C {devices/lab_pin.sym} 1580 150 0 0 {name=l59 lab=up_late_b}
C {devices/lab_pin.sym} 1620 180 0 0 {name=l60 lab=vss}
C {devices/lab_pin.sym} 1620 150 0 0 {name=l61 lab=vss}
T {drives front end, about 15 fF} 1630 130 0 0 0.15 0.15 {}

T {dn flop, a copy of the up side} 0 300 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 400 0 0 {name=M15 L=0.15 W=0.84 nf=1 ad="'W * 0.29'" as="'W * 0.29'" pd="'2*(W + 0.29)'" ps="'2*(W + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 370 0 0 {name=l62 lab=vdd}
C {devices/lab_pin.sym} -20 400 0 0 {name=l63 lab=reset}
C {devices/lab_pin.sym} 20 430 0 0 {name=l64 lab=dn_stack}
C {devices/lab_pin.sym} 20 400 0 0 {name=l65 lab=vdd}
T {copy of M1} 30 380 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 550 0 0 {name=M16 L=0.15 W=0.84 nf=1 ad="'W * 0.29'" as="'W * 0.29'" pd="'2*(W + 0.29)'" ps="'2*(W + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 520 0 0 {name=l66 lab=dn_set}
C {devices/lab_pin.sym} -20 550 0 0 {name=l67 lab=reset}
C {devices/lab_pin.sym} 20 580 0 0 {name=l68 lab=vss}
C {devices/lab_pin.sym} 20 550 0 0 {name=l69 lab=vss}
T {copy of M2} 30 530 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 400 0 0 {name=M17 L=0.15 W=0.84 nf=1 ad="'W * 0.29'" as="'W * 0.29'" pd="'2*(W + 0.29)'" ps="'2*(W + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 370 0 0 {name=l70 lab=dn_stack}
C {devices/lab_pin.sym} 180 400 0 0 {name=l71 lab=div}
C {devices/lab_pin.sym} 220 430 0 0 {name=l72 lab=dn_set}
C {devices/lab_pin.sym} 220 400 0 0 {name=l73 lab=vdd}
T {copy of M3} 230 380 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 550 0 0 {name=M19 L=0.15 W=0.84 nf=1 ad="'W * 0.29'" as="'W * 0.29'" pd="'2*(W + 0.29)'" ps="'2*(W + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 520 0 0 {name=l78 lab=dn_hold_b}
C {devices/lab_pin.sym} 380 550 0 0 {name=l79 lab=dn_set}
C {devices/lab_pin.sym} 420 580 0 0 {name=l80 lab=dn_tail}
C {devices/lab_pin.sym} 420 550 0 0 {name=l81 lab=vss}
T {copy of M5} 430 530 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 400 0 0 {name=M20 L=0.15 W=0.84 nf=1 ad="'W * 0.29'" as="'W * 0.29'" pd="'2*(W + 0.29)'" ps="'2*(W + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 370 0 0 {name=l82 lab=vdd}
C {devices/lab_pin.sym} 580 400 0 0 {name=l83 lab=dn_set}
C {devices/lab_pin.sym} 620 430 0 0 {name=l84 lab=dn_hold_b}
C {devices/lab_pin.sym} 620 400 0 0 {name=l85 lab=vdd}
T {copy of M6} 630 380 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 550 0 0 {name=M21 L=0.15 W=0.84 nf=1 ad="'W * 0.29'" as="'W * 0.29'" pd="'2*(W + 0.29)'" ps="'2*(W + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 520 0 0 {name=l86 lab=dn_tail}
C {devices/lab_pin.sym} 580 550 0 0 {name=l87 lab=div}
C {devices/lab_pin.sym} 620 580 0 0 {name=l88 lab=vss}
C {devices/lab_pin.sym} 620 550 0 0 {name=l89 lab=vss}
T {copy of M7} 630 530 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 400 0 0 {name=M22 L=0.15 W=0.84 nf=1 ad="'W * 0.29'" as="'W * 0.29'" pd="'2*(W + 0.29)'" ps="'2*(W + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 370 0 0 {name=l90 lab=vdd}
C {devices/lab_pin.sym} 780 400 0 0 {name=l91 lab=dn_hold_b}
C {devices/lab_pin.sym} 820 430 0 0 {name=l92 lab=dn_early}
C {devices/lab_pin.sym} 820 400 0 0 {name=l93 lab=vdd}
T {copy of M8} 830 380 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 550 0 0 {name=M23 L=0.15 W=0.42 nf=1 ad="'W * 0.29'" as="'W * 0.29'" pd="'2*(W + 0.29)'" ps="'2*(W + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 520 0 0 {name=l94 lab=dn_early}
C {devices/lab_pin.sym} 780 550 0 0 {name=l95 lab=dn_hold_b}
C {devices/lab_pin.sym} 820 580 0 0 {name=l96 lab=vss}
C {devices/lab_pin.sym} 820 550 0 0 {name=l97 lab=vss}
T {copy of M9} 830 530 0 0 0.15 0.15 {}

T {dn delay} 1000 300 0 0 0.3 0.3 {}
C {sky130_fd_pr/res_high_po.sym} 1000 400 0 0 {name=R2
W=0.35
L=51
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1000 370 0 0 {name=l98 lab=dn_early}
C {devices/lab_pin.sym} 1000 430 0 0 {name=l99 lab=dn_rc}
C {devices/lab_pin.sym} 980 400 0 0 {name=l100 lab=vss}
T {copy of R1} 1030 390 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1000 550 0 0 {name=C2 model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1000 520 0 0 {name=l101 lab=dn_rc}
C {devices/lab_pin.sym} 1000 580 0 0 {name=l102 lab=vss}
T {copy of C1} 1030 540 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 550 0 0 {name=M24 L=0.15 W=2 nf=1 ad="'W * 0.29'" as="'W * 0.29'" pd="'2*(W + 0.29)'" ps="'2*(W + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 520 0 0 {name=l103 lab=dn_rc}
C {devices/lab_pin.sym} 1180 550 0 0 {name=l104 lab=dn_hold_b}
C {devices/lab_pin.sym} 1220 580 0 0 {name=l105 lab=vss}
C {devices/lab_pin.sym} 1220 550 0 0 {name=l106 lab=vss}
T {copy of M10} 1230 530 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1400 400 0 0 {name=M25 L=0.15 W=1.26 nf=1 ad="'W * 0.29'" as="'W * 0.29'" pd="'2*(W + 0.29)'" ps="'2*(W + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1420 370 0 0 {name=l107 lab=vdd}
C {devices/lab_pin.sym} 1380 400 0 0 {name=l108 lab=dn_rc}
C {devices/lab_pin.sym} 1420 430 0 0 {name=l109 lab=dn_late_b}
C {devices/lab_pin.sym} 1420 400 0 0 {name=l110 lab=vdd}
T {copy of M11} 1430 380 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 550 0 0 {name=M26 L=0.15 W=0.42 nf=1 ad="'W * 0.29'" as="'W * 0.29'" pd="'2*(W + 0.29)'" ps="'2*(W + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1420 520 0 0 {name=l111 lab=dn_late_b}
C {devices/lab_pin.sym} 1380 550 0 0 {name=l112 lab=dn_rc}
C {devices/lab_pin.sym} 1420 580 0 0 {name=l113 lab=vss}
C {devices/lab_pin.sym} 1420 550 0 0 {name=l114 lab=vss}
T {copy of M12} 1430 530 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 400 0 0 {name=M27 L=0.15 W=2 nf=1 ad="'W * 0.29'" as="'W * 0.29'" pd="'2*(W + 0.29)'" ps="'2*(W + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 370 0 0 {name=l115 lab=vdd}
C {devices/lab_pin.sym} 1580 400 0 0 {name=l116 lab=dn_late_b}
C {devices/lab_pin.sym} 1620 430 0 0 {name=l117 lab=dn}
C {devices/lab_pin.sym} 1620 400 0 0 {name=l118 lab=vdd}
T {copy of M13} 1630 380 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 550 0 0 {name=M28 L=0.15 W=1 nf=1 ad="'W * 0.29'" as="'W * 0.29'" pd="'2*(W + 0.29)'" ps="'2*(W + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 520 0 0 {name=l119 lab=dn}
C {devices/lab_pin.sym} 1580 550 0 0 {name=l120 lab=dn_late_b}
C {devices/lab_pin.sym} 1620 580 0 0 {name=l121 lab=vss}
C {devices/lab_pin.sym} 1620 550 0 0 {name=l122 lab=vss}
T {copy of M14} 1630 530 0 0 0.15 0.15 {}

T {reset AND, a NOR of the inverted delayed outputs} 0 700 0 0 0.3 0.3 {}
T {Both inputs see a top and a bottom device of the pull-up, so their loads match in either order.} 0 660 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 800 0 0 {name=M29 L=0.15 W=0.84 nf=1 ad="'W * 0.29'" as="'W * 0.29'" pd="'2*(W + 0.29)'" ps="'2*(W + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 770 0 0 {name=l123 lab=vdd}
C {devices/lab_pin.sym} -20 800 0 0 {name=l124 lab=up_late_b}
C {devices/lab_pin.sym} 20 830 0 0 {name=l125 lab=reset_stack_up}
C {devices/lab_pin.sym} 20 800 0 0 {name=l126 lab=vdd}
T {2x, sets overlap, mirrors M32} 30 780 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 800 0 0 {name=M30 L=0.15 W=0.84 nf=1 ad="'W * 0.29'" as="'W * 0.29'" pd="'2*(W + 0.29)'" ps="'2*(W + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 770 0 0 {name=l127 lab=reset_stack_up}
C {devices/lab_pin.sym} 180 800 0 0 {name=l128 lab=dn_late_b}
C {devices/lab_pin.sym} 220 830 0 0 {name=l129 lab=reset_early}
C {devices/lab_pin.sym} 220 800 0 0 {name=l130 lab=vdd}
T {2x, sets overlap, mirrors M31} 230 780 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 800 0 0 {name=M31 L=0.15 W=0.84 nf=1 ad="'W * 0.29'" as="'W * 0.29'" pd="'2*(W + 0.29)'" ps="'2*(W + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 770 0 0 {name=l131 lab=vdd}
C {devices/lab_pin.sym} 380 800 0 0 {name=l132 lab=dn_late_b}
C {devices/lab_pin.sym} 420 830 0 0 {name=l133 lab=reset_stack_dn}
C {devices/lab_pin.sym} 420 800 0 0 {name=l134 lab=vdd}
T {2x, sets overlap, mirrors M30} 430 780 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 800 0 0 {name=M32 L=0.15 W=0.84 nf=1 ad="'W * 0.29'" as="'W * 0.29'" pd="'2*(W + 0.29)'" ps="'2*(W + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 770 0 0 {name=l135 lab=reset_stack_dn}
C {devices/lab_pin.sym} 580 800 0 0 {name=l136 lab=up_late_b}
C {devices/lab_pin.sym} 620 830 0 0 {name=l137 lab=reset_early}
C {devices/lab_pin.sym} 620 800 0 0 {name=l138 lab=vdd}
T {2x, sets overlap, mirrors M29} 630 780 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 950 0 0 {name=M33 L=0.15 W=0.42 nf=1 ad="'W * 0.29'" as="'W * 0.29'" pd="'2*(W + 0.29)'" ps="'2*(W + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 920 0 0 {name=l139 lab=reset_early}
C {devices/lab_pin.sym} -20 950 0 0 {name=l140 lab=up_late_b}
C {devices/lab_pin.sym} 20 980 0 0 {name=l141 lab=vss}
C {devices/lab_pin.sym} 20 950 0 0 {name=l142 lab=vss}
T {min, release not timed} 30 930 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 950 0 0 {name=M34 L=0.15 W=0.42 nf=1 ad="'W * 0.29'" as="'W * 0.29'" pd="'2*(W + 0.29)'" ps="'2*(W + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 920 0 0 {name=l143 lab=reset_early}
C {devices/lab_pin.sym} 180 950 0 0 {name=l144 lab=dn_late_b}
C {devices/lab_pin.sym} 220 980 0 0 {name=l145 lab=vss}
C {devices/lab_pin.sym} 220 950 0 0 {name=l146 lab=vss}
T {min, release not timed} 230 930 0 0 0.15 0.15 {}

T {reset delay, so that the later output reaches full swing before the flops clear} 0 1000 0 0 0.3 0.3 {}
T {Without it the NOR fired as the later output rose, and at ff and 125 C that output stayed above mid-rail for only 175 ps.} 0 1040 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 800 0 0 {name=M35 L=0.3 W=0.84 nf=1 ad="'W * 0.29'" as="'W * 0.29'" pd="'2*(W + 0.29)'" ps="'2*(W + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 770 0 0 {name=l147 lab=vdd}
C {devices/lab_pin.sym} 780 800 0 0 {name=l148 lab=reset_early}
C {devices/lab_pin.sym} 820 830 0 0 {name=l149 lab=reset_b}
C {devices/lab_pin.sym} 820 800 0 0 {name=l150 lab=vdd}
T {0.3 um channel for delay, about 85 ps a stage at ff 125 C} 830 780 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 950 0 0 {name=M36 L=0.3 W=0.42 nf=1 ad="'W * 0.29'" as="'W * 0.29'" pd="'2*(W + 0.29)'" ps="'2*(W + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 920 0 0 {name=l151 lab=reset_b}
C {devices/lab_pin.sym} 780 950 0 0 {name=l152 lab=reset_early}
C {devices/lab_pin.sym} 820 980 0 0 {name=l153 lab=vss}
C {devices/lab_pin.sym} 820 950 0 0 {name=l154 lab=vss}
T {0.3 um channel for delay} 830 930 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 800 0 0 {name=M37 L=0.3 W=0.84 nf=1 ad="'W * 0.29'" as="'W * 0.29'" pd="'2*(W + 0.29)'" ps="'2*(W + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 770 0 0 {name=l155 lab=vdd}
C {devices/lab_pin.sym} 980 800 0 0 {name=l156 lab=reset_b}
C {devices/lab_pin.sym} 1020 830 0 0 {name=l157 lab=reset}
C {devices/lab_pin.sym} 1020 800 0 0 {name=l158 lab=vdd}
T {0.3 um channel for delay, drives the four reset gates} 1030 780 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 950 0 0 {name=M38 L=0.3 W=0.42 nf=1 ad="'W * 0.29'" as="'W * 0.29'" pd="'2*(W + 0.29)'" ps="'2*(W + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 920 0 0 {name=l159 lab=reset}
C {devices/lab_pin.sym} 980 950 0 0 {name=l160 lab=reset_b}
C {devices/lab_pin.sym} 1020 980 0 0 {name=l161 lab=vss}
C {devices/lab_pin.sym} 1020 950 0 0 {name=l162 lab=vss}
T {0.3 um channel for delay} 1030 930 0 0 0.15 0.15 {}

T {wire loads at 0.1 fF/um} 0 1100 0 0 0.3 0.3 {}
C {devices/capa.sym} 0 1200 0 0 {name=Cw_ref m=1 value=2f}
C {devices/lab_pin.sym} 0 1170 0 0 {name=l_Cw_refa lab=ref}
C {devices/lab_pin.sym} 0 1230 0 0 {name=l_Cw_refb lab=vss}
T {20 um from the clock pin} 30 1180 0 0 0.15 0.15 {}
C {devices/capa.sym} 250 1200 0 0 {name=Cw_div m=1 value=2f}
C {devices/lab_pin.sym} 250 1170 0 0 {name=l_Cw_diva lab=div}
C {devices/lab_pin.sym} 250 1230 0 0 {name=l_Cw_divb lab=vss}
T {20 um from the divider} 280 1180 0 0 0.15 0.15 {}
C {devices/capa.sym} 500 1200 0 0 {name=Cw_up_stack m=1 value=0.2f}
C {devices/lab_pin.sym} 500 1170 0 0 {name=l_Cw_up_stacka lab=up_stack}
C {devices/lab_pin.sym} 500 1230 0 0 {name=l_Cw_up_stackb lab=vss}
T {2 um} 530 1180 0 0 0.15 0.15 {}
C {devices/capa.sym} 750 1200 0 0 {name=Cw_up_set m=1 value=0.5f}
C {devices/lab_pin.sym} 750 1170 0 0 {name=l_Cw_up_seta lab=up_set}
C {devices/lab_pin.sym} 750 1230 0 0 {name=l_Cw_up_setb lab=vss}
T {5 um} 780 1180 0 0 0.15 0.15 {}
C {devices/capa.sym} 1000 1200 0 0 {name=Cw_up_hold_b m=1 value=0.5f}
C {devices/lab_pin.sym} 1000 1170 0 0 {name=l_Cw_up_hold_ba lab=up_hold_b}
C {devices/lab_pin.sym} 1000 1230 0 0 {name=l_Cw_up_hold_bb lab=vss}
T {5 um} 1030 1180 0 0 0.15 0.15 {}
C {devices/capa.sym} 1250 1200 0 0 {name=Cw_up_tail m=1 value=0.2f}
C {devices/lab_pin.sym} 1250 1170 0 0 {name=l_Cw_up_taila lab=up_tail}
C {devices/lab_pin.sym} 1250 1230 0 0 {name=l_Cw_up_tailb lab=vss}
T {2 um} 1280 1180 0 0 0.15 0.15 {}
C {devices/capa.sym} 1500 1200 0 0 {name=Cw_up_early m=1 value=0.5f}
C {devices/lab_pin.sym} 1500 1170 0 0 {name=l_Cw_up_earlya lab=up_early}
C {devices/lab_pin.sym} 1500 1230 0 0 {name=l_Cw_up_earlyb lab=vss}
T {5 um} 1530 1180 0 0 0.15 0.15 {}
C {devices/capa.sym} 0 1400 0 0 {name=Cw_up_rc m=1 value=1f}
C {devices/lab_pin.sym} 0 1370 0 0 {name=l_Cw_up_rca lab=up_rc}
C {devices/lab_pin.sym} 0 1430 0 0 {name=l_Cw_up_rcb lab=vss}
T {10 um} 30 1380 0 0 0.15 0.15 {}
C {devices/capa.sym} 250 1400 0 0 {name=Cw_up_late_b m=1 value=1f}
C {devices/lab_pin.sym} 250 1370 0 0 {name=l_Cw_up_late_ba lab=up_late_b}
C {devices/lab_pin.sym} 250 1430 0 0 {name=l_Cw_up_late_bb lab=vss}
T {10 um} 280 1380 0 0 0.15 0.15 {}
C {devices/capa.sym} 500 1400 0 0 {name=Cw_dn_stack m=1 value=0.2f}
C {devices/lab_pin.sym} 500 1370 0 0 {name=l_Cw_dn_stacka lab=dn_stack}
C {devices/lab_pin.sym} 500 1430 0 0 {name=l_Cw_dn_stackb lab=vss}
T {as up_stack} 530 1380 0 0 0.15 0.15 {}
C {devices/capa.sym} 750 1400 0 0 {name=Cw_dn_set m=1 value=0.5f}
C {devices/lab_pin.sym} 750 1370 0 0 {name=l_Cw_dn_seta lab=dn_set}
C {devices/lab_pin.sym} 750 1430 0 0 {name=l_Cw_dn_setb lab=vss}
T {as up_set} 780 1380 0 0 0.15 0.15 {}
C {devices/capa.sym} 1000 1400 0 0 {name=Cw_dn_hold_b m=1 value=0.5f}
C {devices/lab_pin.sym} 1000 1370 0 0 {name=l_Cw_dn_hold_ba lab=dn_hold_b}
C {devices/lab_pin.sym} 1000 1430 0 0 {name=l_Cw_dn_hold_bb lab=vss}
T {as up_hold_b} 1030 1380 0 0 0.15 0.15 {}
C {devices/capa.sym} 1250 1400 0 0 {name=Cw_dn_tail m=1 value=0.2f}
C {devices/lab_pin.sym} 1250 1370 0 0 {name=l_Cw_dn_taila lab=dn_tail}
C {devices/lab_pin.sym} 1250 1430 0 0 {name=l_Cw_dn_tailb lab=vss}
T {as up_tail} 1280 1380 0 0 0.15 0.15 {}
C {devices/capa.sym} 1500 1400 0 0 {name=Cw_dn_early m=1 value=0.5f}
C {devices/lab_pin.sym} 1500 1370 0 0 {name=l_Cw_dn_earlya lab=dn_early}
C {devices/lab_pin.sym} 1500 1430 0 0 {name=l_Cw_dn_earlyb lab=vss}
T {as up_early} 1530 1380 0 0 0.15 0.15 {}
C {devices/capa.sym} 0 1600 0 0 {name=Cw_dn_rc m=1 value=1f}
C {devices/lab_pin.sym} 0 1570 0 0 {name=l_Cw_dn_rca lab=dn_rc}
C {devices/lab_pin.sym} 0 1630 0 0 {name=l_Cw_dn_rcb lab=vss}
T {as up_rc} 30 1580 0 0 0.15 0.15 {}
C {devices/capa.sym} 250 1600 0 0 {name=Cw_dn_late_b m=1 value=1f}
C {devices/lab_pin.sym} 250 1570 0 0 {name=l_Cw_dn_late_ba lab=dn_late_b}
C {devices/lab_pin.sym} 250 1630 0 0 {name=l_Cw_dn_late_bb lab=vss}
T {as up_late_b} 280 1580 0 0 0.15 0.15 {}
C {devices/capa.sym} 500 1600 0 0 {name=Cw_reset m=1 value=1f}
C {devices/lab_pin.sym} 500 1570 0 0 {name=l_Cw_reseta lab=reset}
C {devices/lab_pin.sym} 500 1630 0 0 {name=l_Cw_resetb lab=vss}
T {10 um} 530 1580 0 0 0.15 0.15 {}
C {devices/capa.sym} 750 1600 0 0 {name=Cw_reset_stack_up m=1 value=0.2f}
C {devices/lab_pin.sym} 750 1570 0 0 {name=l_Cw_reset_stack_upa lab=reset_stack_up}
C {devices/lab_pin.sym} 750 1630 0 0 {name=l_Cw_reset_stack_upb lab=vss}
T {2 um} 780 1580 0 0 0.15 0.15 {}
C {devices/capa.sym} 1000 1600 0 0 {name=Cw_reset_stack_dn m=1 value=0.2f}
C {devices/lab_pin.sym} 1000 1570 0 0 {name=l_Cw_reset_stack_dna lab=reset_stack_dn}
C {devices/lab_pin.sym} 1000 1630 0 0 {name=l_Cw_reset_stack_dnb lab=vss}
T {2 um} 1030 1580 0 0 0.15 0.15 {}
C {devices/capa.sym} 1250 1600 0 0 {name=Cw_up m=1 value=0.5f}
C {devices/lab_pin.sym} 1250 1570 0 0 {name=l_Cw_upa lab=up}
C {devices/lab_pin.sym} 1250 1630 0 0 {name=l_Cw_upb lab=vss}
T {5 um, the route to the front end is its own} 1280 1580 0 0 0.15 0.15 {}
C {devices/capa.sym} 1500 1600 0 0 {name=Cw_dn m=1 value=0.5f}
C {devices/lab_pin.sym} 1500 1570 0 0 {name=l_Cw_dna lab=dn}
C {devices/lab_pin.sym} 1500 1630 0 0 {name=l_Cw_dnb lab=vss}
T {as up} 1530 1580 0 0 0.15 0.15 {}

T {The front end hangs a NAND input and an inverter input on ref, so div gets the same load here to keep the two delays matched.} 0 1850 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 1950 0 0 {name=C3 model=cap_mim_m3_1 W=2 L=2 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 1920 0 0 {name=l_C3a lab=div}
C {devices/lab_pin.sym} 0 1980 0 0 {name=l_C3b lab=vss}
T {9 fF, as the front end on ref} 30 1940 0 0 0.15 0.15 {}
C {devices/capa.sym} 1250 1700 0 0 {name=Cw_reset_early m=1 value=0.5f}
C {devices/lab_pin.sym} 1250 1670 0 0 {name=l_Cw_reset_earlya lab=reset_early}
C {devices/lab_pin.sym} 1250 1730 0 0 {name=l_Cw_reset_earlyb lab=vss}
T {2 um} 1280 1680 0 0 0.15 0.15 {}
C {devices/capa.sym} 1500 1700 0 0 {name=Cw_reset_b m=1 value=0.5f}
C {devices/lab_pin.sym} 1500 1670 0 0 {name=l_Cw_reset_ba lab=reset_b}
C {devices/lab_pin.sym} 1500 1730 0 0 {name=l_Cw_reset_bb lab=vss}
T {2 um} 1530 1680 0 0 0.15 0.15 {}
