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
C {devices/ipin.sym} -400 150 0 0 {name=p14 lab=tdc_coarse_b1}
C {devices/ipin.sym} -400 180 0 0 {name=p15 lab=tdc_coarse_b0}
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

C {sky130_fd_pr/nfet_01v8.sym} 0 300 0 0 {name=M3 L=0.5 W=1 nf=1 ad="'W * 0.29'" as="'W * 0.29'" pd="'2*(W + 0.29)'" ps="'2*(W + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=130 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 270 0 0 {name=l9 lab=tail}
C {devices/lab_pin.sym} -20 300 0 0 {name=l10 lab=ibias}
C {devices/lab_pin.sym} 20 330 0 0 {name=l11 lab=vss}
C {devices/lab_pin.sym} 20 300 0 0 {name=l12 lab=vss}
T {fixed part, all of coarse code 0. 110 fingers made one code 1.5% of the step at ff -40 C.} 50 280 0 0 0.2 0.2 {}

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

T {coarse trim of the starving current} 0 400 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 450 0 0 {name=M21 L=0.15 W=10 nf=1 ad="'W * 0.29'" as="'W * 0.29'" pd="'2*(W + 0.29)'" ps="'2*(W + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 420 0 0 {name=l_M21d lab=tail}
C {devices/lab_pin.sym} -20 450 0 0 {name=l_M21g lab=coarse1_on}
C {devices/lab_pin.sym} 20 480 0 0 {name=l_M21s lab=segment1}
C {devices/lab_pin.sym} 20 450 0 0 {name=l_M21b lab=vss}
T {wide, little drop at 1 mA} 50 430 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 450 0 0 {name=M22 L=0.5 W=1 nf=1 ad="'W * 0.29'" as="'W * 0.29'" pd="'2*(W + 0.29)'" ps="'2*(W + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=90 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 420 0 0 {name=l_M22d lab=segment1}
C {devices/lab_pin.sym} 280 450 0 0 {name=l_M22g lab=ibias}
C {devices/lab_pin.sym} 320 480 0 0 {name=l_M22s lab=vss}
C {devices/lab_pin.sym} 320 450 0 0 {name=l_M22b lab=vss}
T {90 fingers, coarse bit 1} 350 430 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 450 0 0 {name=M23 L=0.15 W=5 nf=1 ad="'W * 0.29'" as="'W * 0.29'" pd="'2*(W + 0.29)'" ps="'2*(W + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 420 0 0 {name=l_M23d lab=tail}
C {devices/lab_pin.sym} 580 450 0 0 {name=l_M23g lab=coarse0_on}
C {devices/lab_pin.sym} 620 480 0 0 {name=l_M23s lab=segment0}
C {devices/lab_pin.sym} 620 450 0 0 {name=l_M23b lab=vss}
T {about half of M21, as its segment} 650 430 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 450 0 0 {name=M24 L=0.5 W=1 nf=1 ad="'W * 0.29'" as="'W * 0.29'" pd="'2*(W + 0.29)'" ps="'2*(W + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=20 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 420 0 0 {name=l_M24d lab=segment0}
C {devices/lab_pin.sym} 880 450 0 0 {name=l_M24g lab=ibias}
C {devices/lab_pin.sym} 920 480 0 0 {name=l_M24s lab=vss}
C {devices/lab_pin.sym} 920 450 0 0 {name=l_M24b lab=vss}
T {20 fingers, coarse bit 0, so codes 0 to 3 give 130, 150, 220 and 240} 950 430 0 0 0.2 0.2 {}

T {The coarse lines arrive active low, like PVT_CAP, and are turned round here for the NMOS switches.} 1200 580 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 650 0 0 {name=M25 L=0.15 W=0.84 nf=1 ad="'W * 0.29'" as="'W * 0.29'" pd="'2*(W + 0.29)'" ps="'2*(W + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 620 0 0 {name=l_M25d lab=coarse1_on}
C {devices/lab_pin.sym} 1180 650 0 0 {name=l_M25g lab=tdc_coarse_b1}
C {devices/lab_pin.sym} 1220 680 0 0 {name=l_M25s lab=vdd}
C {devices/lab_pin.sym} 1220 650 0 0 {name=l_M25b lab=vdd}
T {static, minimum} 1250 630 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 800 0 0 {name=M26 L=0.15 W=0.42 nf=1 ad="'W * 0.29'" as="'W * 0.29'" pd="'2*(W + 0.29)'" ps="'2*(W + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 770 0 0 {name=l_M26d lab=coarse1_on}
C {devices/lab_pin.sym} 1180 800 0 0 {name=l_M26g lab=tdc_coarse_b1}
C {devices/lab_pin.sym} 1220 830 0 0 {name=l_M26s lab=vss}
C {devices/lab_pin.sym} 1220 800 0 0 {name=l_M26b lab=vss}
T {static, minimum} 1250 780 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 650 0 0 {name=M27 L=0.15 W=0.84 nf=1 ad="'W * 0.29'" as="'W * 0.29'" pd="'2*(W + 0.29)'" ps="'2*(W + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 620 0 0 {name=l_M27d lab=coarse0_on}
C {devices/lab_pin.sym} 1480 650 0 0 {name=l_M27g lab=tdc_coarse_b0}
C {devices/lab_pin.sym} 1520 680 0 0 {name=l_M27s lab=vdd}
C {devices/lab_pin.sym} 1520 650 0 0 {name=l_M27b lab=vdd}
T {static, minimum} 1550 630 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 800 0 0 {name=M28 L=0.15 W=0.42 nf=1 ad="'W * 0.29'" as="'W * 0.29'" pd="'2*(W + 0.29)'" ps="'2*(W + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 770 0 0 {name=l_M28d lab=coarse0_on}
C {devices/lab_pin.sym} 1480 800 0 0 {name=l_M28g lab=tdc_coarse_b0}
C {devices/lab_pin.sym} 1520 830 0 0 {name=l_M28s lab=vss}
C {devices/lab_pin.sym} 1520 800 0 0 {name=l_M28b lab=vss}
T {static, minimum} 1550 780 0 0 0.2 0.2 {}

T {q keeper. In compensation mode stop can sit low for 3 ns before the logic reads the word, and a floating q lost its ones at ff 125 C, so q is held here.} 1200 850 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 950 0 0 {name=M29 L=0.15 W=0.42 nf=1 ad="'W * 0.29'" as="'W * 0.29'" pd="'2*(W + 0.29)'" ps="'2*(W + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 920 0 0 {name=l_M29d lab=q_b}
C {devices/lab_pin.sym} 1180 950 0 0 {name=l_M29g lab=q}
C {devices/lab_pin.sym} 1220 980 0 0 {name=l_M29s lab=vdd}
C {devices/lab_pin.sym} 1220 950 0 0 {name=l_M29b lab=vdd}
T {minimum, senses q} 1250 930 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 1100 0 0 {name=M30 L=0.15 W=0.42 nf=1 ad="'W * 0.29'" as="'W * 0.29'" pd="'2*(W + 0.29)'" ps="'2*(W + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 1070 0 0 {name=l_M30d lab=q_b}
C {devices/lab_pin.sym} 1180 1100 0 0 {name=l_M30g lab=q}
C {devices/lab_pin.sym} 1220 1130 0 0 {name=l_M30s lab=vss}
C {devices/lab_pin.sym} 1220 1100 0 0 {name=l_M30b lab=vss}
T {minimum, senses q} 1250 1080 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 950 0 0 {name=M31 L=1 W=0.42 nf=1 ad="'W * 0.29'" as="'W * 0.29'" pd="'2*(W + 0.29)'" ps="'2*(W + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 920 0 0 {name=l_M31d lab=q}
C {devices/lab_pin.sym} 1480 950 0 0 {name=l_M31g lab=q_b}
C {devices/lab_pin.sym} 1520 980 0 0 {name=l_M31s lab=vdd}
C {devices/lab_pin.sym} 1520 950 0 0 {name=l_M31b lab=vdd}
T {long, the output stage wins} 1550 930 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 1100 0 0 {name=M32 L=1 W=0.42 nf=1 ad="'W * 0.29'" as="'W * 0.29'" pd="'2*(W + 0.29)'" ps="'2*(W + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 1070 0 0 {name=l_M32d lab=q}
C {devices/lab_pin.sym} 1480 1100 0 0 {name=l_M32g lab=q_b}
C {devices/lab_pin.sym} 1520 1130 0 0 {name=l_M32s lab=vss}
C {devices/lab_pin.sym} 1520 1100 0 0 {name=l_M32b lab=vss}
T {long, the output stage wins} 1550 1080 0 0 0.2 0.2 {}
C {devices/capa.sym} 1500 1400 0 0 {name=Cw_q_b m=1 value=0.3f}
C {devices/lab_pin.sym} 1500 1370 0 0 {name=l_Cw_q_ba lab=q_b}
C {devices/lab_pin.sym} 1500 1430 0 0 {name=l_Cw_q_bb lab=vss}
T {3 um} 1530 1380 0 0 0.2 0.2 {}

T {wire loads, 20 um cell pitch at 0.1 fF/um} 0 1100 0 0 0.3 0.3 {}
C {devices/capa.sym} 0 1200 0 0 {name=Cw_tail m=1 value=3f}
C {devices/lab_pin.sym} 0 1170 0 0 {name=l_Cw_taila lab=tail}
C {devices/lab_pin.sym} 0 1230 0 0 {name=l_Cw_tailb lab=vss}
T {mirror array, 30 um} 30 1180 0 0 0.2 0.2 {}
C {devices/capa.sym} 250 1200 0 0 {name=Cw_segment1 m=1 value=1.5f}
C {devices/lab_pin.sym} 250 1170 0 0 {name=l_Cw_segment1a lab=segment1}
C {devices/lab_pin.sym} 250 1230 0 0 {name=l_Cw_segment1b lab=vss}
T {15 um} 280 1180 0 0 0.2 0.2 {}
C {devices/capa.sym} 500 1200 0 0 {name=Cw_segment0 m=1 value=1f}
C {devices/lab_pin.sym} 500 1170 0 0 {name=l_Cw_segment0a lab=segment0}
C {devices/lab_pin.sym} 500 1230 0 0 {name=l_Cw_segment0b lab=vss}
T {10 um} 530 1180 0 0 0.2 0.2 {}
C {devices/capa.sym} 750 1200 0 0 {name=Cw_bank5 m=1 value=3.2f}
C {devices/lab_pin.sym} 750 1170 0 0 {name=l_Cw_bank5a lab=bank5}
C {devices/lab_pin.sym} 750 1230 0 0 {name=l_Cw_bank5b lab=vss}
T {bank straps, 1 um and 0.1 fF a unit capacitor, so each bit's wire follows its weight} 780 1180 0 0 0.2 0.2 {}
C {devices/capa.sym} 1000 1200 0 0 {name=Cw_bank4 m=1 value=1.6f}
C {devices/lab_pin.sym} 1000 1170 0 0 {name=l_Cw_bank4a lab=bank4}
C {devices/lab_pin.sym} 1000 1230 0 0 {name=l_Cw_bank4b lab=vss}
T {7 um} 1030 1180 0 0 0.2 0.2 {}
C {devices/capa.sym} 1250 1200 0 0 {name=Cw_bank3 m=1 value=0.8f}
C {devices/lab_pin.sym} 1250 1170 0 0 {name=l_Cw_bank3a lab=bank3}
C {devices/lab_pin.sym} 1250 1230 0 0 {name=l_Cw_bank3b lab=vss}
T {5 um} 1280 1180 0 0 0.2 0.2 {}
C {devices/capa.sym} 1500 1200 0 0 {name=Cw_bank2 m=1 value=0.4f}
C {devices/lab_pin.sym} 1500 1170 0 0 {name=l_Cw_bank2a lab=bank2}
C {devices/lab_pin.sym} 1500 1230 0 0 {name=l_Cw_bank2b lab=vss}
T {4 um} 1530 1180 0 0 0.2 0.2 {}
C {devices/capa.sym} 1750 1200 0 0 {name=Cw_bank1 m=1 value=0.2f}
C {devices/lab_pin.sym} 1750 1170 0 0 {name=l_Cw_bank1a lab=bank1}
C {devices/lab_pin.sym} 1750 1230 0 0 {name=l_Cw_bank1b lab=vss}
T {3 um} 1780 1180 0 0 0.2 0.2 {}
C {devices/capa.sym} 2000 1200 0 0 {name=Cw_bank0 m=1 value=0.1f}
C {devices/lab_pin.sym} 2000 1170 0 0 {name=l_Cw_bank0a lab=bank0}
C {devices/lab_pin.sym} 2000 1230 0 0 {name=l_Cw_bank0b lab=vss}
T {3 um} 2030 1180 0 0 0.2 0.2 {}
C {devices/capa.sym} 0 1400 0 0 {name=Cw_sample_stack m=1 value=0.3f}
C {devices/lab_pin.sym} 0 1370 0 0 {name=l_Cw_sample_stacka lab=sample_stack}
C {devices/lab_pin.sym} 0 1430 0 0 {name=l_Cw_sample_stackb lab=vss}
T {3 um} 30 1380 0 0 0.2 0.2 {}
C {devices/capa.sym} 250 1400 0 0 {name=Cw_sample_b m=1 value=0.5f}
C {devices/lab_pin.sym} 250 1370 0 0 {name=l_Cw_sample_ba lab=sample_b}
C {devices/lab_pin.sym} 250 1430 0 0 {name=l_Cw_sample_bb lab=vss}
T {5 um} 280 1380 0 0 0.2 0.2 {}
C {devices/capa.sym} 500 1400 0 0 {name=Cw_held m=1 value=0.5f}
C {devices/lab_pin.sym} 500 1370 0 0 {name=l_Cw_helda lab=held}
C {devices/lab_pin.sym} 500 1430 0 0 {name=l_Cw_heldb lab=vss}
T {5 um} 530 1380 0 0 0.2 0.2 {}
C {devices/capa.sym} 750 1400 0 0 {name=Cw_held_stack m=1 value=0.3f}
C {devices/lab_pin.sym} 750 1370 0 0 {name=l_Cw_held_stacka lab=held_stack}
C {devices/lab_pin.sym} 750 1430 0 0 {name=l_Cw_held_stackb lab=vss}
T {3 um} 780 1380 0 0 0.2 0.2 {}
C {devices/capa.sym} 1000 1400 0 0 {name=Cw_out_stack m=1 value=0.3f}
C {devices/lab_pin.sym} 1000 1370 0 0 {name=l_Cw_out_stacka lab=out_stack}
C {devices/lab_pin.sym} 1000 1430 0 0 {name=l_Cw_out_stackb lab=vss}
T {3 um} 1030 1380 0 0 0.2 0.2 {}
C {devices/capa.sym} 1250 1400 0 0 {name=Cw_q m=1 value=1f}
C {devices/lab_pin.sym} 1250 1370 0 0 {name=l_Cw_qa lab=q}
C {devices/lab_pin.sym} 1250 1430 0 0 {name=l_Cw_qb lab=vss}
T {10 um to the cell edge} 1280 1380 0 0 0.2 0.2 {}
