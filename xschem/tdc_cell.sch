v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {TDC delay cell with PVT_CAP bank and sense flop} 0 -300 0 0 0.4 0.4 {}
T {The bank switches are PMOS between mid and the capacitors, driven active low. An on capacitor follows mid down through the whole timed edge and is precharged to vdd on reset. NMOS switches joined only below 1 V and kicked their shared gate lines.} 0 -230 0 0 0.25 0.25 {}
C {devices/iopin.sym} -400 -180 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -400 -150 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} -400 -120 0 0 {name=p3 lab=ibias}
C {devices/ipin.sym} -400 -90 0 0 {name=p4 lab=in}
C {devices/opin.sym} -300 -90 0 0 {name=p5 lab=out}
C {devices/ipin.sym} -400 -60 0 0 {name=p6 lab=stop}
C {devices/ipin.sym} -400 -30 0 0 {name=p7 lab=pvt_cap_b5}
C {devices/ipin.sym} -400 0 0 0 {name=p8 lab=pvt_cap_b4}
C {devices/ipin.sym} -400 30 0 0 {name=p9 lab=pvt_cap_b3}
C {devices/ipin.sym} -400 60 0 0 {name=p10 lab=pvt_cap_b2}
C {devices/ipin.sym} -400 90 0 0 {name=p11 lab=pvt_cap_b1}
C {devices/ipin.sym} -400 120 0 0 {name=p12 lab=pvt_cap_b0}
C {devices/opin.sym} -300 120 0 0 {name=p13 lab=q}

C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=M1 L=0.15 W=16 nf=1 ad="'W * 0.29'" as="'W * 0.29'" pd="'2*(W + 0.29)'" ps="'2*(W + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l1 lab=vdd}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=in}
C {devices/lab_pin.sym} 20 30 0 0 {name=l3 lab=mid}
C {devices/lab_pin.sym} 20 0 0 0 {name=l4 lab=vdd}
T {reset outruns the timed edge} 50 -20 0 0 0.2 0.2 {}

C {sky130_fd_pr/nfet_01v8.sym} 0 150 0 0 {name=M2 L=0.15 W=6 nf=1 ad="'W * 0.29'" as="'W * 0.29'" pd="'2*(W + 0.29)'" ps="'2*(W + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 120 0 0 {name=l5 lab=mid}
C {devices/lab_pin.sym} -20 150 0 0 {name=l6 lab=in}
C {devices/lab_pin.sym} 20 180 0 0 {name=l7 lab=tail}
C {devices/lab_pin.sym} 20 150 0 0 {name=l8 lab=vss}
T {wide, so the tail limits} 50 130 0 0 0.2 0.2 {}

C {sky130_fd_pr/nfet_01v8.sym} 0 300 0 0 {name=M3 L=0.5 W=1 nf=1 ad="'W * 0.29'" as="'W * 0.29'" pd="'2*(W + 0.29)'" ps="'2*(W + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=200 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 270 0 0 {name=l9 lab=tail}
C {devices/lab_pin.sym} -20 300 0 0 {name=l10 lab=ibias}
C {devices/lab_pin.sym} 20 330 0 0 {name=l11 lab=vss}
C {devices/lab_pin.sym} 20 300 0 0 {name=l12 lab=vss}
T {mirror of the diode, sets step} 50 280 0 0 0.2 0.2 {}

C {sky130_fd_pr/pfet_01v8.sym} 300 0 0 0 {name=M4 L=0.15 W=3 nf=1 ad="'W * 0.29'" as="'W * 0.29'" pd="'2*(W + 0.29)'" ps="'2*(W + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 -30 0 0 {name=l13 lab=vdd}
C {devices/lab_pin.sym} 280 0 0 0 {name=l14 lab=mid}
C {devices/lab_pin.sym} 320 30 0 0 {name=l15 lab=out}
C {devices/lab_pin.sym} 320 0 0 0 {name=l16 lab=vdd}
T {drives the next cell} 350 -20 0 0 0.2 0.2 {}

C {sky130_fd_pr/nfet_01v8.sym} 300 150 0 0 {name=M5 L=0.15 W=3 nf=1 ad="'W * 0.29'" as="'W * 0.29'" pd="'2*(W + 0.29)'" ps="'2*(W + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 120 0 0 {name=l17 lab=out}
C {devices/lab_pin.sym} 280 150 0 0 {name=l18 lab=mid}
C {devices/lab_pin.sym} 320 180 0 0 {name=l19 lab=vss}
C {devices/lab_pin.sym} 320 150 0 0 {name=l20 lab=vss}
T {fast reset into next cell} 350 130 0 0 0.2 0.2 {}

C {devices/capa.sym} 500 0 0 0 {name=Cw_mid m=1 value=3f}
C {devices/lab_pin.sym} 500 -30 0 0 {name=l21 lab=mid}
C {devices/lab_pin.sym} 500 30 0 0 {name=l22 lab=vss}
T {estimate: bank and flop wiring} 530 -20 0 0 0.2 0.2 {}

C {sky130_fd_pr/cap_mim_m3_1.sym} 500 300 0 0 {name=C6 model=cap_mim_m3_1 W=2.2 L=2.2 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 500 270 0 0 {name=l97 lab=mid}
C {devices/lab_pin.sym} 500 330 0 0 {name=l98 lab=vss}
T {fixed part, bank span 1.85:1} 530 280 0 0 0.2 0.2 {}

C {devices/capa.sym} 500 150 0 0 {name=Cw_out m=1 value=2f}
C {devices/lab_pin.sym} 500 120 0 0 {name=l23 lab=out}
C {devices/lab_pin.sym} 500 180 0 0 {name=l24 lab=vss}
T {estimate: 10 um to next cell} 530 130 0 0 0.2 0.2 {}

C {sky130_fd_pr/pfet_01v8.sym} 800 0 0 0 {name=M6 L=0.15 W=1 nf=1 ad="'W * 0.29'" as="'W * 0.29'" pd="'2*(W + 0.29)'" ps="'2*(W + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=32 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 -30 0 0 {name=l25 lab=bank5}
C {devices/lab_pin.sym} 780 0 0 0 {name=l26 lab=pvt_cap_b5}
C {devices/lab_pin.sym} 820 30 0 0 {name=l27 lab=mid}
C {devices/lab_pin.sym} 820 0 0 0 {name=l28 lab=vdd}
T {32 units, as its capacitor} 850 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 820 120 0 0 {name=C5 model=cap_mim_m3_1 W=1 L=1 MF=32 spiceprefix=X}
C {devices/lab_pin.sym} 820 90 0 0 {name=l29 lab=bank5}
C {devices/lab_pin.sym} 820 150 0 0 {name=l30 lab=vss}
T {bit 5, 32 units} 850 110 0 0 0.2 0.2 {}

C {sky130_fd_pr/pfet_01v8.sym} 1000 0 0 0 {name=M7 L=0.15 W=1 nf=1 ad="'W * 0.29'" as="'W * 0.29'" pd="'2*(W + 0.29)'" ps="'2*(W + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=16 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 -30 0 0 {name=l31 lab=bank4}
C {devices/lab_pin.sym} 980 0 0 0 {name=l32 lab=pvt_cap_b4}
C {devices/lab_pin.sym} 1020 30 0 0 {name=l33 lab=mid}
C {devices/lab_pin.sym} 1020 0 0 0 {name=l34 lab=vdd}
T {16 units, as its capacitor} 1050 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1020 120 0 0 {name=C4 model=cap_mim_m3_1 W=1 L=1 MF=16 spiceprefix=X}
C {devices/lab_pin.sym} 1020 90 0 0 {name=l35 lab=bank4}
C {devices/lab_pin.sym} 1020 150 0 0 {name=l36 lab=vss}
T {bit 4, 16 units} 1050 110 0 0 0.2 0.2 {}

C {sky130_fd_pr/pfet_01v8.sym} 1200 0 0 0 {name=M8 L=0.15 W=1 nf=1 ad="'W * 0.29'" as="'W * 0.29'" pd="'2*(W + 0.29)'" ps="'2*(W + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=8 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 -30 0 0 {name=l37 lab=bank3}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l38 lab=pvt_cap_b3}
C {devices/lab_pin.sym} 1220 30 0 0 {name=l39 lab=mid}
C {devices/lab_pin.sym} 1220 0 0 0 {name=l40 lab=vdd}
T {8 units, as its capacitor} 1250 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1220 120 0 0 {name=C3 model=cap_mim_m3_1 W=1 L=1 MF=8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 90 0 0 {name=l41 lab=bank3}
C {devices/lab_pin.sym} 1220 150 0 0 {name=l42 lab=vss}
T {bit 3, 8 units} 1250 110 0 0 0.2 0.2 {}

C {sky130_fd_pr/pfet_01v8.sym} 1400 0 0 0 {name=M9 L=0.15 W=1 nf=1 ad="'W * 0.29'" as="'W * 0.29'" pd="'2*(W + 0.29)'" ps="'2*(W + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=4 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1420 -30 0 0 {name=l43 lab=bank2}
C {devices/lab_pin.sym} 1380 0 0 0 {name=l44 lab=pvt_cap_b2}
C {devices/lab_pin.sym} 1420 30 0 0 {name=l45 lab=mid}
C {devices/lab_pin.sym} 1420 0 0 0 {name=l46 lab=vdd}
T {4 units, as its capacitor} 1450 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1420 120 0 0 {name=C2 model=cap_mim_m3_1 W=1 L=1 MF=4 spiceprefix=X}
C {devices/lab_pin.sym} 1420 90 0 0 {name=l47 lab=bank2}
C {devices/lab_pin.sym} 1420 150 0 0 {name=l48 lab=vss}
T {bit 2, 4 units} 1450 110 0 0 0.2 0.2 {}

C {sky130_fd_pr/pfet_01v8.sym} 1600 0 0 0 {name=M10 L=0.15 W=1 nf=1 ad="'W * 0.29'" as="'W * 0.29'" pd="'2*(W + 0.29)'" ps="'2*(W + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=2 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 -30 0 0 {name=l49 lab=bank1}
C {devices/lab_pin.sym} 1580 0 0 0 {name=l50 lab=pvt_cap_b1}
C {devices/lab_pin.sym} 1620 30 0 0 {name=l51 lab=mid}
C {devices/lab_pin.sym} 1620 0 0 0 {name=l52 lab=vdd}
T {2 units, as its capacitor} 1650 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1620 120 0 0 {name=C1 model=cap_mim_m3_1 W=1 L=1 MF=2 spiceprefix=X}
C {devices/lab_pin.sym} 1620 90 0 0 {name=l53 lab=bank1}
C {devices/lab_pin.sym} 1620 150 0 0 {name=l54 lab=vss}
T {bit 1, 2 units} 1650 110 0 0 0.2 0.2 {}

C {sky130_fd_pr/pfet_01v8.sym} 1800 0 0 0 {name=M11 L=0.15 W=1 nf=1 ad="'W * 0.29'" as="'W * 0.29'" pd="'2*(W + 0.29)'" ps="'2*(W + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 -30 0 0 {name=l55 lab=bank0}
C {devices/lab_pin.sym} 1780 0 0 0 {name=l56 lab=pvt_cap_b0}
C {devices/lab_pin.sym} 1820 30 0 0 {name=l57 lab=mid}
C {devices/lab_pin.sym} 1820 0 0 0 {name=l58 lab=vdd}
T {unit switch, one code} 1850 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1820 120 0 0 {name=C0 model=cap_mim_m3_1 W=1 L=1 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1820 90 0 0 {name=l59 lab=bank0}
C {devices/lab_pin.sym} 1820 150 0 0 {name=l60 lab=vss}
T {minimum MIM, one code} 1850 110 0 0 0.2 0.2 {}

C {sky130_fd_pr/pfet_01v8.sym} 0 600 0 0 {name=M12 L=0.15 W=2 nf=1 ad="'W * 0.29'" as="'W * 0.29'" pd="'2*(W + 0.29)'" ps="'2*(W + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 570 0 0 {name=l61 lab=vdd}
C {devices/lab_pin.sym} -20 600 0 0 {name=l62 lab=mid}
C {devices/lab_pin.sym} 20 630 0 0 {name=l63 lab=sample_stack}
C {devices/lab_pin.sym} 20 600 0 0 {name=l64 lab=vdd}
T {fast sample, decides at tap} 50 580 0 0 0.2 0.2 {}

C {sky130_fd_pr/pfet_01v8.sym} 0 750 0 0 {name=M13 L=0.15 W=2 nf=1 ad="'W * 0.29'" as="'W * 0.29'" pd="'2*(W + 0.29)'" ps="'2*(W + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 720 0 0 {name=l65 lab=sample_stack}
C {devices/lab_pin.sym} -20 750 0 0 {name=l66 lab=stop}
C {devices/lab_pin.sym} 20 780 0 0 {name=l67 lab=sample_b}
C {devices/lab_pin.sym} 20 750 0 0 {name=l68 lab=vdd}
T {same as M12} 50 730 0 0 0.2 0.2 {}

C {sky130_fd_pr/nfet_01v8.sym} 0 900 0 0 {name=M14 L=0.15 W=0.42 nf=1 ad="'W * 0.29'" as="'W * 0.29'" pd="'2*(W + 0.29)'" ps="'2*(W + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 870 0 0 {name=l69 lab=sample_b}
C {devices/lab_pin.sym} -20 900 0 0 {name=l70 lab=mid}
C {devices/lab_pin.sym} 20 930 0 0 {name=l71 lab=vss}
C {devices/lab_pin.sym} 20 900 0 0 {name=l72 lab=vss}
T {minimum, small load on mid} 50 880 0 0 0.2 0.2 {}

C {sky130_fd_pr/pfet_01v8.sym} 300 600 0 0 {name=M15 L=0.15 W=0.84 nf=1 ad="'W * 0.29'" as="'W * 0.29'" pd="'2*(W + 0.29)'" ps="'2*(W + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 570 0 0 {name=l73 lab=vdd}
C {devices/lab_pin.sym} 280 600 0 0 {name=l74 lab=stop}
C {devices/lab_pin.sym} 320 630 0 0 {name=l75 lab=held}
C {devices/lab_pin.sym} 320 600 0 0 {name=l76 lab=vdd}
T {precharge while stop is low} 350 580 0 0 0.2 0.2 {}

C {sky130_fd_pr/nfet_01v8.sym} 300 750 0 0 {name=M16 L=0.15 W=0.84 nf=1 ad="'W * 0.29'" as="'W * 0.29'" pd="'2*(W + 0.29)'" ps="'2*(W + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 720 0 0 {name=l77 lab=held}
C {devices/lab_pin.sym} 280 750 0 0 {name=l78 lab=sample_b}
C {devices/lab_pin.sym} 320 780 0 0 {name=l79 lab=held_stack}
C {devices/lab_pin.sym} 320 750 0 0 {name=l80 lab=vss}
T {2x, fast evaluate} 350 730 0 0 0.2 0.2 {}

C {sky130_fd_pr/nfet_01v8.sym} 300 900 0 0 {name=M17 L=0.15 W=0.84 nf=1 ad="'W * 0.29'" as="'W * 0.29'" pd="'2*(W + 0.29)'" ps="'2*(W + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 870 0 0 {name=l81 lab=held_stack}
C {devices/lab_pin.sym} 280 900 0 0 {name=l82 lab=stop}
C {devices/lab_pin.sym} 320 930 0 0 {name=l83 lab=vss}
C {devices/lab_pin.sym} 320 900 0 0 {name=l84 lab=vss}
T {2x, fast evaluate} 350 880 0 0 0.2 0.2 {}

C {sky130_fd_pr/pfet_01v8.sym} 600 600 0 0 {name=M18 L=0.15 W=0.84 nf=1 ad="'W * 0.29'" as="'W * 0.29'" pd="'2*(W + 0.29)'" ps="'2*(W + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 570 0 0 {name=l85 lab=vdd}
C {devices/lab_pin.sym} 580 600 0 0 {name=l86 lab=held}
C {devices/lab_pin.sym} 620 630 0 0 {name=l87 lab=q}
C {devices/lab_pin.sym} 620 600 0 0 {name=l88 lab=vdd}
T {drives one flop input} 650 580 0 0 0.2 0.2 {}

C {sky130_fd_pr/nfet_01v8.sym} 600 750 0 0 {name=M19 L=0.15 W=0.84 nf=1 ad="'W * 0.29'" as="'W * 0.29'" pd="'2*(W + 0.29)'" ps="'2*(W + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 720 0 0 {name=l89 lab=q}
C {devices/lab_pin.sym} 580 750 0 0 {name=l90 lab=stop}
C {devices/lab_pin.sym} 620 780 0 0 {name=l91 lab=out_stack}
C {devices/lab_pin.sym} 620 750 0 0 {name=l92 lab=vss}
T {2x, stacked pull-down} 650 730 0 0 0.2 0.2 {}

C {sky130_fd_pr/nfet_01v8.sym} 600 900 0 0 {name=M20 L=0.15 W=0.84 nf=1 ad="'W * 0.29'" as="'W * 0.29'" pd="'2*(W + 0.29)'" ps="'2*(W + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 870 0 0 {name=l93 lab=out_stack}
C {devices/lab_pin.sym} 580 900 0 0 {name=l94 lab=held}
C {devices/lab_pin.sym} 620 930 0 0 {name=l95 lab=vss}
C {devices/lab_pin.sym} 620 900 0 0 {name=l96 lab=vss}
T {2x, stacked pull-down} 650 880 0 0 0.2 0.2 {}
T {q floats while stop is low and holds for one reference period.} 0 1000 0 0 0.25 0.25 {}
