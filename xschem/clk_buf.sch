v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Output clock buffer into 200 fF} -200 -400 0 0 0.3 0.3 {}
C {devices/iopin.sym} -200 -300 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -200 -260 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} -200 -200 0 0 {name=p3 lab=in}
C {devices/opin.sym} -100 -200 0 0 {name=p4 lab=out}
C {sky130_fd_pr/pfet_01v8.sym} 0 -30 0 0 {name=M1 L=0.15 W=1.5 nf=1 ad="'W * 0.29'" as="'W * 0.29'" pd="'2*(W + 0.29)'" ps="'2*(W + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=3 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -60 0 0 {name=l1 lab=vdd}
C {devices/lab_pin.sym} -20 -30 0 0 {name=l2 lab=in}
C {devices/lab_pin.sym} 20 0 0 0 {name=l3 lab=drive}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l4 lab=vdd}
T {rise set for duty at tt and ss} 40 -100 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 130 0 0 {name=M2 L=0.15 W=1.1 nf=1 ad="'W * 0.29'" as="'W * 0.29'" pd="'2*(W + 0.29)'" ps="'2*(W + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=2 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 100 0 0 {name=l5 lab=drive}
C {devices/lab_pin.sym} -20 130 0 0 {name=l6 lab=in}
C {devices/lab_pin.sym} 20 160 0 0 {name=l7 lab=vss}
C {devices/lab_pin.sym} 20 130 0 0 {name=l8 lab=vss}
T {first stage, fanout about 7, sets the output rise for duty} 40 170 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 -30 0 0 {name=M3 L=0.15 W=2 nf=1 ad="'W * 0.29'" as="'W * 0.29'" pd="'2*(W + 0.29)'" ps="'2*(W + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=14 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 -60 0 0 {name=l9 lab=vdd}
C {devices/lab_pin.sym} 280 -30 0 0 {name=l10 lab=drive}
C {devices/lab_pin.sym} 320 0 0 0 {name=l11 lab=out}
C {devices/lab_pin.sym} 320 -30 0 0 {name=l12 lab=vdd}
T {edges about 90 ps at ss into 200 fF} 340 -100 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 130 0 0 {name=M4 L=0.15 W=2 nf=1 ad="'W * 0.29'" as="'W * 0.29'" pd="'2*(W + 0.29)'" ps="'2*(W + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=7 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 100 0 0 {name=l13 lab=out}
C {devices/lab_pin.sym} 280 130 0 0 {name=l14 lab=drive}
C {devices/lab_pin.sym} 320 160 0 0 {name=l15 lab=vss}
C {devices/lab_pin.sym} 320 130 0 0 {name=l16 lab=vss}
T {half the PMOS width, even edges} 340 170 0 0 0.2 0.2 {}

T {wire loads, met1 at about 0.15 fF/um} 600 -100 0 0 0.3 0.3 {}
C {devices/capa.sym} 600 0 0 0 {name=Cw_drive m=1 value=1.5f}
C {devices/lab_pin.sym} 600 -30 0 0 {name=l17 lab=drive}
C {devices/lab_pin.sym} 600 30 0 0 {name=l18 lab=vss}
T {about 10 um across the output devices} 630 50 0 0 0.2 0.2 {}
C {devices/capa.sym} 800 0 0 0 {name=Cw_out m=1 value=1.5f}
C {devices/lab_pin.sym} 800 -30 0 0 {name=l19 lab=out}
C {devices/lab_pin.sym} 800 30 0 0 {name=l20 lab=vss}
T {output strap inside the cell, about 10 um} 830 50 0 0 0.2 0.2 {}
