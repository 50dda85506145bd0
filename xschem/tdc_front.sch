v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {TDC start, stop and sign} -400 -300 0 0 0.4 0.4 {}
C {devices/iopin.sym} -400 -200 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -400 -160 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} -400 -120 0 0 {name=p3 lab=up}
C {devices/ipin.sym} -400 -80 0 0 {name=p4 lab=dn}
C {devices/ipin.sym} -400 -40 0 0 {name=p5 lab=ref}
C {devices/ipin.sym} -400 0 0 0 {name=p6 lab=comp}
C {devices/ipin.sym} -400 40 0 0 {name=p7 lab=phase}
C {devices/opin.sym} -300 -120 0 0 {name=p8 lab=start}
C {devices/opin.sym} -300 -80 0 0 {name=p9 lab=stop}
C {devices/opin.sym} -300 -40 0 0 {name=p10 lab=sign}

T {reference delay, matched to the pfd delay} 0 -100 0 0 0.3 0.3 {}
C {sky130_fd_pr/res_high_po.sym} 0 0 0 0 {name=R1
W=0.35
L=53
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 0 -30 0 0 {name=l1 lab=ref}
C {devices/lab_pin.sym} 0 30 0 0 {name=l2 lab=ref_rc}
C {devices/lab_pin.sym} -20 0 0 0 {name=l3 lab=vss}
T {54 k with C1, 2.3 ns} 30 -10 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 150 0 0 {name=C1 model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 120 0 0 {name=l4 lab=ref_rc}
C {devices/lab_pin.sym} 0 180 0 0 {name=l5 lab=vss}
T {54 fF with R1, 2.3 ns} 30 140 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 0 0 0 {name=M1 L=0.15 W=1.68 nf=1 ad="'W * 0.29'" as="'W * 0.29'" pd="'2*(W + 0.29)'" ps="'2*(W + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 -30 0 0 {name=l6 lab=vdd}
C {devices/lab_pin.sym} 180 0 0 0 {name=l7 lab=ref_rc}
C {devices/lab_pin.sym} 220 30 0 0 {name=l8 lab=ref_late_b}
C {devices/lab_pin.sym} 220 0 0 0 {name=l9 lab=vdd}
T {2:1, equal rise and fall} 230 -20 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 150 0 0 {name=M2 L=0.15 W=0.84 nf=1 ad="'W * 0.29'" as="'W * 0.29'" pd="'2*(W + 0.29)'" ps="'2*(W + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 120 0 0 {name=l10 lab=ref_late_b}
C {devices/lab_pin.sym} 180 150 0 0 {name=l11 lab=ref_rc}
C {devices/lab_pin.sym} 220 180 0 0 {name=l12 lab=vss}
C {devices/lab_pin.sym} 220 150 0 0 {name=l13 lab=vss}
T {2:1, equal rise and fall} 230 130 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 0 0 0 {name=M3 L=0.15 W=1.68 nf=1 ad="'W * 0.29'" as="'W * 0.29'" pd="'2*(W + 0.29)'" ps="'2*(W + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 -30 0 0 {name=l14 lab=vdd}
C {devices/lab_pin.sym} 380 0 0 0 {name=l15 lab=ref_late_b}
C {devices/lab_pin.sym} 420 30 0 0 {name=l16 lab=ref_late}
C {devices/lab_pin.sym} 420 0 0 0 {name=l17 lab=vdd}
T {sharp edge for the passes} 430 -20 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 150 0 0 {name=M4 L=0.15 W=0.84 nf=1 ad="'W * 0.29'" as="'W * 0.29'" pd="'2*(W + 0.29)'" ps="'2*(W + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 120 0 0 {name=l18 lab=ref_late}
C {devices/lab_pin.sym} 380 150 0 0 {name=l19 lab=ref_late_b}
C {devices/lab_pin.sym} 420 180 0 0 {name=l20 lab=vss}
C {devices/lab_pin.sym} 420 150 0 0 {name=l21 lab=vss}
T {sharp edge for the passes} 430 130 0 0 0.15 0.15 {}

T {mode inverters} 600 -100 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 0 0 0 {name=M5 L=0.15 W=0.84 nf=1 ad="'W * 0.29'" as="'W * 0.29'" pd="'2*(W + 0.29)'" ps="'2*(W + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 -30 0 0 {name=l22 lab=vdd}
C {devices/lab_pin.sym} 580 0 0 0 {name=l23 lab=phase}
C {devices/lab_pin.sym} 620 30 0 0 {name=l24 lab=phase_b}
C {devices/lab_pin.sym} 620 0 0 0 {name=l25 lab=vdd}
T {static, pass gates only} 630 -20 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 150 0 0 {name=M6 L=0.15 W=0.42 nf=1 ad="'W * 0.29'" as="'W * 0.29'" pd="'2*(W + 0.29)'" ps="'2*(W + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 120 0 0 {name=l26 lab=phase_b}
C {devices/lab_pin.sym} 580 150 0 0 {name=l27 lab=phase}
C {devices/lab_pin.sym} 620 180 0 0 {name=l28 lab=vss}
C {devices/lab_pin.sym} 620 150 0 0 {name=l29 lab=vss}
T {static, pass gates only} 630 130 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 0 0 0 {name=M7 L=0.15 W=0.84 nf=1 ad="'W * 0.29'" as="'W * 0.29'" pd="'2*(W + 0.29)'" ps="'2*(W + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 -30 0 0 {name=l30 lab=vdd}
C {devices/lab_pin.sym} 780 0 0 0 {name=l31 lab=comp}
C {devices/lab_pin.sym} 820 30 0 0 {name=l32 lab=comp_b}
C {devices/lab_pin.sym} 820 0 0 0 {name=l33 lab=vdd}
T {static, pass gates only} 830 -20 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 150 0 0 {name=M8 L=0.15 W=0.42 nf=1 ad="'W * 0.29'" as="'W * 0.29'" pd="'2*(W + 0.29)'" ps="'2*(W + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 120 0 0 {name=l34 lab=comp_b}
C {devices/lab_pin.sym} 780 150 0 0 {name=l35 lab=comp}
C {devices/lab_pin.sym} 820 180 0 0 {name=l36 lab=vss}
C {devices/lab_pin.sym} 820 150 0 0 {name=l37 lab=vss}
T {static, pass gates only} 830 130 0 0 0.15 0.15 {}

T {phase swap of the delayed reference} 0 300 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 400 0 0 {name=M9 L=0.15 W=1 nf=1 ad="'W * 0.29'" as="'W * 0.29'" pd="'2*(W + 0.29)'" ps="'2*(W + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 370 0 0 {name=l38 lab=ref_late_b}
C {devices/lab_pin.sym} -20 400 0 0 {name=l39 lab=phase_b}
C {devices/lab_pin.sym} 20 430 0 0 {name=l40 lab=start_comp}
C {devices/lab_pin.sym} 20 400 0 0 {name=l41 lab=vss}
T {equal to M12, edges cancel} 30 380 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 400 0 0 {name=M10 L=0.15 W=1 nf=1 ad="'W * 0.29'" as="'W * 0.29'" pd="'2*(W + 0.29)'" ps="'2*(W + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 370 0 0 {name=l42 lab=ref_late}
C {devices/lab_pin.sym} 180 400 0 0 {name=l43 lab=phase}
C {devices/lab_pin.sym} 220 430 0 0 {name=l44 lab=start_comp}
C {devices/lab_pin.sym} 220 400 0 0 {name=l45 lab=vss}
T {equal to M11, edges cancel} 230 380 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 400 0 0 {name=M11 L=0.15 W=1 nf=1 ad="'W * 0.29'" as="'W * 0.29'" pd="'2*(W + 0.29)'" ps="'2*(W + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 370 0 0 {name=l46 lab=ref_late}
C {devices/lab_pin.sym} 380 400 0 0 {name=l47 lab=phase_b}
C {devices/lab_pin.sym} 420 430 0 0 {name=l48 lab=stop_comp}
C {devices/lab_pin.sym} 420 400 0 0 {name=l49 lab=vss}
T {equal to M10, edges cancel} 430 380 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 400 0 0 {name=M12 L=0.15 W=1 nf=1 ad="'W * 0.29'" as="'W * 0.29'" pd="'2*(W + 0.29)'" ps="'2*(W + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 370 0 0 {name=l50 lab=ref_late_b}
C {devices/lab_pin.sym} 580 400 0 0 {name=l51 lab=phase}
C {devices/lab_pin.sym} 620 430 0 0 {name=l52 lab=stop_comp}
C {devices/lab_pin.sym} 620 400 0 0 {name=l53 lab=vss}
T {equal to M9, edges cancel} 630 380 0 0 0.15 0.15 {}

T {mode select} 0 600 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 700 0 0 {name=M13 L=0.15 W=2 nf=1 ad="'W * 0.29'" as="'W * 0.29'" pd="'2*(W + 0.29)'" ps="'2*(W + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 670 0 0 {name=l54 lab=start_comp}
C {devices/lab_pin.sym} -20 700 0 0 {name=l55 lab=comp}
C {devices/lab_pin.sym} 20 730 0 0 {name=l56 lab=start_b}
C {devices/lab_pin.sym} 20 700 0 0 {name=l57 lab=vss}
T {same as M15, paths match} 30 680 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 700 0 0 {name=M14 L=0.15 W=2 nf=1 ad="'W * 0.29'" as="'W * 0.29'" pd="'2*(W + 0.29)'" ps="'2*(W + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 670 0 0 {name=l58 lab=start_normal}
C {devices/lab_pin.sym} 180 700 0 0 {name=l59 lab=comp_b}
C {devices/lab_pin.sym} 220 730 0 0 {name=l60 lab=start_b}
C {devices/lab_pin.sym} 220 700 0 0 {name=l61 lab=vss}
T {same as M16, paths match} 230 680 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 700 0 0 {name=M15 L=0.15 W=2 nf=1 ad="'W * 0.29'" as="'W * 0.29'" pd="'2*(W + 0.29)'" ps="'2*(W + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 670 0 0 {name=l62 lab=stop_comp}
C {devices/lab_pin.sym} 380 700 0 0 {name=l63 lab=comp}
C {devices/lab_pin.sym} 420 730 0 0 {name=l64 lab=stop_b}
C {devices/lab_pin.sym} 420 700 0 0 {name=l65 lab=vss}
T {2x, big stop buffer gate} 430 680 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 700 0 0 {name=M16 L=0.15 W=2 nf=1 ad="'W * 0.29'" as="'W * 0.29'" pd="'2*(W + 0.29)'" ps="'2*(W + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 670 0 0 {name=l66 lab=stop_normal}
C {devices/lab_pin.sym} 580 700 0 0 {name=l67 lab=comp_b}
C {devices/lab_pin.sym} 620 730 0 0 {name=l68 lab=stop_b}
C {devices/lab_pin.sym} 620 700 0 0 {name=l69 lab=vss}
T {2x, big stop buffer gate} 630 680 0 0 0.15 0.15 {}

T {start = up or dn} 0 900 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1000 0 0 {name=M17 L=0.15 W=0.84 nf=1 ad="'W * 0.29'" as="'W * 0.29'" pd="'2*(W + 0.29)'" ps="'2*(W + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 970 0 0 {name=l70 lab=vdd}
C {devices/lab_pin.sym} -20 1000 0 0 {name=l71 lab=up}
C {devices/lab_pin.sym} 20 1030 0 0 {name=l72 lab=start_stack}
C {devices/lab_pin.sym} 20 1000 0 0 {name=l73 lab=vdd}
T {rising edge not timed} 30 980 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 1000 0 0 {name=M18 L=0.15 W=0.84 nf=1 ad="'W * 0.29'" as="'W * 0.29'" pd="'2*(W + 0.29)'" ps="'2*(W + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 970 0 0 {name=l74 lab=start_stack}
C {devices/lab_pin.sym} 180 1000 0 0 {name=l75 lab=dn}
C {devices/lab_pin.sym} 220 1030 0 0 {name=l76 lab=start_normal}
C {devices/lab_pin.sym} 220 1000 0 0 {name=l77 lab=vdd}
T {rising edge not timed} 230 980 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1150 0 0 {name=M19 L=0.15 W=1.1 nf=1 ad="'W * 0.29'" as="'W * 0.29'" pd="'2*(W + 0.29)'" ps="'2*(W + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 1120 0 0 {name=l78 lab=start_normal}
C {devices/lab_pin.sym} -20 1150 0 0 {name=l79 lab=up}
C {devices/lab_pin.sym} 20 1180 0 0 {name=l80 lab=vss}
C {devices/lab_pin.sym} 20 1150 0 0 {name=l81 lab=vss}
T {sized to match stop path} 30 1130 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 1150 0 0 {name=M20 L=0.15 W=1.1 nf=1 ad="'W * 0.29'" as="'W * 0.29'" pd="'2*(W + 0.29)'" ps="'2*(W + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 1120 0 0 {name=l82 lab=start_normal}
C {devices/lab_pin.sym} 180 1150 0 0 {name=l83 lab=dn}
C {devices/lab_pin.sym} 220 1180 0 0 {name=l84 lab=vss}
C {devices/lab_pin.sym} 220 1150 0 0 {name=l85 lab=vss}
T {sized to match stop path} 230 1130 0 0 0.15 0.15 {}

T {stop = up and dn} 400 900 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 1000 0 0 {name=M21 L=0.15 W=0.42 nf=1 ad="'W * 0.29'" as="'W * 0.29'" pd="'2*(W + 0.29)'" ps="'2*(W + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 970 0 0 {name=l86 lab=vdd}
C {devices/lab_pin.sym} 380 1000 0 0 {name=l87 lab=up}
C {devices/lab_pin.sym} 420 1030 0 0 {name=l88 lab=stop_normal}
C {devices/lab_pin.sym} 420 1000 0 0 {name=l89 lab=vdd}
T {rising edge not timed} 430 980 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 1000 0 0 {name=M22 L=0.15 W=0.42 nf=1 ad="'W * 0.29'" as="'W * 0.29'" pd="'2*(W + 0.29)'" ps="'2*(W + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 970 0 0 {name=l90 lab=vdd}
C {devices/lab_pin.sym} 580 1000 0 0 {name=l91 lab=dn}
C {devices/lab_pin.sym} 620 1030 0 0 {name=l92 lab=stop_normal}
C {devices/lab_pin.sym} 620 1000 0 0 {name=l93 lab=vdd}
T {rising edge not timed} 630 980 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 1150 0 0 {name=M23 L=0.15 W=1.9 nf=1 ad="'W * 0.29'" as="'W * 0.29'" pd="'2*(W + 0.29)'" ps="'2*(W + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 1120 0 0 {name=l94 lab=stop_normal}
C {devices/lab_pin.sym} 380 1150 0 0 {name=l95 lab=up}
C {devices/lab_pin.sym} 420 1180 0 0 {name=l96 lab=stop_tail}
C {devices/lab_pin.sym} 420 1150 0 0 {name=l97 lab=vss}
T {2x for the series stack} 430 1130 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 1150 0 0 {name=M24 L=0.15 W=1.9 nf=1 ad="'W * 0.29'" as="'W * 0.29'" pd="'2*(W + 0.29)'" ps="'2*(W + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 1120 0 0 {name=l98 lab=stop_tail}
C {devices/lab_pin.sym} 580 1150 0 0 {name=l99 lab=dn}
C {devices/lab_pin.sym} 620 1180 0 0 {name=l100 lab=vss}
C {devices/lab_pin.sym} 620 1150 0 0 {name=l101 lab=vss}
T {2x for the series stack} 630 1130 0 0 0.15 0.15 {}

T {keepers and output buffers} 0 1300 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1400 0 0 {name=M25 L=1 W=0.42 nf=1 ad="'W * 0.29'" as="'W * 0.29'" pd="'2*(W + 0.29)'" ps="'2*(W + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 1370 0 0 {name=l102 lab=vdd}
C {devices/lab_pin.sym} -20 1400 0 0 {name=l103 lab=start}
C {devices/lab_pin.sym} 20 1430 0 0 {name=l104 lab=start_b}
C {devices/lab_pin.sym} 20 1400 0 0 {name=l105 lab=vdd}
T {weak, restores pass-gate high} 30 1380 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 1400 0 0 {name=M26 L=1 W=0.42 nf=1 ad="'W * 0.29'" as="'W * 0.29'" pd="'2*(W + 0.29)'" ps="'2*(W + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 1370 0 0 {name=l106 lab=vdd}
C {devices/lab_pin.sym} 180 1400 0 0 {name=l107 lab=stop}
C {devices/lab_pin.sym} 220 1430 0 0 {name=l108 lab=stop_b}
C {devices/lab_pin.sym} 220 1400 0 0 {name=l109 lab=vdd}
T {weak, restores pass-gate high} 230 1380 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 1400 0 0 {name=M27 L=0.15 W=6 nf=1 ad="'W * 0.29'" as="'W * 0.29'" pd="'2*(W + 0.29)'" ps="'2*(W + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 1370 0 0 {name=l110 lab=vdd}
C {devices/lab_pin.sym} 380 1400 0 0 {name=l111 lab=start_b}
C {devices/lab_pin.sym} 420 1430 0 0 {name=l112 lab=start}
C {devices/lab_pin.sym} 420 1400 0 0 {name=l113 lab=vdd}
T {same as M29, paths match} 430 1380 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 1550 0 0 {name=M28 L=0.15 W=3 nf=1 ad="'W * 0.29'" as="'W * 0.29'" pd="'2*(W + 0.29)'" ps="'2*(W + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 1520 0 0 {name=l114 lab=start}
C {devices/lab_pin.sym} 380 1550 0 0 {name=l115 lab=start_b}
C {devices/lab_pin.sym} 420 1580 0 0 {name=l116 lab=vss}
C {devices/lab_pin.sym} 420 1550 0 0 {name=l117 lab=vss}
T {same as M30, paths match} 430 1530 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 1550 0 0 {name=C2 model=cap_mim_m3_1 W=6.7 L=6.7 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 300 1520 0 0 {name=l162 lab=start}
C {devices/lab_pin.sym} 300 1580 0 0 {name=l163 lab=vss}
T {95 fF, start load equals stop} 200 1600 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 1400 0 0 {name=M29 L=0.15 W=6 nf=1 ad="'W * 0.29'" as="'W * 0.29'" pd="'2*(W + 0.29)'" ps="'2*(W + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 1370 0 0 {name=l118 lab=vdd}
C {devices/lab_pin.sym} 580 1400 0 0 {name=l119 lab=stop_b}
C {devices/lab_pin.sym} 620 1430 0 0 {name=l120 lab=stop}
C {devices/lab_pin.sym} 620 1400 0 0 {name=l121 lab=vdd}
T {sharp edge into 100 fF} 630 1380 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 1550 0 0 {name=M30 L=0.15 W=3 nf=1 ad="'W * 0.29'" as="'W * 0.29'" pd="'2*(W + 0.29)'" ps="'2*(W + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 1520 0 0 {name=l122 lab=stop}
C {devices/lab_pin.sym} 580 1550 0 0 {name=l123 lab=stop_b}
C {devices/lab_pin.sym} 620 1580 0 0 {name=l124 lab=vss}
C {devices/lab_pin.sym} 620 1550 0 0 {name=l125 lab=vss}
T {sharp edge into 100 fF} 630 1530 0 0 0.15 0.15 {}

T {sign flop, samples dn on the rising up} 0 1700 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1800 0 0 {name=M31 L=0.15 W=1.68 nf=1 ad="'W * 0.29'" as="'W * 0.29'" pd="'2*(W + 0.29)'" ps="'2*(W + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 1770 0 0 {name=l126 lab=vdd}
C {devices/lab_pin.sym} -20 1800 0 0 {name=l127 lab=dn}
C {devices/lab_pin.sym} 20 1830 0 0 {name=l128 lab=sign_stack}
C {devices/lab_pin.sym} 20 1800 0 0 {name=l129 lab=vdd}
T {wide, loads dn like up} 30 1780 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 1800 0 0 {name=M32 L=0.15 W=0.84 nf=1 ad="'W * 0.29'" as="'W * 0.29'" pd="'2*(W + 0.29)'" ps="'2*(W + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 1770 0 0 {name=l130 lab=sign_stack}
C {devices/lab_pin.sym} 180 1800 0 0 {name=l131 lab=up}
C {devices/lab_pin.sym} 220 1830 0 0 {name=l132 lab=sign_sample}
C {devices/lab_pin.sym} 220 1800 0 0 {name=l133 lab=vdd}
T {2 in series, min delay} 230 1780 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1950 0 0 {name=M33 L=0.15 W=1.26 nf=1 ad="'W * 0.29'" as="'W * 0.29'" pd="'2*(W + 0.29)'" ps="'2*(W + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 1920 0 0 {name=l134 lab=sign_sample}
C {devices/lab_pin.sym} -20 1950 0 0 {name=l135 lab=dn}
C {devices/lab_pin.sym} 20 1980 0 0 {name=l136 lab=vss}
C {devices/lab_pin.sym} 20 1950 0 0 {name=l137 lab=vss}
T {wide, loads dn like up} 30 1930 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 1800 0 0 {name=M34 L=0.15 W=0.42 nf=1 ad="'W * 0.29'" as="'W * 0.29'" pd="'2*(W + 0.29)'" ps="'2*(W + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 1770 0 0 {name=l138 lab=vdd}
C {devices/lab_pin.sym} 380 1800 0 0 {name=l139 lab=up}
C {devices/lab_pin.sym} 420 1830 0 0 {name=l140 lab=sign_eval}
C {devices/lab_pin.sym} 420 1800 0 0 {name=l141 lab=vdd}
T {min, precharge only} 430 1780 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 1950 0 0 {name=M35 L=0.15 W=0.84 nf=1 ad="'W * 0.29'" as="'W * 0.29'" pd="'2*(W + 0.29)'" ps="'2*(W + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 1920 0 0 {name=l142 lab=sign_eval}
C {devices/lab_pin.sym} 380 1950 0 0 {name=l143 lab=sign_sample}
C {devices/lab_pin.sym} 420 1980 0 0 {name=l144 lab=sign_tail}
C {devices/lab_pin.sym} 420 1950 0 0 {name=l145 lab=vss}
T {2x, evaluates within reset} 430 1930 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 1950 0 0 {name=M36 L=0.15 W=0.84 nf=1 ad="'W * 0.29'" as="'W * 0.29'" pd="'2*(W + 0.29)'" ps="'2*(W + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 1920 0 0 {name=l146 lab=sign_tail}
C {devices/lab_pin.sym} 580 1950 0 0 {name=l147 lab=up}
C {devices/lab_pin.sym} 620 1980 0 0 {name=l148 lab=vss}
C {devices/lab_pin.sym} 620 1950 0 0 {name=l149 lab=vss}
T {2x, evaluates within reset} 630 1930 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 1800 0 0 {name=M37 L=0.15 W=0.84 nf=1 ad="'W * 0.29'" as="'W * 0.29'" pd="'2*(W + 0.29)'" ps="'2*(W + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 1770 0 0 {name=l150 lab=vdd}
C {devices/lab_pin.sym} 780 1800 0 0 {name=l151 lab=sign_eval}
C {devices/lab_pin.sym} 820 1830 0 0 {name=l152 lab=sign}
C {devices/lab_pin.sym} 820 1800 0 0 {name=l153 lab=vdd}
T {drives one logic input} 830 1780 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 1950 0 0 {name=M38 L=0.15 W=0.84 nf=1 ad="'W * 0.29'" as="'W * 0.29'" pd="'2*(W + 0.29)'" ps="'2*(W + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 1920 0 0 {name=l154 lab=sign}
C {devices/lab_pin.sym} 780 1950 0 0 {name=l155 lab=sign_eval}
C {devices/lab_pin.sym} 820 1980 0 0 {name=l156 lab=sign_hold}
C {devices/lab_pin.sym} 820 1950 0 0 {name=l157 lab=vss}
T {2x for the series stack} 830 1930 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 1950 0 0 {name=M39 L=0.15 W=0.84 nf=1 ad="'W * 0.29'" as="'W * 0.29'" pd="'2*(W + 0.29)'" ps="'2*(W + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 1920 0 0 {name=l158 lab=sign_hold}
C {devices/lab_pin.sym} 980 1950 0 0 {name=l159 lab=up}
C {devices/lab_pin.sym} 1020 1980 0 0 {name=l160 lab=vss}
C {devices/lab_pin.sym} 1020 1950 0 0 {name=l161 lab=vss}
T {2x for the series stack} 1030 1930 0 0 0.15 0.15 {}
