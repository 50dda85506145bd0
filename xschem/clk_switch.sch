v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Glitch-free clock switch, DCO or reference} 0 -500 0 0 0.4 0.4 {}
C {devices/iopin.sym} 0 -400 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} 0 -370 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} 0 -330 0 0 {name=p3 lab=dco}
C {devices/ipin.sym} 0 -300 0 0 {name=p4 lab=ref}
C {devices/ipin.sym} 0 -270 0 0 {name=p5 lab=sel}
C {devices/ipin.sym} 0 -240 0 0 {name=p6 lab=rst_n}
C {devices/ipin.sym} 0 -210 0 0 {name=p7 lab=force_ref}
C {devices/opin.sym} 200 -400 0 0 {name=p8 lab=out}
T {Both sides latch on the falling edge of their own clock, so an enable only moves while its clock is low.
force_ref must stay high until the DCO runs again, because the DCO side holds its stale state while stopped.} 400 -420 0 0 0.25 0.25 {}

T {clock inverters} -300 -20 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=M1 L=0.15 W=0.84 nf=1 ad="'W * 0.29'" as="'W * 0.29'" pd="'2*(W + 0.29)'" ps="'2*(W + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l1 lab=vdd}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=dco}
C {devices/lab_pin.sym} 20 30 0 0 {name=l3 lab=dco_bar}
C {devices/lab_pin.sym} 20 0 0 0 {name=l4 lab=vdd}
T {2x N, even gate edges} 30 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 250 0 0 0 {name=M2 L=0.15 W=0.42 nf=1 ad="'W * 0.29'" as="'W * 0.29'" pd="'2*(W + 0.29)'" ps="'2*(W + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 270 -30 0 0 {name=l5 lab=dco_bar}
C {devices/lab_pin.sym} 230 0 0 0 {name=l6 lab=dco}
C {devices/lab_pin.sym} 270 30 0 0 {name=l7 lab=vss}
C {devices/lab_pin.sym} 270 0 0 0 {name=l8 lab=vss}
T {min, drives TG gates only} 280 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 500 0 0 0 {name=M3 L=0.15 W=0.84 nf=1 ad="'W * 0.29'" as="'W * 0.29'" pd="'2*(W + 0.29)'" ps="'2*(W + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 520 -30 0 0 {name=l9 lab=vdd}
C {devices/lab_pin.sym} 480 0 0 0 {name=l10 lab=ref}
C {devices/lab_pin.sym} 520 30 0 0 {name=l11 lab=ref_bar}
C {devices/lab_pin.sym} 520 0 0 0 {name=l12 lab=vdd}
T {2x N, even gate edges} 530 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 750 0 0 0 {name=M4 L=0.15 W=0.42 nf=1 ad="'W * 0.29'" as="'W * 0.29'" pd="'2*(W + 0.29)'" ps="'2*(W + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 770 -30 0 0 {name=l13 lab=ref_bar}
C {devices/lab_pin.sym} 730 0 0 0 {name=l14 lab=ref}
C {devices/lab_pin.sym} 770 30 0 0 {name=l15 lab=vss}
C {devices/lab_pin.sym} 770 0 0 0 {name=l16 lab=vss}
T {min, drives TG gates only} 780 50 0 0 0.2 0.2 {}

T {DCO side, first flop} -300 280 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 300 0 0 {name=M5 L=0.15 W=0.42 nf=1 ad="'W * 0.29'" as="'W * 0.29'" pd="'2*(W + 0.29)'" ps="'2*(W + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 270 0 0 {name=l17 lab=sel}
C {devices/lab_pin.sym} -20 300 0 0 {name=l18 lab=dco}
C {devices/lab_pin.sym} 20 330 0 0 {name=l19 lab=dco_sample}
C {devices/lab_pin.sym} 20 300 0 0 {name=l20 lab=vss}
T {min TG, samples sel} 30 350 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 250 300 0 0 {name=M6 L=0.15 W=0.42 nf=1 ad="'W * 0.29'" as="'W * 0.29'" pd="'2*(W + 0.29)'" ps="'2*(W + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 270 270 0 0 {name=l21 lab=sel}
C {devices/lab_pin.sym} 230 300 0 0 {name=l22 lab=dco_bar}
C {devices/lab_pin.sym} 270 330 0 0 {name=l23 lab=dco_sample}
C {devices/lab_pin.sym} 270 300 0 0 {name=l24 lab=vdd}
T {min TG, full swing} 280 350 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 500 300 0 0 {name=M7 L=0.15 W=0.42 nf=1 ad="'W * 0.29'" as="'W * 0.29'" pd="'2*(W + 0.29)'" ps="'2*(W + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 520 270 0 0 {name=l25 lab=vdd}
C {devices/lab_pin.sym} 480 300 0 0 {name=l26 lab=dco_sample}
C {devices/lab_pin.sym} 520 330 0 0 {name=l27 lab=dco_want_b}
C {devices/lab_pin.sym} 520 300 0 0 {name=l28 lab=vdd}
T {min, light load} 530 350 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 750 300 0 0 {name=M8 L=0.15 W=0.42 nf=1 ad="'W * 0.29'" as="'W * 0.29'" pd="'2*(W + 0.29)'" ps="'2*(W + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 770 270 0 0 {name=l29 lab=vdd}
C {devices/lab_pin.sym} 730 300 0 0 {name=l30 lab=en_ref_b}
C {devices/lab_pin.sym} 770 330 0 0 {name=l31 lab=dco_want_b}
C {devices/lab_pin.sym} 770 300 0 0 {name=l32 lab=vdd}
T {min, light load} 780 350 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 300 0 0 {name=M9 L=0.15 W=0.42 nf=1 ad="'W * 0.29'" as="'W * 0.29'" pd="'2*(W + 0.29)'" ps="'2*(W + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 270 0 0 {name=l33 lab=dco_want_b}
C {devices/lab_pin.sym} 980 300 0 0 {name=l34 lab=dco_sample}
C {devices/lab_pin.sym} 1020 330 0 0 {name=l35 lab=dco_nand_mid}
C {devices/lab_pin.sym} 1020 300 0 0 {name=l36 lab=vss}
T {min, settles in 300 ps} 1030 350 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1250 300 0 0 {name=M10 L=0.15 W=0.42 nf=1 ad="'W * 0.29'" as="'W * 0.29'" pd="'2*(W + 0.29)'" ps="'2*(W + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1270 270 0 0 {name=l37 lab=dco_nand_mid}
C {devices/lab_pin.sym} 1230 300 0 0 {name=l38 lab=en_ref_b}
C {devices/lab_pin.sym} 1270 330 0 0 {name=l39 lab=vss}
C {devices/lab_pin.sym} 1270 300 0 0 {name=l40 lab=vss}
T {min, settles in 300 ps} 1280 350 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 300 0 0 {name=M11 L=0.15 W=0.42 nf=1 ad="'W * 0.29'" as="'W * 0.29'" pd="'2*(W + 0.29)'" ps="'2*(W + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 270 0 0 {name=l41 lab=dco_want_b}
C {devices/lab_pin.sym} 1480 300 0 0 {name=l42 lab=dco_bar}
C {devices/lab_pin.sym} 1520 330 0 0 {name=l43 lab=dco_hold1}
C {devices/lab_pin.sym} 1520 300 0 0 {name=l44 lab=vss}
T {min TG, dynamic node} 1530 350 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1750 300 0 0 {name=M12 L=0.15 W=0.42 nf=1 ad="'W * 0.29'" as="'W * 0.29'" pd="'2*(W + 0.29)'" ps="'2*(W + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1770 270 0 0 {name=l45 lab=dco_want_b}
C {devices/lab_pin.sym} 1730 300 0 0 {name=l46 lab=dco}
C {devices/lab_pin.sym} 1770 330 0 0 {name=l47 lab=dco_hold1}
C {devices/lab_pin.sym} 1770 300 0 0 {name=l48 lab=vdd}
T {min TG, full swing} 1780 350 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2000 300 0 0 {name=M13 L=0.15 W=0.42 nf=1 ad="'W * 0.29'" as="'W * 0.29'" pd="'2*(W + 0.29)'" ps="'2*(W + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2020 270 0 0 {name=l49 lab=vdd}
C {devices/lab_pin.sym} 1980 300 0 0 {name=l50 lab=dco_hold1}
C {devices/lab_pin.sym} 2020 330 0 0 {name=l51 lab=dco_sync1}
C {devices/lab_pin.sym} 2020 300 0 0 {name=l52 lab=vdd}
T {min, one TG load} 2030 350 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2250 300 0 0 {name=M14 L=0.15 W=0.42 nf=1 ad="'W * 0.29'" as="'W * 0.29'" pd="'2*(W + 0.29)'" ps="'2*(W + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2270 270 0 0 {name=l53 lab=dco_sync1}
C {devices/lab_pin.sym} 2230 300 0 0 {name=l54 lab=dco_hold1}
C {devices/lab_pin.sym} 2270 330 0 0 {name=l55 lab=vss}
C {devices/lab_pin.sym} 2270 300 0 0 {name=l56 lab=vss}
T {min, one TG load} 2280 350 0 0 0.2 0.2 {}

T {DCO side, second flop and enable} -300 580 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 600 0 0 {name=M15 L=0.15 W=0.42 nf=1 ad="'W * 0.29'" as="'W * 0.29'" pd="'2*(W + 0.29)'" ps="'2*(W + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 570 0 0 {name=l57 lab=dco_sync1}
C {devices/lab_pin.sym} -20 600 0 0 {name=l58 lab=dco}
C {devices/lab_pin.sym} 20 630 0 0 {name=l59 lab=dco_hold2}
C {devices/lab_pin.sym} 20 600 0 0 {name=l60 lab=vss}
T {min TG, dynamic node} 30 650 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 250 600 0 0 {name=M16 L=0.15 W=0.42 nf=1 ad="'W * 0.29'" as="'W * 0.29'" pd="'2*(W + 0.29)'" ps="'2*(W + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 270 570 0 0 {name=l61 lab=dco_sync1}
C {devices/lab_pin.sym} 230 600 0 0 {name=l62 lab=dco_bar}
C {devices/lab_pin.sym} 270 630 0 0 {name=l63 lab=dco_hold2}
C {devices/lab_pin.sym} 270 600 0 0 {name=l64 lab=vdd}
T {min TG, full swing} 280 650 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 500 600 0 0 {name=M17 L=0.15 W=0.42 nf=1 ad="'W * 0.29'" as="'W * 0.29'" pd="'2*(W + 0.29)'" ps="'2*(W + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 520 570 0 0 {name=l65 lab=vdd}
C {devices/lab_pin.sym} 480 600 0 0 {name=l66 lab=dco_hold2}
C {devices/lab_pin.sym} 520 630 0 0 {name=l67 lab=dco_sync2_b}
C {devices/lab_pin.sym} 520 600 0 0 {name=l68 lab=vdd}
T {min, one TG load} 530 650 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 750 600 0 0 {name=M18 L=0.15 W=0.42 nf=1 ad="'W * 0.29'" as="'W * 0.29'" pd="'2*(W + 0.29)'" ps="'2*(W + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 770 570 0 0 {name=l69 lab=vdd}
C {devices/lab_pin.sym} 730 600 0 0 {name=l70 lab=rst_n}
C {devices/lab_pin.sym} 770 630 0 0 {name=l71 lab=dco_sync2_b}
C {devices/lab_pin.sym} 770 600 0 0 {name=l72 lab=vdd}
T {min, reset only} 780 650 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 600 0 0 {name=M19 L=0.15 W=0.42 nf=1 ad="'W * 0.29'" as="'W * 0.29'" pd="'2*(W + 0.29)'" ps="'2*(W + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 570 0 0 {name=l73 lab=dco_sync2_b}
C {devices/lab_pin.sym} 980 600 0 0 {name=l74 lab=dco_hold2}
C {devices/lab_pin.sym} 1020 630 0 0 {name=l75 lab=dco_reset_mid}
C {devices/lab_pin.sym} 1020 600 0 0 {name=l76 lab=vss}
T {min, settles in 300 ps} 1030 650 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1250 600 0 0 {name=M20 L=0.15 W=0.42 nf=1 ad="'W * 0.29'" as="'W * 0.29'" pd="'2*(W + 0.29)'" ps="'2*(W + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1270 570 0 0 {name=l77 lab=dco_reset_mid}
C {devices/lab_pin.sym} 1230 600 0 0 {name=l78 lab=rst_n}
C {devices/lab_pin.sym} 1270 630 0 0 {name=l79 lab=vss}
C {devices/lab_pin.sym} 1270 600 0 0 {name=l80 lab=vss}
T {min, settles in 300 ps} 1280 650 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 600 0 0 {name=M21 L=0.15 W=0.42 nf=1 ad="'W * 0.29'" as="'W * 0.29'" pd="'2*(W + 0.29)'" ps="'2*(W + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 570 0 0 {name=l81 lab=dco_sync2_b}
C {devices/lab_pin.sym} 1480 600 0 0 {name=l82 lab=dco_bar}
C {devices/lab_pin.sym} 1520 630 0 0 {name=l83 lab=dco_hold3}
C {devices/lab_pin.sym} 1520 600 0 0 {name=l84 lab=vss}
T {min TG, dynamic node} 1530 650 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1750 600 0 0 {name=M22 L=0.15 W=0.42 nf=1 ad="'W * 0.29'" as="'W * 0.29'" pd="'2*(W + 0.29)'" ps="'2*(W + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1770 570 0 0 {name=l85 lab=dco_sync2_b}
C {devices/lab_pin.sym} 1730 600 0 0 {name=l86 lab=dco}
C {devices/lab_pin.sym} 1770 630 0 0 {name=l87 lab=dco_hold3}
C {devices/lab_pin.sym} 1770 600 0 0 {name=l88 lab=vdd}
T {min TG, full swing} 1780 650 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2000 600 0 0 {name=M23 L=0.15 W=0.42 nf=1 ad="'W * 0.29'" as="'W * 0.29'" pd="'2*(W + 0.29)'" ps="'2*(W + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2020 570 0 0 {name=l89 lab=vdd}
C {devices/lab_pin.sym} 1980 600 0 0 {name=l90 lab=rst_n}
C {devices/lab_pin.sym} 2020 630 0 0 {name=l91 lab=dco_hold3}
C {devices/lab_pin.sym} 2020 600 0 0 {name=l92 lab=vdd}
T {min, resets a stopped DCO high} 2030 650 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2250 600 0 0 {name=M24 L=0.15 W=0.84 nf=1 ad="'W * 0.29'" as="'W * 0.29'" pd="'2*(W + 0.29)'" ps="'2*(W + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2270 570 0 0 {name=l93 lab=vdd}
C {devices/lab_pin.sym} 2230 600 0 0 {name=l94 lab=dco_hold3}
C {devices/lab_pin.sym} 2270 630 0 0 {name=l95 lab=dco_nor_mid}
C {devices/lab_pin.sym} 2270 600 0 0 {name=l96 lab=vdd}
T {2x for series stack} 2280 650 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2500 600 0 0 {name=M25 L=0.15 W=0.84 nf=1 ad="'W * 0.29'" as="'W * 0.29'" pd="'2*(W + 0.29)'" ps="'2*(W + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2520 570 0 0 {name=l97 lab=dco_nor_mid}
C {devices/lab_pin.sym} 2480 600 0 0 {name=l98 lab=force_ref}
C {devices/lab_pin.sym} 2520 630 0 0 {name=l99 lab=en_dco}
C {devices/lab_pin.sym} 2520 600 0 0 {name=l100 lab=vdd}
T {2x for series stack} 2530 650 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2750 600 0 0 {name=M26 L=0.15 W=0.42 nf=1 ad="'W * 0.29'" as="'W * 0.29'" pd="'2*(W + 0.29)'" ps="'2*(W + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2770 570 0 0 {name=l101 lab=en_dco}
C {devices/lab_pin.sym} 2730 600 0 0 {name=l102 lab=dco_hold3}
C {devices/lab_pin.sym} 2770 630 0 0 {name=l103 lab=vss}
C {devices/lab_pin.sym} 2770 600 0 0 {name=l104 lab=vss}
T {min, en_dco falls in 100 ps} 2780 650 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3000 600 0 0 {name=M27 L=0.15 W=0.42 nf=1 ad="'W * 0.29'" as="'W * 0.29'" pd="'2*(W + 0.29)'" ps="'2*(W + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3020 570 0 0 {name=l105 lab=en_dco}
C {devices/lab_pin.sym} 2980 600 0 0 {name=l106 lab=force_ref}
C {devices/lab_pin.sym} 3020 630 0 0 {name=l107 lab=vss}
C {devices/lab_pin.sym} 3020 600 0 0 {name=l108 lab=vss}
T {min, clears without DCO edges} 3030 650 0 0 0.2 0.2 {}

T {reference side, first flop} -300 880 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 900 0 0 {name=M28 L=0.15 W=0.42 nf=1 ad="'W * 0.29'" as="'W * 0.29'" pd="'2*(W + 0.29)'" ps="'2*(W + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 870 0 0 {name=l109 lab=sel}
C {devices/lab_pin.sym} -20 900 0 0 {name=l110 lab=ref}
C {devices/lab_pin.sym} 20 930 0 0 {name=l111 lab=ref_sample}
C {devices/lab_pin.sym} 20 900 0 0 {name=l112 lab=vss}
T {min TG, samples sel} 30 950 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 250 900 0 0 {name=M29 L=0.15 W=0.42 nf=1 ad="'W * 0.29'" as="'W * 0.29'" pd="'2*(W + 0.29)'" ps="'2*(W + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 270 870 0 0 {name=l113 lab=sel}
C {devices/lab_pin.sym} 230 900 0 0 {name=l114 lab=ref_bar}
C {devices/lab_pin.sym} 270 930 0 0 {name=l115 lab=ref_sample}
C {devices/lab_pin.sym} 270 900 0 0 {name=l116 lab=vdd}
T {min TG, full swing} 280 950 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 500 900 0 0 {name=M30 L=0.15 W=0.84 nf=1 ad="'W * 0.29'" as="'W * 0.29'" pd="'2*(W + 0.29)'" ps="'2*(W + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 520 870 0 0 {name=l117 lab=vdd}
C {devices/lab_pin.sym} 480 900 0 0 {name=l118 lab=ref_sample}
C {devices/lab_pin.sym} 520 930 0 0 {name=l119 lab=ref_nor_mid}
C {devices/lab_pin.sym} 520 900 0 0 {name=l120 lab=vdd}
T {2x for series stack} 530 950 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 750 900 0 0 {name=M31 L=0.15 W=0.84 nf=1 ad="'W * 0.29'" as="'W * 0.29'" pd="'2*(W + 0.29)'" ps="'2*(W + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 770 870 0 0 {name=l121 lab=ref_nor_mid}
C {devices/lab_pin.sym} 730 900 0 0 {name=l122 lab=en_dco}
C {devices/lab_pin.sym} 770 930 0 0 {name=l123 lab=ref_want}
C {devices/lab_pin.sym} 770 900 0 0 {name=l124 lab=vdd}
T {2x for series stack} 780 950 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 900 0 0 {name=M32 L=0.15 W=0.42 nf=1 ad="'W * 0.29'" as="'W * 0.29'" pd="'2*(W + 0.29)'" ps="'2*(W + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 870 0 0 {name=l125 lab=ref_want}
C {devices/lab_pin.sym} 980 900 0 0 {name=l126 lab=ref_sample}
C {devices/lab_pin.sym} 1020 930 0 0 {name=l127 lab=vss}
C {devices/lab_pin.sym} 1020 900 0 0 {name=l128 lab=vss}
T {min, light load} 1030 950 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1250 900 0 0 {name=M33 L=0.15 W=0.42 nf=1 ad="'W * 0.29'" as="'W * 0.29'" pd="'2*(W + 0.29)'" ps="'2*(W + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1270 870 0 0 {name=l129 lab=ref_want}
C {devices/lab_pin.sym} 1230 900 0 0 {name=l130 lab=en_dco}
C {devices/lab_pin.sym} 1270 930 0 0 {name=l131 lab=vss}
C {devices/lab_pin.sym} 1270 900 0 0 {name=l132 lab=vss}
T {min, light load} 1280 950 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 900 0 0 {name=M34 L=0.15 W=0.42 nf=1 ad="'W * 0.29'" as="'W * 0.29'" pd="'2*(W + 0.29)'" ps="'2*(W + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 870 0 0 {name=l133 lab=ref_want}
C {devices/lab_pin.sym} 1480 900 0 0 {name=l134 lab=ref_bar}
C {devices/lab_pin.sym} 1520 930 0 0 {name=l135 lab=ref_hold1}
C {devices/lab_pin.sym} 1520 900 0 0 {name=l136 lab=vss}
T {min TG, dynamic node} 1530 950 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1750 900 0 0 {name=M35 L=0.15 W=0.42 nf=1 ad="'W * 0.29'" as="'W * 0.29'" pd="'2*(W + 0.29)'" ps="'2*(W + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1770 870 0 0 {name=l137 lab=ref_want}
C {devices/lab_pin.sym} 1730 900 0 0 {name=l138 lab=ref}
C {devices/lab_pin.sym} 1770 930 0 0 {name=l139 lab=ref_hold1}
C {devices/lab_pin.sym} 1770 900 0 0 {name=l140 lab=vdd}
T {min TG, full swing} 1780 950 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2000 900 0 0 {name=M36 L=0.15 W=0.84 nf=1 ad="'W * 0.29'" as="'W * 0.29'" pd="'2*(W + 0.29)'" ps="'2*(W + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2020 870 0 0 {name=l141 lab=vdd}
C {devices/lab_pin.sym} 1980 900 0 0 {name=l142 lab=ref_hold1}
C {devices/lab_pin.sym} 2020 930 0 0 {name=l143 lab=ref_force_mid}
C {devices/lab_pin.sym} 2020 900 0 0 {name=l144 lab=vdd}
T {2x for series stack} 2030 950 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2250 900 0 0 {name=M37 L=0.15 W=0.84 nf=1 ad="'W * 0.29'" as="'W * 0.29'" pd="'2*(W + 0.29)'" ps="'2*(W + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2270 870 0 0 {name=l145 lab=ref_force_mid}
C {devices/lab_pin.sym} 2230 900 0 0 {name=l146 lab=force_ref}
C {devices/lab_pin.sym} 2270 930 0 0 {name=l147 lab=ref_sync1_b}
C {devices/lab_pin.sym} 2270 900 0 0 {name=l148 lab=vdd}
T {2x for series stack} 2280 950 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2500 900 0 0 {name=M38 L=0.15 W=0.42 nf=1 ad="'W * 0.29'" as="'W * 0.29'" pd="'2*(W + 0.29)'" ps="'2*(W + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2520 870 0 0 {name=l149 lab=ref_sync1_b}
C {devices/lab_pin.sym} 2480 900 0 0 {name=l150 lab=ref_hold1}
C {devices/lab_pin.sym} 2520 930 0 0 {name=l151 lab=vss}
C {devices/lab_pin.sym} 2520 900 0 0 {name=l152 lab=vss}
T {min, one TG load} 2530 950 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2750 900 0 0 {name=M39 L=0.15 W=0.42 nf=1 ad="'W * 0.29'" as="'W * 0.29'" pd="'2*(W + 0.29)'" ps="'2*(W + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2770 870 0 0 {name=l153 lab=ref_sync1_b}
C {devices/lab_pin.sym} 2730 900 0 0 {name=l154 lab=force_ref}
C {devices/lab_pin.sym} 2770 930 0 0 {name=l155 lab=vss}
C {devices/lab_pin.sym} 2770 900 0 0 {name=l156 lab=vss}
T {min, forces a reference request} 2780 950 0 0 0.2 0.2 {}

T {reference side, second flop and enable} -300 1180 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1200 0 0 {name=M40 L=0.15 W=0.42 nf=1 ad="'W * 0.29'" as="'W * 0.29'" pd="'2*(W + 0.29)'" ps="'2*(W + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 1170 0 0 {name=l157 lab=ref_sync1_b}
C {devices/lab_pin.sym} -20 1200 0 0 {name=l158 lab=ref}
C {devices/lab_pin.sym} 20 1230 0 0 {name=l159 lab=ref_hold2}
C {devices/lab_pin.sym} 20 1200 0 0 {name=l160 lab=vss}
T {min TG, dynamic node} 30 1250 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 250 1200 0 0 {name=M41 L=0.15 W=0.42 nf=1 ad="'W * 0.29'" as="'W * 0.29'" pd="'2*(W + 0.29)'" ps="'2*(W + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 270 1170 0 0 {name=l161 lab=ref_sync1_b}
C {devices/lab_pin.sym} 230 1200 0 0 {name=l162 lab=ref_bar}
C {devices/lab_pin.sym} 270 1230 0 0 {name=l163 lab=ref_hold2}
C {devices/lab_pin.sym} 270 1200 0 0 {name=l164 lab=vdd}
T {min TG, full swing} 280 1250 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 500 1200 0 0 {name=M42 L=0.15 W=0.42 nf=1 ad="'W * 0.29'" as="'W * 0.29'" pd="'2*(W + 0.29)'" ps="'2*(W + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 520 1170 0 0 {name=l165 lab=vdd}
C {devices/lab_pin.sym} 480 1200 0 0 {name=l166 lab=ref_hold2}
C {devices/lab_pin.sym} 520 1230 0 0 {name=l167 lab=ref_sync2}
C {devices/lab_pin.sym} 520 1200 0 0 {name=l168 lab=vdd}
T {min, one TG load} 530 1250 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 750 1200 0 0 {name=M43 L=0.15 W=0.42 nf=1 ad="'W * 0.29'" as="'W * 0.29'" pd="'2*(W + 0.29)'" ps="'2*(W + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 770 1170 0 0 {name=l169 lab=vdd}
C {devices/lab_pin.sym} 730 1200 0 0 {name=l170 lab=rst_n}
C {devices/lab_pin.sym} 770 1230 0 0 {name=l171 lab=ref_sync2}
C {devices/lab_pin.sym} 770 1200 0 0 {name=l172 lab=vdd}
T {min, reset only} 780 1250 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 1200 0 0 {name=M44 L=0.15 W=0.42 nf=1 ad="'W * 0.29'" as="'W * 0.29'" pd="'2*(W + 0.29)'" ps="'2*(W + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 1170 0 0 {name=l173 lab=ref_sync2}
C {devices/lab_pin.sym} 980 1200 0 0 {name=l174 lab=ref_hold2}
C {devices/lab_pin.sym} 1020 1230 0 0 {name=l175 lab=ref_reset_mid}
C {devices/lab_pin.sym} 1020 1200 0 0 {name=l176 lab=vss}
T {min, 5 ns to settle} 1030 1250 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1250 1200 0 0 {name=M45 L=0.15 W=0.42 nf=1 ad="'W * 0.29'" as="'W * 0.29'" pd="'2*(W + 0.29)'" ps="'2*(W + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1270 1170 0 0 {name=l177 lab=ref_reset_mid}
C {devices/lab_pin.sym} 1230 1200 0 0 {name=l178 lab=rst_n}
C {devices/lab_pin.sym} 1270 1230 0 0 {name=l179 lab=vss}
C {devices/lab_pin.sym} 1270 1200 0 0 {name=l180 lab=vss}
T {min, 5 ns to settle} 1280 1250 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 1200 0 0 {name=M46 L=0.15 W=0.42 nf=1 ad="'W * 0.29'" as="'W * 0.29'" pd="'2*(W + 0.29)'" ps="'2*(W + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 1170 0 0 {name=l181 lab=ref_sync2}
C {devices/lab_pin.sym} 1480 1200 0 0 {name=l182 lab=ref_bar}
C {devices/lab_pin.sym} 1520 1230 0 0 {name=l183 lab=ref_hold3}
C {devices/lab_pin.sym} 1520 1200 0 0 {name=l184 lab=vss}
T {min TG, dynamic node} 1530 1250 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1750 1200 0 0 {name=M47 L=0.15 W=0.42 nf=1 ad="'W * 0.29'" as="'W * 0.29'" pd="'2*(W + 0.29)'" ps="'2*(W + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1770 1170 0 0 {name=l185 lab=ref_sync2}
C {devices/lab_pin.sym} 1730 1200 0 0 {name=l186 lab=ref}
C {devices/lab_pin.sym} 1770 1230 0 0 {name=l187 lab=ref_hold3}
C {devices/lab_pin.sym} 1770 1200 0 0 {name=l188 lab=vdd}
T {min TG, full swing} 1780 1250 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2000 1200 0 0 {name=M48 L=0.15 W=0.42 nf=1 ad="'W * 0.29'" as="'W * 0.29'" pd="'2*(W + 0.29)'" ps="'2*(W + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2020 1170 0 0 {name=l189 lab=vdd}
C {devices/lab_pin.sym} 1980 1200 0 0 {name=l190 lab=ref_hold3}
C {devices/lab_pin.sym} 2020 1230 0 0 {name=l191 lab=en_ref_b}
C {devices/lab_pin.sym} 2020 1200 0 0 {name=l192 lab=vdd}
T {min, keeps hold node small} 2030 1250 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2250 1200 0 0 {name=M49 L=0.15 W=0.42 nf=1 ad="'W * 0.29'" as="'W * 0.29'" pd="'2*(W + 0.29)'" ps="'2*(W + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2270 1170 0 0 {name=l193 lab=en_ref_b}
C {devices/lab_pin.sym} 2230 1200 0 0 {name=l194 lab=ref_hold3}
C {devices/lab_pin.sym} 2270 1230 0 0 {name=l195 lab=vss}
C {devices/lab_pin.sym} 2270 1200 0 0 {name=l196 lab=vss}
T {min, keeps hold node small} 2280 1250 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2500 1200 0 0 {name=M50 L=0.15 W=0.84 nf=1 ad="'W * 0.29'" as="'W * 0.29'" pd="'2*(W + 0.29)'" ps="'2*(W + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2520 1170 0 0 {name=l197 lab=vdd}
C {devices/lab_pin.sym} 2480 1200 0 0 {name=l198 lab=en_ref_b}
C {devices/lab_pin.sym} 2520 1230 0 0 {name=l199 lab=en_ref}
C {devices/lab_pin.sym} 2520 1200 0 0 {name=l200 lab=vdd}
T {holds en_ref against output kick} 2530 1250 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2750 1200 0 0 {name=M51 L=0.15 W=0.42 nf=1 ad="'W * 0.29'" as="'W * 0.29'" pd="'2*(W + 0.29)'" ps="'2*(W + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2770 1170 0 0 {name=l201 lab=en_ref}
C {devices/lab_pin.sym} 2730 1200 0 0 {name=l202 lab=en_ref_b}
C {devices/lab_pin.sym} 2770 1230 0 0 {name=l203 lab=vss}
C {devices/lab_pin.sym} 2770 1200 0 0 {name=l204 lab=vss}
T {holds en_ref against output kick} 2780 1250 0 0 0.2 0.2 {}

T {clock gates and output NAND} -300 1480 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1500 0 0 {name=M52 L=0.15 W=0.95 nf=1 ad="'W * 0.29'" as="'W * 0.29'" pd="'2*(W + 0.29)'" ps="'2*(W + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 1470 0 0 {name=l205 lab=vdd}
C {devices/lab_pin.sym} -20 1500 0 0 {name=l206 lab=dco}
C {devices/lab_pin.sym} 20 1530 0 0 {name=l207 lab=dco_gated_b}
C {devices/lab_pin.sym} 20 1500 0 0 {name=l208 lab=vdd}
T {trimmed for duty at tt and ss} 30 1550 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 250 1500 0 0 {name=M53 L=0.15 W=0.95 nf=1 ad="'W * 0.29'" as="'W * 0.29'" pd="'2*(W + 0.29)'" ps="'2*(W + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 270 1470 0 0 {name=l209 lab=vdd}
C {devices/lab_pin.sym} 230 1500 0 0 {name=l210 lab=en_dco}
C {devices/lab_pin.sym} 270 1530 0 0 {name=l211 lab=dco_gated_b}
C {devices/lab_pin.sym} 270 1500 0 0 {name=l212 lab=vdd}
T {holds gate high when released} 280 1550 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 1500 0 0 {name=M54 L=0.15 W=1.05 nf=1 ad="'W * 0.29'" as="'W * 0.29'" pd="'2*(W + 0.29)'" ps="'2*(W + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 520 1470 0 0 {name=l213 lab=dco_gated_b}
C {devices/lab_pin.sym} 480 1500 0 0 {name=l214 lab=dco}
C {devices/lab_pin.sym} 520 1530 0 0 {name=l215 lab=dco_gate_mid}
C {devices/lab_pin.sym} 520 1500 0 0 {name=l216 lab=vss}
T {trimmed for duty at tt and ss} 530 1550 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 750 1500 0 0 {name=M55 L=0.15 W=1.05 nf=1 ad="'W * 0.29'" as="'W * 0.29'" pd="'2*(W + 0.29)'" ps="'2*(W + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 770 1470 0 0 {name=l217 lab=dco_gate_mid}
C {devices/lab_pin.sym} 730 1500 0 0 {name=l218 lab=en_dco}
C {devices/lab_pin.sym} 770 1530 0 0 {name=l219 lab=vss}
C {devices/lab_pin.sym} 770 1500 0 0 {name=l220 lab=vss}
T {matches dco device in stack} 780 1550 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 1500 0 0 {name=M56 L=0.15 W=0.95 nf=1 ad="'W * 0.29'" as="'W * 0.29'" pd="'2*(W + 0.29)'" ps="'2*(W + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 1470 0 0 {name=l221 lab=vdd}
C {devices/lab_pin.sym} 980 1500 0 0 {name=l222 lab=ref}
C {devices/lab_pin.sym} 1020 1530 0 0 {name=l223 lab=ref_gated_b}
C {devices/lab_pin.sym} 1020 1500 0 0 {name=l224 lab=vdd}
T {same as DCO gate} 1030 1550 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1250 1500 0 0 {name=M57 L=0.15 W=0.95 nf=1 ad="'W * 0.29'" as="'W * 0.29'" pd="'2*(W + 0.29)'" ps="'2*(W + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1270 1470 0 0 {name=l225 lab=vdd}
C {devices/lab_pin.sym} 1230 1500 0 0 {name=l226 lab=en_ref}
C {devices/lab_pin.sym} 1270 1530 0 0 {name=l227 lab=ref_gated_b}
C {devices/lab_pin.sym} 1270 1500 0 0 {name=l228 lab=vdd}
T {same as DCO gate} 1280 1550 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 1500 0 0 {name=M58 L=0.15 W=1.05 nf=1 ad="'W * 0.29'" as="'W * 0.29'" pd="'2*(W + 0.29)'" ps="'2*(W + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 1470 0 0 {name=l229 lab=ref_gated_b}
C {devices/lab_pin.sym} 1480 1500 0 0 {name=l230 lab=ref}
C {devices/lab_pin.sym} 1520 1530 0 0 {name=l231 lab=ref_gate_mid}
C {devices/lab_pin.sym} 1520 1500 0 0 {name=l232 lab=vss}
T {same as DCO gate} 1530 1550 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1750 1500 0 0 {name=M59 L=0.15 W=1.05 nf=1 ad="'W * 0.29'" as="'W * 0.29'" pd="'2*(W + 0.29)'" ps="'2*(W + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1770 1470 0 0 {name=l233 lab=ref_gate_mid}
C {devices/lab_pin.sym} 1730 1500 0 0 {name=l234 lab=en_ref}
C {devices/lab_pin.sym} 1770 1530 0 0 {name=l235 lab=vss}
C {devices/lab_pin.sym} 1770 1500 0 0 {name=l236 lab=vss}
T {same as DCO gate} 1780 1550 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2000 1500 0 0 {name=M60 L=0.15 W=1.7 nf=1 ad="'W * 0.29'" as="'W * 0.29'" pd="'2*(W + 0.29)'" ps="'2*(W + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2020 1470 0 0 {name=l237 lab=vdd}
C {devices/lab_pin.sym} 1980 1500 0 0 {name=l238 lab=dco_gated_b}
C {devices/lab_pin.sym} 2020 1530 0 0 {name=l239 lab=out}
C {devices/lab_pin.sym} 2020 1500 0 0 {name=l240 lab=vdd}
T {drives buffer input, fanout 2.3} 2030 1550 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2250 1500 0 0 {name=M61 L=0.15 W=1.7 nf=1 ad="'W * 0.29'" as="'W * 0.29'" pd="'2*(W + 0.29)'" ps="'2*(W + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2270 1470 0 0 {name=l241 lab=vdd}
C {devices/lab_pin.sym} 2230 1500 0 0 {name=l242 lab=ref_gated_b}
C {devices/lab_pin.sym} 2270 1530 0 0 {name=l243 lab=out}
C {devices/lab_pin.sym} 2270 1500 0 0 {name=l244 lab=vdd}
T {drives buffer input, fanout 2.3} 2280 1550 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2500 1500 0 0 {name=M62 L=0.15 W=1.55 nf=1 ad="'W * 0.29'" as="'W * 0.29'" pd="'2*(W + 0.29)'" ps="'2*(W + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2520 1470 0 0 {name=l245 lab=out}
C {devices/lab_pin.sym} 2480 1500 0 0 {name=l246 lab=dco_gated_b}
C {devices/lab_pin.sym} 2520 1530 0 0 {name=l247 lab=out_mid}
C {devices/lab_pin.sym} 2520 1500 0 0 {name=l248 lab=vss}
T {trimmed for duty at tt and ss} 2530 1550 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2750 1500 0 0 {name=M63 L=0.15 W=1.55 nf=1 ad="'W * 0.29'" as="'W * 0.29'" pd="'2*(W + 0.29)'" ps="'2*(W + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2770 1470 0 0 {name=l249 lab=out_mid}
C {devices/lab_pin.sym} 2730 1500 0 0 {name=l250 lab=ref_gated_b}
C {devices/lab_pin.sym} 2770 1530 0 0 {name=l251 lab=vss}
C {devices/lab_pin.sym} 2770 1500 0 0 {name=l252 lab=vss}
T {trimmed for duty at tt and ss} 2780 1550 0 0 0.2 0.2 {}

