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

T {reference delay for the low phase} -3000 -1100 0 0 0.3 0.3 {}
T {Four equal RC sections, each driven and sensed by the same inverter. Two sections in a row see opposite edges, so the sensing threshold cancels and the rising and falling delays stay equal over the corners. The chain is gated by comp, so it is quiet in normal mode.} -3000 -1070 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} -4200 -1000 0 0 {name=M40 L=0.15 W=1.68 nf=1 ad="'W * 0.29'" as="'W * 0.29'" pd="'2*(W + 0.29)'" ps="'2*(W + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -4180 -1030 0 0 {name=l_M40d lab=ref_gated_b}
C {devices/lab_pin.sym} -4220 -1000 0 0 {name=l_M40g lab=ref}
C {devices/lab_pin.sym} -4180 -970 0 0 {name=l_M40s lab=vdd}
C {devices/lab_pin.sym} -4180 -1000 0 0 {name=l_M40b lab=vdd}
T {as M1, drives R1} -4170 -1020 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} -4200 -850 0 0 {name=M41 L=0.15 W=1.68 nf=1 ad="'W * 0.29'" as="'W * 0.29'" pd="'2*(W + 0.29)'" ps="'2*(W + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -4180 -880 0 0 {name=l_M41d lab=ref_gated_b}
C {devices/lab_pin.sym} -4220 -850 0 0 {name=l_M41g lab=comp}
C {devices/lab_pin.sym} -4180 -820 0 0 {name=l_M41s lab=vdd}
C {devices/lab_pin.sym} -4180 -850 0 0 {name=l_M41b lab=vdd}
T {as M40} -4170 -870 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} -4000 -1000 0 0 {name=M42 L=0.15 W=1.68 nf=1 ad="'W * 0.29'" as="'W * 0.29'" pd="'2*(W + 0.29)'" ps="'2*(W + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -3980 -1030 0 0 {name=l_M42d lab=ref_gated_b}
C {devices/lab_pin.sym} -4020 -1000 0 0 {name=l_M42g lab=ref}
C {devices/lab_pin.sym} -3980 -970 0 0 {name=l_M42s lab=nand_stack}
C {devices/lab_pin.sym} -3980 -1000 0 0 {name=l_M42b lab=vss}
T {2x for the stack, as M2} -3970 -1020 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} -4000 -850 0 0 {name=M43 L=0.15 W=1.68 nf=1 ad="'W * 0.29'" as="'W * 0.29'" pd="'2*(W + 0.29)'" ps="'2*(W + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -3980 -880 0 0 {name=l_M43d lab=nand_stack}
C {devices/lab_pin.sym} -4020 -850 0 0 {name=l_M43g lab=comp}
C {devices/lab_pin.sym} -3980 -820 0 0 {name=l_M43s lab=vss}
C {devices/lab_pin.sym} -3980 -850 0 0 {name=l_M43b lab=vss}
T {2x for the stack, as M2} -3970 -870 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} -3800 -1000 0 0 {name=R1
W=0.35
L=16
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} -3800 -1030 0 0 {name=l_R1a lab=ref_gated_b}
C {devices/lab_pin.sym} -3800 -970 0 0 {name=l_R1b lab=rc1}
C {devices/lab_pin.sym} -3820 -1000 0 0 {name=l_R1c lab=vss}
T {section, 0.7 ns at tt} -3770 -1010 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} -3800 -850 0 0 {name=C1 model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} -3800 -880 0 0 {name=l_C1a lab=rc1}
C {devices/lab_pin.sym} -3800 -820 0 0 {name=l_C1b lab=vss}
T {53 fF, settles in a half period at ss} -3770 -860 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} -3600 -1000 0 0 {name=M1 L=0.15 W=1.68 nf=1 ad="'W * 0.29'" as="'W * 0.29'" pd="'2*(W + 0.29)'" ps="'2*(W + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -3580 -1030 0 0 {name=l_M1d lab=stage1}
C {devices/lab_pin.sym} -3620 -1000 0 0 {name=l_M1g lab=rc1}
C {devices/lab_pin.sym} -3580 -970 0 0 {name=l_M1s lab=vdd}
C {devices/lab_pin.sym} -3580 -1000 0 0 {name=l_M1b lab=vdd}
T {2:1, equal rise and fall} -3570 -1020 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} -3600 -850 0 0 {name=M2 L=0.15 W=0.84 nf=1 ad="'W * 0.29'" as="'W * 0.29'" pd="'2*(W + 0.29)'" ps="'2*(W + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -3580 -880 0 0 {name=l_M2d lab=stage1}
C {devices/lab_pin.sym} -3620 -850 0 0 {name=l_M2g lab=rc1}
C {devices/lab_pin.sym} -3580 -820 0 0 {name=l_M2s lab=vss}
C {devices/lab_pin.sym} -3580 -850 0 0 {name=l_M2b lab=vss}
T {2:1, equal rise and fall} -3570 -870 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} -3400 -1000 0 0 {name=R2
W=0.35
L=16
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} -3400 -1030 0 0 {name=l_R2a lab=stage1}
C {devices/lab_pin.sym} -3400 -970 0 0 {name=l_R2b lab=rc2}
C {devices/lab_pin.sym} -3420 -1000 0 0 {name=l_R2c lab=vss}
T {as R1} -3370 -1010 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} -3400 -850 0 0 {name=C3 model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} -3400 -880 0 0 {name=l_C3a lab=rc2}
C {devices/lab_pin.sym} -3400 -820 0 0 {name=l_C3b lab=vss}
T {as C1} -3370 -860 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} -3200 -1000 0 0 {name=M44 L=0.15 W=1.68 nf=1 ad="'W * 0.29'" as="'W * 0.29'" pd="'2*(W + 0.29)'" ps="'2*(W + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -3180 -1030 0 0 {name=l_M44d lab=stage2_b}
C {devices/lab_pin.sym} -3220 -1000 0 0 {name=l_M44g lab=rc2}
C {devices/lab_pin.sym} -3180 -970 0 0 {name=l_M44s lab=vdd}
C {devices/lab_pin.sym} -3180 -1000 0 0 {name=l_M44b lab=vdd}
T {2:1, equal rise and fall} -3170 -1020 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} -3200 -850 0 0 {name=M45 L=0.15 W=0.84 nf=1 ad="'W * 0.29'" as="'W * 0.29'" pd="'2*(W + 0.29)'" ps="'2*(W + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -3180 -880 0 0 {name=l_M45d lab=stage2_b}
C {devices/lab_pin.sym} -3220 -850 0 0 {name=l_M45g lab=rc2}
C {devices/lab_pin.sym} -3180 -820 0 0 {name=l_M45s lab=vss}
C {devices/lab_pin.sym} -3180 -850 0 0 {name=l_M45b lab=vss}
T {2:1, equal rise and fall} -3170 -870 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} -3000 -1000 0 0 {name=R3
W=0.35
L=16
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} -3000 -1030 0 0 {name=l_R3a lab=stage2_b}
C {devices/lab_pin.sym} -3000 -970 0 0 {name=l_R3b lab=rc3}
C {devices/lab_pin.sym} -3020 -1000 0 0 {name=l_R3c lab=vss}
T {as R1} -2970 -1010 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} -3000 -850 0 0 {name=C4 model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} -3000 -880 0 0 {name=l_C4a lab=rc3}
C {devices/lab_pin.sym} -3000 -820 0 0 {name=l_C4b lab=vss}
T {as C1} -2970 -860 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} -2800 -1000 0 0 {name=M46 L=0.15 W=1.68 nf=1 ad="'W * 0.29'" as="'W * 0.29'" pd="'2*(W + 0.29)'" ps="'2*(W + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -2780 -1030 0 0 {name=l_M46d lab=stage3}
C {devices/lab_pin.sym} -2820 -1000 0 0 {name=l_M46g lab=rc3}
C {devices/lab_pin.sym} -2780 -970 0 0 {name=l_M46s lab=vdd}
C {devices/lab_pin.sym} -2780 -1000 0 0 {name=l_M46b lab=vdd}
T {2:1, equal rise and fall} -2770 -1020 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} -2800 -850 0 0 {name=M47 L=0.15 W=0.84 nf=1 ad="'W * 0.29'" as="'W * 0.29'" pd="'2*(W + 0.29)'" ps="'2*(W + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -2780 -880 0 0 {name=l_M47d lab=stage3}
C {devices/lab_pin.sym} -2820 -850 0 0 {name=l_M47g lab=rc3}
C {devices/lab_pin.sym} -2780 -820 0 0 {name=l_M47s lab=vss}
C {devices/lab_pin.sym} -2780 -850 0 0 {name=l_M47b lab=vss}
T {2:1, equal rise and fall} -2770 -870 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} -2600 -1000 0 0 {name=R4
W=0.35
L=16
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} -2600 -1030 0 0 {name=l_R4a lab=stage3}
C {devices/lab_pin.sym} -2600 -970 0 0 {name=l_R4b lab=rc4}
C {devices/lab_pin.sym} -2620 -1000 0 0 {name=l_R4c lab=vss}
T {as R1} -2570 -1010 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} -2600 -850 0 0 {name=C5 model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} -2600 -880 0 0 {name=l_C5a lab=rc4}
C {devices/lab_pin.sym} -2600 -820 0 0 {name=l_C5b lab=vss}
T {as C1} -2570 -860 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} -2400 -1000 0 0 {name=M48 L=0.15 W=1.68 nf=1 ad="'W * 0.29'" as="'W * 0.29'" pd="'2*(W + 0.29)'" ps="'2*(W + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -2380 -1030 0 0 {name=l_M48d lab=ref_late_b}
C {devices/lab_pin.sym} -2420 -1000 0 0 {name=l_M48g lab=rc4}
C {devices/lab_pin.sym} -2380 -970 0 0 {name=l_M48s lab=vdd}
C {devices/lab_pin.sym} -2380 -1000 0 0 {name=l_M48b lab=vdd}
T {as M50, edges cancel} -2370 -1020 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} -2400 -850 0 0 {name=M49 L=0.15 W=0.84 nf=1 ad="'W * 0.29'" as="'W * 0.29'" pd="'2*(W + 0.29)'" ps="'2*(W + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -2380 -880 0 0 {name=l_M49d lab=ref_late_b}
C {devices/lab_pin.sym} -2420 -850 0 0 {name=l_M49g lab=rc4}
C {devices/lab_pin.sym} -2380 -820 0 0 {name=l_M49s lab=vss}
C {devices/lab_pin.sym} -2380 -850 0 0 {name=l_M49b lab=vss}
T {as M50, edges cancel} -2370 -870 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} -2000 -1000 0 0 {name=M3 L=0.15 W=1.68 nf=1 ad="'W * 0.29'" as="'W * 0.29'" pd="'2*(W + 0.29)'" ps="'2*(W + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -1980 -1030 0 0 {name=l_M3d lab=ref_late}
C {devices/lab_pin.sym} -2020 -1000 0 0 {name=l_M3g lab=ref_late_b}
C {devices/lab_pin.sym} -1980 -970 0 0 {name=l_M3s lab=vdd}
C {devices/lab_pin.sym} -1980 -1000 0 0 {name=l_M3b lab=vdd}
T {as M52, edges cancel} -1970 -1020 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} -2000 -850 0 0 {name=M4 L=0.15 W=0.84 nf=1 ad="'W * 0.29'" as="'W * 0.29'" pd="'2*(W + 0.29)'" ps="'2*(W + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -1980 -880 0 0 {name=l_M4d lab=ref_late}
C {devices/lab_pin.sym} -2020 -850 0 0 {name=l_M4g lab=ref_late_b}
C {devices/lab_pin.sym} -1980 -820 0 0 {name=l_M4s lab=vss}
C {devices/lab_pin.sym} -1980 -850 0 0 {name=l_M4b lab=vss}
T {as M53, edges cancel} -1970 -870 0 0 0.15 0.15 {}

T {undelayed reference for the high phase} -3000 -1250 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} -3000 -1400 0 0 {name=M50 L=0.15 W=1.68 nf=1 ad="'W * 0.29'" as="'W * 0.29'" pd="'2*(W + 0.29)'" ps="'2*(W + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -2980 -1430 0 0 {name=l_M50d lab=ref_early_b}
C {devices/lab_pin.sym} -3020 -1400 0 0 {name=l_M50g lab=ref}
C {devices/lab_pin.sym} -2980 -1370 0 0 {name=l_M50s lab=vdd}
C {devices/lab_pin.sym} -2980 -1400 0 0 {name=l_M50b lab=vdd}
T {as M48, same load} -2970 -1420 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} -3000 -1150 0 0 {name=M51 L=0.15 W=0.84 nf=1 ad="'W * 0.29'" as="'W * 0.29'" pd="'2*(W + 0.29)'" ps="'2*(W + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -2980 -1180 0 0 {name=l_M51d lab=ref_early_b}
C {devices/lab_pin.sym} -3020 -1150 0 0 {name=l_M51g lab=ref}
C {devices/lab_pin.sym} -2980 -1120 0 0 {name=l_M51s lab=vss}
C {devices/lab_pin.sym} -2980 -1150 0 0 {name=l_M51b lab=vss}
T {as M49, same load} -2970 -1170 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} -2800 -1400 0 0 {name=M52 L=0.15 W=1.68 nf=1 ad="'W * 0.29'" as="'W * 0.29'" pd="'2*(W + 0.29)'" ps="'2*(W + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -2780 -1430 0 0 {name=l_M52d lab=ref_early}
C {devices/lab_pin.sym} -2820 -1400 0 0 {name=l_M52g lab=ref_early_b}
C {devices/lab_pin.sym} -2780 -1370 0 0 {name=l_M52s lab=vdd}
C {devices/lab_pin.sym} -2780 -1400 0 0 {name=l_M52b lab=vdd}
T {as M3, same load} -2770 -1420 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} -2800 -1150 0 0 {name=M53 L=0.15 W=0.84 nf=1 ad="'W * 0.29'" as="'W * 0.29'" pd="'2*(W + 0.29)'" ps="'2*(W + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -2780 -1180 0 0 {name=l_M53d lab=ref_early}
C {devices/lab_pin.sym} -2820 -1150 0 0 {name=l_M53g lab=ref_early_b}
C {devices/lab_pin.sym} -2780 -1120 0 0 {name=l_M53s lab=vss}
C {devices/lab_pin.sym} -2780 -1150 0 0 {name=l_M53b lab=vss}
T {as M4, same load} -2770 -1170 0 0 0.15 0.15 {}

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
T {Phase low takes the undelayed reference, phase high the delayed one. Each phase has one inverter more on one of its two edges, and the two cancel in the sum.} 0 330 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 400 0 0 {name=M9 L=0.15 W=1 nf=1 ad="'W * 0.29'" as="'W * 0.29'" pd="'2*(W + 0.29)'" ps="'2*(W + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 370 0 0 {name=l38 lab=ref_early_b}
C {devices/lab_pin.sym} -20 400 0 0 {name=l39 lab=phase_b}
C {devices/lab_pin.sym} 20 430 0 0 {name=l40 lab=start_comp}
C {devices/lab_pin.sym} 20 400 0 0 {name=l41 lab=vss}
T {equal to M12} 30 380 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 400 0 0 {name=M10 L=0.15 W=1 nf=1 ad="'W * 0.29'" as="'W * 0.29'" pd="'2*(W + 0.29)'" ps="'2*(W + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 370 0 0 {name=l42 lab=ref_late}
C {devices/lab_pin.sym} 180 400 0 0 {name=l43 lab=phase}
C {devices/lab_pin.sym} 220 430 0 0 {name=l44 lab=start_comp}
C {devices/lab_pin.sym} 220 400 0 0 {name=l45 lab=vss}
T {equal to M11} 230 380 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 400 0 0 {name=M11 L=0.15 W=1 nf=1 ad="'W * 0.29'" as="'W * 0.29'" pd="'2*(W + 0.29)'" ps="'2*(W + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 370 0 0 {name=l46 lab=ref_early}
C {devices/lab_pin.sym} 380 400 0 0 {name=l47 lab=phase_b}
C {devices/lab_pin.sym} 420 430 0 0 {name=l48 lab=stop_comp}
C {devices/lab_pin.sym} 420 400 0 0 {name=l49 lab=vss}
T {equal to M10} 430 380 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 400 0 0 {name=M12 L=0.15 W=1 nf=1 ad="'W * 0.29'" as="'W * 0.29'" pd="'2*(W + 0.29)'" ps="'2*(W + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 370 0 0 {name=l50 lab=ref_late_b}
C {devices/lab_pin.sym} 580 400 0 0 {name=l51 lab=phase}
C {devices/lab_pin.sym} 620 430 0 0 {name=l52 lab=stop_comp}
C {devices/lab_pin.sym} 620 400 0 0 {name=l53 lab=vss}
T {equal to M9} 630 380 0 0 0.15 0.15 {}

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
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 1550 0 0 {name=C2 model=cap_mim_m3_1 W=10.5 L=10.5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 300 1520 0 0 {name=l162 lab=start}
C {devices/lab_pin.sym} 300 1580 0 0 {name=l163 lab=vss}
T {230 fF, start load equals stop and its wire} 200 1600 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 1400 0 0 {name=M29 L=0.15 W=6 nf=1 ad="'W * 0.29'" as="'W * 0.29'" pd="'2*(W + 0.29)'" ps="'2*(W + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 1370 0 0 {name=l118 lab=vdd}
C {devices/lab_pin.sym} 580 1400 0 0 {name=l119 lab=stop_b}
C {devices/lab_pin.sym} 620 1430 0 0 {name=l120 lab=stop}
C {devices/lab_pin.sym} 620 1400 0 0 {name=l121 lab=vdd}
T {sharp edge into 200 fF} 630 1380 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 1550 0 0 {name=M30 L=0.15 W=3 nf=1 ad="'W * 0.29'" as="'W * 0.29'" pd="'2*(W + 0.29)'" ps="'2*(W + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 1520 0 0 {name=l122 lab=stop}
C {devices/lab_pin.sym} 580 1550 0 0 {name=l123 lab=stop_b}
C {devices/lab_pin.sym} 620 1580 0 0 {name=l124 lab=vss}
C {devices/lab_pin.sym} 620 1550 0 0 {name=l125 lab=vss}
T {sharp edge into 200 fF} 630 1530 0 0 0.15 0.15 {}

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

T {PMOS halves of the passes} 3000 300 0 0 0.3 0.3 {}
T {An NMOS pass alone leaves start_b and stop_b near 0.85 V at ss -40 C, below the output inverters' threshold, and the line never ran, so every pass is a transmission gate.} 3000 330 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 3000 450 0 0 {name=M54 L=0.15 W=1 nf=1 ad="'W * 0.29'" as="'W * 0.29'" pd="'2*(W + 0.29)'" ps="'2*(W + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3020 420 0 0 {name=l_M54d lab=ref_early_b}
C {devices/lab_pin.sym} 2980 450 0 0 {name=l_M54g lab=phase}
C {devices/lab_pin.sym} 3020 480 0 0 {name=l_M54s lab=start_comp}
C {devices/lab_pin.sym} 3020 450 0 0 {name=l_M54b lab=vdd}
T {with M9} 3030 430 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 3250 450 0 0 {name=M55 L=0.15 W=1 nf=1 ad="'W * 0.29'" as="'W * 0.29'" pd="'2*(W + 0.29)'" ps="'2*(W + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3270 420 0 0 {name=l_M55d lab=ref_late}
C {devices/lab_pin.sym} 3230 450 0 0 {name=l_M55g lab=phase_b}
C {devices/lab_pin.sym} 3270 480 0 0 {name=l_M55s lab=start_comp}
C {devices/lab_pin.sym} 3270 450 0 0 {name=l_M55b lab=vdd}
T {with M10} 3280 430 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 3500 450 0 0 {name=M56 L=0.15 W=1 nf=1 ad="'W * 0.29'" as="'W * 0.29'" pd="'2*(W + 0.29)'" ps="'2*(W + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3520 420 0 0 {name=l_M56d lab=ref_early}
C {devices/lab_pin.sym} 3480 450 0 0 {name=l_M56g lab=phase}
C {devices/lab_pin.sym} 3520 480 0 0 {name=l_M56s lab=stop_comp}
C {devices/lab_pin.sym} 3520 450 0 0 {name=l_M56b lab=vdd}
T {with M11} 3530 430 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 3750 450 0 0 {name=M57 L=0.15 W=1 nf=1 ad="'W * 0.29'" as="'W * 0.29'" pd="'2*(W + 0.29)'" ps="'2*(W + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3770 420 0 0 {name=l_M57d lab=ref_late_b}
C {devices/lab_pin.sym} 3730 450 0 0 {name=l_M57g lab=phase_b}
C {devices/lab_pin.sym} 3770 480 0 0 {name=l_M57s lab=stop_comp}
C {devices/lab_pin.sym} 3770 450 0 0 {name=l_M57b lab=vdd}
T {with M12} 3780 430 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 4000 450 0 0 {name=M58 L=0.15 W=2 nf=1 ad="'W * 0.29'" as="'W * 0.29'" pd="'2*(W + 0.29)'" ps="'2*(W + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 4020 420 0 0 {name=l_M58d lab=start_comp}
C {devices/lab_pin.sym} 3980 450 0 0 {name=l_M58g lab=comp_b}
C {devices/lab_pin.sym} 4020 480 0 0 {name=l_M58s lab=start_b}
C {devices/lab_pin.sym} 4020 450 0 0 {name=l_M58b lab=vdd}
T {with M13} 4030 430 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 4250 450 0 0 {name=M59 L=0.15 W=2 nf=1 ad="'W * 0.29'" as="'W * 0.29'" pd="'2*(W + 0.29)'" ps="'2*(W + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 4270 420 0 0 {name=l_M59d lab=start_normal}
C {devices/lab_pin.sym} 4230 450 0 0 {name=l_M59g lab=comp}
C {devices/lab_pin.sym} 4270 480 0 0 {name=l_M59s lab=start_b}
C {devices/lab_pin.sym} 4270 450 0 0 {name=l_M59b lab=vdd}
T {with M14} 4280 430 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 4500 450 0 0 {name=M60 L=0.15 W=2 nf=1 ad="'W * 0.29'" as="'W * 0.29'" pd="'2*(W + 0.29)'" ps="'2*(W + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 4520 420 0 0 {name=l_M60d lab=stop_comp}
C {devices/lab_pin.sym} 4480 450 0 0 {name=l_M60g lab=comp_b}
C {devices/lab_pin.sym} 4520 480 0 0 {name=l_M60s lab=stop_b}
C {devices/lab_pin.sym} 4520 450 0 0 {name=l_M60b lab=vdd}
T {with M15} 4530 430 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 4750 450 0 0 {name=M61 L=0.15 W=2 nf=1 ad="'W * 0.29'" as="'W * 0.29'" pd="'2*(W + 0.29)'" ps="'2*(W + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 4770 420 0 0 {name=l_M61d lab=stop_normal}
C {devices/lab_pin.sym} 4730 450 0 0 {name=l_M61g lab=comp}
C {devices/lab_pin.sym} 4770 480 0 0 {name=l_M61s lab=stop_b}
C {devices/lab_pin.sym} 4770 450 0 0 {name=l_M61b lab=vdd}
T {with M16} 4780 430 0 0 0.15 0.15 {}

T {wire loads at 0.1 fF/um} 0 2200 0 0 0.3 0.3 {}
C {devices/capa.sym} 0 2300 0 0 {name=Cw_ref m=1 value=3f}
C {devices/lab_pin.sym} 0 2270 0 0 {name=l_Cw_refa lab=ref}
C {devices/lab_pin.sym} 0 2330 0 0 {name=l_Cw_refb lab=vss}
T {30 um from the pfd side} 30 2280 0 0 0.15 0.15 {}
C {devices/capa.sym} 250 2300 0 0 {name=Cw_up m=1 value=2f}
C {devices/lab_pin.sym} 250 2270 0 0 {name=l_Cw_upa lab=up}
C {devices/lab_pin.sym} 250 2330 0 0 {name=l_Cw_upb lab=vss}
T {20 um from the pfd} 280 2280 0 0 0.15 0.15 {}
C {devices/capa.sym} 500 2300 0 0 {name=Cw_dn m=1 value=2f}
C {devices/lab_pin.sym} 500 2270 0 0 {name=l_Cw_dna lab=dn}
C {devices/lab_pin.sym} 500 2330 0 0 {name=l_Cw_dnb lab=vss}
T {20 um from the pfd} 530 2280 0 0 0.15 0.15 {}
C {devices/capa.sym} 750 2300 0 0 {name=Cw_comp m=1 value=2f}
C {devices/lab_pin.sym} 750 2270 0 0 {name=l_Cw_compa lab=comp}
C {devices/lab_pin.sym} 750 2330 0 0 {name=l_Cw_compb lab=vss}
T {20 um from the logic} 780 2280 0 0 0.15 0.15 {}
C {devices/capa.sym} 1000 2300 0 0 {name=Cw_phase m=1 value=2f}
C {devices/lab_pin.sym} 1000 2270 0 0 {name=l_Cw_phasea lab=phase}
C {devices/lab_pin.sym} 1000 2330 0 0 {name=l_Cw_phaseb lab=vss}
T {20 um from the logic} 1030 2280 0 0 0.15 0.15 {}
C {devices/capa.sym} 1250 2300 0 0 {name=Cw_ref_gated_b m=1 value=0.5f}
C {devices/lab_pin.sym} 1250 2270 0 0 {name=l_Cw_ref_gated_ba lab=ref_gated_b}
C {devices/lab_pin.sym} 1250 2330 0 0 {name=l_Cw_ref_gated_bb lab=vss}
T {5 um} 1280 2280 0 0 0.15 0.15 {}
C {devices/capa.sym} 1500 2300 0 0 {name=Cw_nand_stack m=1 value=0.2f}
C {devices/lab_pin.sym} 1500 2270 0 0 {name=l_Cw_nand_stacka lab=nand_stack}
C {devices/lab_pin.sym} 1500 2330 0 0 {name=l_Cw_nand_stackb lab=vss}
T {2 um} 1530 2280 0 0 0.15 0.15 {}
C {devices/capa.sym} 1750 2300 0 0 {name=Cw_rc1 m=1 value=1f}
C {devices/lab_pin.sym} 1750 2270 0 0 {name=l_Cw_rc1a lab=rc1}
C {devices/lab_pin.sym} 1750 2330 0 0 {name=l_Cw_rc1b lab=vss}
T {10 um} 1780 2280 0 0 0.15 0.15 {}
C {devices/capa.sym} 0 2500 0 0 {name=Cw_rc2 m=1 value=1f}
C {devices/lab_pin.sym} 0 2470 0 0 {name=l_Cw_rc2a lab=rc2}
C {devices/lab_pin.sym} 0 2530 0 0 {name=l_Cw_rc2b lab=vss}
T {10 um} 30 2480 0 0 0.15 0.15 {}
C {devices/capa.sym} 250 2500 0 0 {name=Cw_rc3 m=1 value=1f}
C {devices/lab_pin.sym} 250 2470 0 0 {name=l_Cw_rc3a lab=rc3}
C {devices/lab_pin.sym} 250 2530 0 0 {name=l_Cw_rc3b lab=vss}
T {10 um} 280 2480 0 0 0.15 0.15 {}
C {devices/capa.sym} 500 2500 0 0 {name=Cw_rc4 m=1 value=1f}
C {devices/lab_pin.sym} 500 2470 0 0 {name=l_Cw_rc4a lab=rc4}
C {devices/lab_pin.sym} 500 2530 0 0 {name=l_Cw_rc4b lab=vss}
T {10 um} 530 2480 0 0 0.15 0.15 {}
C {devices/capa.sym} 750 2500 0 0 {name=Cw_stage1 m=1 value=0.5f}
C {devices/lab_pin.sym} 750 2470 0 0 {name=l_Cw_stage1a lab=stage1}
C {devices/lab_pin.sym} 750 2530 0 0 {name=l_Cw_stage1b lab=vss}
T {5 um} 780 2480 0 0 0.15 0.15 {}
C {devices/capa.sym} 1000 2500 0 0 {name=Cw_stage2_b m=1 value=0.5f}
C {devices/lab_pin.sym} 1000 2470 0 0 {name=l_Cw_stage2_ba lab=stage2_b}
C {devices/lab_pin.sym} 1000 2530 0 0 {name=l_Cw_stage2_bb lab=vss}
T {5 um} 1030 2480 0 0 0.15 0.15 {}
C {devices/capa.sym} 1250 2500 0 0 {name=Cw_stage3 m=1 value=0.5f}
C {devices/lab_pin.sym} 1250 2470 0 0 {name=l_Cw_stage3a lab=stage3}
C {devices/lab_pin.sym} 1250 2530 0 0 {name=l_Cw_stage3b lab=vss}
T {5 um} 1280 2480 0 0 0.15 0.15 {}
C {devices/capa.sym} 1500 2500 0 0 {name=Cw_ref_late_b m=1 value=1f}
C {devices/lab_pin.sym} 1500 2470 0 0 {name=l_Cw_ref_late_ba lab=ref_late_b}
C {devices/lab_pin.sym} 1500 2530 0 0 {name=l_Cw_ref_late_bb lab=vss}
T {10 um} 1530 2480 0 0 0.15 0.15 {}
C {devices/capa.sym} 1750 2500 0 0 {name=Cw_ref_late m=1 value=1f}
C {devices/lab_pin.sym} 1750 2470 0 0 {name=l_Cw_ref_latea lab=ref_late}
C {devices/lab_pin.sym} 1750 2530 0 0 {name=l_Cw_ref_lateb lab=vss}
T {10 um} 1780 2480 0 0 0.15 0.15 {}
C {devices/capa.sym} 0 2700 0 0 {name=Cw_ref_early_b m=1 value=1f}
C {devices/lab_pin.sym} 0 2670 0 0 {name=l_Cw_ref_early_ba lab=ref_early_b}
C {devices/lab_pin.sym} 0 2730 0 0 {name=l_Cw_ref_early_bb lab=vss}
T {10 um} 30 2680 0 0 0.15 0.15 {}
C {devices/capa.sym} 250 2700 0 0 {name=Cw_ref_early m=1 value=1f}
C {devices/lab_pin.sym} 250 2670 0 0 {name=l_Cw_ref_earlya lab=ref_early}
C {devices/lab_pin.sym} 250 2730 0 0 {name=l_Cw_ref_earlyb lab=vss}
T {10 um} 280 2680 0 0 0.15 0.15 {}
C {devices/capa.sym} 500 2700 0 0 {name=Cw_phase_b m=1 value=1f}
C {devices/lab_pin.sym} 500 2670 0 0 {name=l_Cw_phase_ba lab=phase_b}
C {devices/lab_pin.sym} 500 2730 0 0 {name=l_Cw_phase_bb lab=vss}
T {10 um} 530 2680 0 0 0.15 0.15 {}
C {devices/capa.sym} 750 2700 0 0 {name=Cw_comp_b m=1 value=1f}
C {devices/lab_pin.sym} 750 2670 0 0 {name=l_Cw_comp_ba lab=comp_b}
C {devices/lab_pin.sym} 750 2730 0 0 {name=l_Cw_comp_bb lab=vss}
T {10 um} 780 2680 0 0 0.15 0.15 {}
C {devices/capa.sym} 1000 2700 0 0 {name=Cw_start_comp m=1 value=0.5f}
C {devices/lab_pin.sym} 1000 2670 0 0 {name=l_Cw_start_compa lab=start_comp}
C {devices/lab_pin.sym} 1000 2730 0 0 {name=l_Cw_start_compb lab=vss}
T {5 um} 1030 2680 0 0 0.15 0.15 {}
C {devices/capa.sym} 1250 2700 0 0 {name=Cw_stop_comp m=1 value=0.5f}
C {devices/lab_pin.sym} 1250 2670 0 0 {name=l_Cw_stop_compa lab=stop_comp}
C {devices/lab_pin.sym} 1250 2730 0 0 {name=l_Cw_stop_compb lab=vss}
T {5 um} 1280 2680 0 0 0.15 0.15 {}
C {devices/capa.sym} 1500 2700 0 0 {name=Cw_start_normal m=1 value=0.5f}
C {devices/lab_pin.sym} 1500 2670 0 0 {name=l_Cw_start_normala lab=start_normal}
C {devices/lab_pin.sym} 1500 2730 0 0 {name=l_Cw_start_normalb lab=vss}
T {5 um} 1530 2680 0 0 0.15 0.15 {}
C {devices/capa.sym} 1750 2700 0 0 {name=Cw_stop_normal m=1 value=0.5f}
C {devices/lab_pin.sym} 1750 2670 0 0 {name=l_Cw_stop_normala lab=stop_normal}
C {devices/lab_pin.sym} 1750 2730 0 0 {name=l_Cw_stop_normalb lab=vss}
T {5 um} 1780 2680 0 0 0.15 0.15 {}
C {devices/capa.sym} 0 2900 0 0 {name=Cw_start_b m=1 value=1f}
C {devices/lab_pin.sym} 0 2870 0 0 {name=l_Cw_start_ba lab=start_b}
C {devices/lab_pin.sym} 0 2930 0 0 {name=l_Cw_start_bb lab=vss}
T {10 um} 30 2880 0 0 0.15 0.15 {}
C {devices/capa.sym} 250 2900 0 0 {name=Cw_stop_b m=1 value=1f}
C {devices/lab_pin.sym} 250 2870 0 0 {name=l_Cw_stop_ba lab=stop_b}
C {devices/lab_pin.sym} 250 2930 0 0 {name=l_Cw_stop_bb lab=vss}
T {10 um} 280 2880 0 0 0.15 0.15 {}
C {devices/capa.sym} 500 2900 0 0 {name=Cw_start_stack m=1 value=0.2f}
C {devices/lab_pin.sym} 500 2870 0 0 {name=l_Cw_start_stacka lab=start_stack}
C {devices/lab_pin.sym} 500 2930 0 0 {name=l_Cw_start_stackb lab=vss}
T {2 um} 530 2880 0 0 0.15 0.15 {}
C {devices/capa.sym} 750 2900 0 0 {name=Cw_stop_tail m=1 value=0.2f}
C {devices/lab_pin.sym} 750 2870 0 0 {name=l_Cw_stop_taila lab=stop_tail}
C {devices/lab_pin.sym} 750 2930 0 0 {name=l_Cw_stop_tailb lab=vss}
T {2 um} 780 2880 0 0 0.15 0.15 {}
C {devices/capa.sym} 1000 2900 0 0 {name=Cw_start m=1 value=3f}
C {devices/lab_pin.sym} 1000 2870 0 0 {name=l_Cw_starta lab=start}
C {devices/lab_pin.sym} 1000 2930 0 0 {name=l_Cw_startb lab=vss}
T {30 um to the first cell} 1030 2880 0 0 0.15 0.15 {}
C {devices/capa.sym} 1250 2900 0 0 {name=Cw_stop m=1 value=1f}
C {devices/lab_pin.sym} 1250 2870 0 0 {name=l_Cw_stopa lab=stop}
C {devices/lab_pin.sym} 1250 2930 0 0 {name=l_Cw_stopb lab=vss}
T {10 um to the line} 1280 2880 0 0 0.15 0.15 {}
C {devices/capa.sym} 1500 2900 0 0 {name=Cw_sign_stack m=1 value=0.2f}
C {devices/lab_pin.sym} 1500 2870 0 0 {name=l_Cw_sign_stacka lab=sign_stack}
C {devices/lab_pin.sym} 1500 2930 0 0 {name=l_Cw_sign_stackb lab=vss}
T {2 um} 1530 2880 0 0 0.15 0.15 {}
C {devices/capa.sym} 1750 2900 0 0 {name=Cw_sign_sample m=1 value=0.5f}
C {devices/lab_pin.sym} 1750 2870 0 0 {name=l_Cw_sign_samplea lab=sign_sample}
C {devices/lab_pin.sym} 1750 2930 0 0 {name=l_Cw_sign_sampleb lab=vss}
T {5 um} 1780 2880 0 0 0.15 0.15 {}
C {devices/capa.sym} 0 3100 0 0 {name=Cw_sign_eval m=1 value=0.5f}
C {devices/lab_pin.sym} 0 3070 0 0 {name=l_Cw_sign_evala lab=sign_eval}
C {devices/lab_pin.sym} 0 3130 0 0 {name=l_Cw_sign_evalb lab=vss}
T {5 um} 30 3080 0 0 0.15 0.15 {}
C {devices/capa.sym} 250 3100 0 0 {name=Cw_sign_tail m=1 value=0.2f}
C {devices/lab_pin.sym} 250 3070 0 0 {name=l_Cw_sign_taila lab=sign_tail}
C {devices/lab_pin.sym} 250 3130 0 0 {name=l_Cw_sign_tailb lab=vss}
T {2 um} 280 3080 0 0 0.15 0.15 {}
C {devices/capa.sym} 500 3100 0 0 {name=Cw_sign_hold m=1 value=0.2f}
C {devices/lab_pin.sym} 500 3070 0 0 {name=l_Cw_sign_holda lab=sign_hold}
C {devices/lab_pin.sym} 500 3130 0 0 {name=l_Cw_sign_holdb lab=vss}
T {2 um} 530 3080 0 0 0.15 0.15 {}
C {devices/capa.sym} 750 3100 0 0 {name=Cw_sign m=1 value=1f}
C {devices/lab_pin.sym} 750 3070 0 0 {name=l_Cw_signa lab=sign}
C {devices/lab_pin.sym} 750 3130 0 0 {name=l_Cw_signb lab=vss}
T {10 um to the cell edge} 780 3080 0 0 0.15 0.15 {}
