v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Beta multiplier with start-up leg} 0 -420 0 0 0.4 0.4 {}
T {Junction areas are kept in the netlist by an lvs_format on each MOSFET, because the build netlists in LVS mode.} 0 -370 0 0 0.2 0.2 {}
C {devices/iopin.sym} 0 -300 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} 0 -260 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} 0 -220 0 0 {name=p3 lab=en}
C {devices/opin.sym} 200 -300 0 0 {name=p4 lab=ibias_ldo}
C {devices/opin.sym} 200 -260 0 0 {name=p5 lab=ibias_dco}
C {devices/opin.sym} 200 -220 0 0 {name=p6 lab=ibias_tdc}

C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=Mmirror_a L=2 W=8 nf=1 mult=1 ad="'W * 0.29'" as="'W * 0.29'" pd="'2*(W + 0.29)'" ps="'2*(W + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X
lvs_format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L W=@W nf=@nf ad=@ad as=@as pd=@pd ps=@ps m=@mult"}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l1 lab=vdd}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=pmos_gate}
C {devices/lab_pin.sym} 20 30 0 0 {name=l3 lab=nmos_gate}
C {devices/lab_pin.sym} 20 0 0 0 {name=l4 lab=vdd}
T {L=2 for mirror accuracy} 60 30 0 0 0.2 0.2 {}

C {sky130_fd_pr/pfet_01v8.sym} 300 0 0 0 {name=Mmirror_b L=2 W=8 nf=1 mult=1 ad="'W * 0.29'" as="'W * 0.29'" pd="'2*(W + 0.29)'" ps="'2*(W + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X
lvs_format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L W=@W nf=@nf ad=@ad as=@as pd=@pd ps=@ps m=@mult"}
C {devices/lab_pin.sym} 320 -30 0 0 {name=l5 lab=vdd}
C {devices/lab_pin.sym} 280 0 0 0 {name=l6 lab=pmos_gate}
C {devices/lab_pin.sym} 320 30 0 0 {name=l7 lab=pmos_gate}
C {devices/lab_pin.sym} 320 0 0 0 {name=l8 lab=vdd}
T {matches Mmirror_a} 360 30 0 0 0.2 0.2 {}

C {sky130_fd_pr/nfet_01v8.sym} 600 0 0 0 {name=Mdiode L=2 W=4 nf=1 mult=1 ad="'W * 0.29'" as="'W * 0.29'" pd="'2*(W + 0.29)'" ps="'2*(W + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X
lvs_format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L W=@W nf=@nf ad=@ad as=@as pd=@pd ps=@ps m=@mult"}
C {devices/lab_pin.sym} 620 -30 0 0 {name=l9 lab=nmos_gate}
C {devices/lab_pin.sym} 580 0 0 0 {name=l10 lab=nmos_gate}
C {devices/lab_pin.sym} 620 30 0 0 {name=l11 lab=vss}
C {devices/lab_pin.sym} 620 0 0 0 {name=l12 lab=vss}
T {unit device, long for matching} 660 30 0 0 0.2 0.2 {}

C {sky130_fd_pr/nfet_01v8.sym} 900 0 0 0 {name=Mratio L=2 W=4 nf=1 mult=4 ad="'W * 0.29'" as="'W * 0.29'" pd="'2*(W + 0.29)'" ps="'2*(W + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X
lvs_format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L W=@W nf=@nf ad=@ad as=@as pd=@pd ps=@ps m=@mult"}
C {devices/lab_pin.sym} 920 -30 0 0 {name=l13 lab=pmos_gate}
C {devices/lab_pin.sym} 880 0 0 0 {name=l14 lab=nmos_gate}
C {devices/lab_pin.sym} 920 30 0 0 {name=l15 lab=degeneration}
C {devices/lab_pin.sym} 920 0 0 0 {name=l16 lab=vss}
T {4x unit, ln 4 across R} 960 30 0 0 0.2 0.2 {}

C {sky130_fd_pr/res_high_po.sym} 1200 0 0 0 {name=Rdegeneration W=1 L=40 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1200 -30 0 0 {name=l17 lab=degeneration}
C {devices/lab_pin.sym} 1200 30 0 0 {name=l18 lab=vss}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l19 lab=vss}
T {sets 5 uA core current} 1240 30 0 0 0.2 0.2 {}

C {sky130_fd_pr/pfet_01v8.sym} 0 300 0 0 {name=Mout_ldo L=2 W=8 nf=1 mult=1 ad="'W * 0.29'" as="'W * 0.29'" pd="'2*(W + 0.29)'" ps="'2*(W + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X
lvs_format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L W=@W nf=@nf ad=@ad as=@as pd=@pd ps=@ps m=@mult"}
C {devices/lab_pin.sym} 20 270 0 0 {name=l20 lab=vdd}
C {devices/lab_pin.sym} -20 300 0 0 {name=l21 lab=pmos_gate}
C {devices/lab_pin.sym} 20 330 0 0 {name=l22 lab=ibias_ldo}
C {devices/lab_pin.sym} 20 300 0 0 {name=l23 lab=vdd}
T {1x core, 5 uA} 60 330 0 0 0.2 0.2 {}

C {sky130_fd_pr/pfet_01v8.sym} 300 300 0 0 {name=Mout_dco L=2 W=8 nf=1 mult=2 ad="'W * 0.29'" as="'W * 0.29'" pd="'2*(W + 0.29)'" ps="'2*(W + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X
lvs_format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L W=@W nf=@nf ad=@ad as=@as pd=@pd ps=@ps m=@mult"}
C {devices/lab_pin.sym} 320 270 0 0 {name=l24 lab=vdd}
C {devices/lab_pin.sym} 280 300 0 0 {name=l25 lab=pmos_gate}
C {devices/lab_pin.sym} 320 330 0 0 {name=l26 lab=ibias_dco}
C {devices/lab_pin.sym} 320 300 0 0 {name=l27 lab=vdd}
T {2x core, 10 uA} 360 330 0 0 0.2 0.2 {}

C {sky130_fd_pr/pfet_01v8.sym} 600 300 0 0 {name=Mout_tdc L=2 W=8 nf=1 mult=2 ad="'W * 0.29'" as="'W * 0.29'" pd="'2*(W + 0.29)'" ps="'2*(W + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X
lvs_format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L W=@W nf=@nf ad=@ad as=@as pd=@pd ps=@ps m=@mult"}
C {devices/lab_pin.sym} 620 270 0 0 {name=l28 lab=vdd}
C {devices/lab_pin.sym} 580 300 0 0 {name=l29 lab=pmos_gate}
C {devices/lab_pin.sym} 620 330 0 0 {name=l30 lab=ibias_tdc}
C {devices/lab_pin.sym} 620 300 0 0 {name=l31 lab=vdd}
T {2x core, 10 uA} 660 330 0 0 0.2 0.2 {}

C {sky130_fd_pr/pfet_01v8.sym} 900 300 0 0 {name=Mdisable L=0.15 W=1 nf=1 mult=1 ad="'W * 0.29'" as="'W * 0.29'" pd="'2*(W + 0.29)'" ps="'2*(W + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X
lvs_format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L W=@W nf=@nf ad=@ad as=@as pd=@pd ps=@ps m=@mult"}
C {devices/lab_pin.sym} 920 270 0 0 {name=l32 lab=vdd}
C {devices/lab_pin.sym} 880 300 0 0 {name=l33 lab=en}
C {devices/lab_pin.sym} 920 330 0 0 {name=l34 lab=pmos_gate}
C {devices/lab_pin.sym} 920 300 0 0 {name=l35 lab=vdd}
T {holds mirrors off, en low} 960 330 0 0 0.2 0.2 {}

C {sky130_fd_pr/pfet_01v8.sym} 0 600 0 0 {name=Mstart_load L=20 W=0.42 nf=1 mult=1 ad="'W * 0.29'" as="'W * 0.29'" pd="'2*(W + 0.29)'" ps="'2*(W + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X
lvs_format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L W=@W nf=@nf ad=@ad as=@as pd=@pd ps=@ps m=@mult"}
C {devices/lab_pin.sym} 20 570 0 0 {name=l36 lab=vdd}
C {devices/lab_pin.sym} -20 600 0 0 {name=l37 lab=vss}
C {devices/lab_pin.sym} 20 630 0 0 {name=l38 lab=startup_kick}
C {devices/lab_pin.sym} 20 600 0 0 {name=l39 lab=vdd}
T {weak pull-up, 0.5 uA} 60 630 0 0 0.2 0.2 {}

C {sky130_fd_pr/nfet_01v8.sym} 300 600 0 0 {name=Mstart_sense L=0.5 W=1 nf=1 mult=1 ad="'W * 0.29'" as="'W * 0.29'" pd="'2*(W + 0.29)'" ps="'2*(W + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X
lvs_format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L W=@W nf=@nf ad=@ad as=@as pd=@pd ps=@ps m=@mult"}
C {devices/lab_pin.sym} 320 570 0 0 {name=l40 lab=startup_kick}
C {devices/lab_pin.sym} 280 600 0 0 {name=l41 lab=nmos_gate}
C {devices/lab_pin.sym} 320 630 0 0 {name=l42 lab=vss}
C {devices/lab_pin.sym} 320 600 0 0 {name=l43 lab=vss}
T {senses core running} 360 630 0 0 0.2 0.2 {}

C {sky130_fd_pr/nfet_01v8.sym} 600 600 0 0 {name=Mstart L=0.15 W=1 nf=1 mult=1 ad="'W * 0.29'" as="'W * 0.29'" pd="'2*(W + 0.29)'" ps="'2*(W + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X
lvs_format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L W=@W nf=@nf ad=@ad as=@as pd=@pd ps=@ps m=@mult"}
C {devices/lab_pin.sym} 620 570 0 0 {name=l44 lab=pmos_gate}
C {devices/lab_pin.sym} 580 600 0 0 {name=l45 lab=startup_kick}
C {devices/lab_pin.sym} 620 630 0 0 {name=l46 lab=startup_tail}
C {devices/lab_pin.sym} 620 600 0 0 {name=l47 lab=vss}
T {pulls mirror gate down} 660 630 0 0 0.2 0.2 {}

C {sky130_fd_pr/nfet_01v8.sym} 900 600 0 0 {name=Mstart_enable L=0.15 W=1 nf=1 mult=1 ad="'W * 0.29'" as="'W * 0.29'" pd="'2*(W + 0.29)'" ps="'2*(W + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X
lvs_format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L W=@W nf=@nf ad=@ad as=@as pd=@pd ps=@ps m=@mult"}
C {devices/lab_pin.sym} 920 570 0 0 {name=l48 lab=startup_tail}
C {devices/lab_pin.sym} 880 600 0 0 {name=l49 lab=en}
C {devices/lab_pin.sym} 920 630 0 0 {name=l50 lab=vss}
C {devices/lab_pin.sym} 920 600 0 0 {name=l51 lab=vss}
T {no kick while disabled} 960 630 0 0 0.2 0.2 {}
