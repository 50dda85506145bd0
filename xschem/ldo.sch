v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {PMOS-pass regulator, vreg = 5/6 vdd} 0 -420 0 0 0.4 0.4 {}
T {Junction areas are kept in the netlist by an lvs_format on each MOSFET, because the build netlists in LVS mode.} 0 -370 0 0 0.2 0.2 {}
T {Rprobe carries no DC current. Benches inject an AC current across it to break the loop for loop-gain runs.} 0 -345 0 0 0.2 0.2 {}
C {devices/iopin.sym} 0 -300 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} 0 -260 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} 0 -220 0 0 {name=p3 lab=en}
C {devices/ipin.sym} 0 -180 0 0 {name=p4 lab=fast_start}
C {devices/ipin.sym} 0 -140 0 0 {name=p5 lab=ibias}
C {devices/opin.sym} 200 -300 0 0 {name=p6 lab=vreg}

C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=Mdiode L=1 W=2 nf=1 mult=1 ad="'W * 0.29'" as="'W * 0.29'" pd="'2*(W + 0.29)'" ps="'2*(W + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X
lvs_format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L W=@W nf=@nf ad=@ad as=@as pd=@pd ps=@ps m=@mult"}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l1 lab=ibias}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=ibias}
C {devices/lab_pin.sym} 20 30 0 0 {name=l3 lab=vss}
C {devices/lab_pin.sym} 20 0 0 0 {name=l4 lab=vss}
T {ends ibias, tail reference} 60 30 0 0 0.2 0.2 {}

C {sky130_fd_pr/nfet_01v8.sym} 300 0 0 0 {name=Mtail L=1 W=2 nf=1 mult=8 ad="'W * 0.29'" as="'W * 0.29'" pd="'2*(W + 0.29)'" ps="'2*(W + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X
lvs_format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L W=@W nf=@nf ad=@ad as=@as pd=@pd ps=@ps m=@mult"}
C {devices/lab_pin.sym} 320 -30 0 0 {name=l5 lab=tail}
C {devices/lab_pin.sym} 280 0 0 0 {name=l6 lab=ibias}
C {devices/lab_pin.sym} 320 30 0 0 {name=l7 lab=tail_switch}
C {devices/lab_pin.sym} 320 0 0 0 {name=l8 lab=vss}
T {8x ibias, 40 uA tail} 360 30 0 0 0.2 0.2 {}

C {sky130_fd_pr/nfet_01v8.sym} 600 0 0 0 {name=Menable L=0.15 W=4 nf=1 mult=1 ad="'W * 0.29'" as="'W * 0.29'" pd="'2*(W + 0.29)'" ps="'2*(W + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X
lvs_format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L W=@W nf=@nf ad=@ad as=@as pd=@pd ps=@ps m=@mult"}
C {devices/lab_pin.sym} 620 -30 0 0 {name=l9 lab=tail_switch}
C {devices/lab_pin.sym} 580 0 0 0 {name=l10 lab=en}
C {devices/lab_pin.sym} 620 30 0 0 {name=l11 lab=vss}
C {devices/lab_pin.sym} 620 0 0 0 {name=l12 lab=vss}
T {wide, few mV drop} 660 30 0 0 0.2 0.2 {}

C {sky130_fd_pr/nfet_01v8.sym} 900 0 0 0 {name=Minput_feedback L=1 W=40 nf=1 mult=1 ad="'W * 0.29'" as="'W * 0.29'" pd="'2*(W + 0.29)'" ps="'2*(W + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X
lvs_format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L W=@W nf=@nf ad=@ad as=@as pd=@pd ps=@ps m=@mult"}
C {devices/lab_pin.sym} 920 -30 0 0 {name=l13 lab=mirror}
C {devices/lab_pin.sym} 880 0 0 0 {name=l14 lab=feedback_gate}
C {devices/lab_pin.sym} 920 30 0 0 {name=l15 lab=tail}
C {devices/lab_pin.sym} 920 0 0 0 {name=l16 lab=vss}
T {weak inversion for gm} 960 30 0 0 0.2 0.2 {}

C {sky130_fd_pr/nfet_01v8.sym} 1200 0 0 0 {name=Minput_reference L=1 W=40 nf=1 mult=1 ad="'W * 0.29'" as="'W * 0.29'" pd="'2*(W + 0.29)'" ps="'2*(W + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X
lvs_format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L W=@W nf=@nf ad=@ad as=@as pd=@pd ps=@ps m=@mult"}
C {devices/lab_pin.sym} 1220 -30 0 0 {name=l17 lab=gate}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l18 lab=reference}
C {devices/lab_pin.sym} 1220 30 0 0 {name=l19 lab=tail}
C {devices/lab_pin.sym} 1220 0 0 0 {name=l20 lab=vss}
T {matches Minput_feedback} 1260 30 0 0 0.2 0.2 {}

C {sky130_fd_pr/pfet_01v8.sym} 0 300 0 0 {name=Mload_diode L=0.5 W=12 nf=1 mult=1 ad="'W * 0.29'" as="'W * 0.29'" pd="'2*(W + 0.29)'" ps="'2*(W + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X
lvs_format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L W=@W nf=@nf ad=@ad as=@as pd=@pd ps=@ps m=@mult"}
C {devices/lab_pin.sym} 20 270 0 0 {name=l21 lab=vdd}
C {devices/lab_pin.sym} -20 300 0 0 {name=l22 lab=mirror}
C {devices/lab_pin.sym} 20 330 0 0 {name=l23 lab=mirror}
C {devices/lab_pin.sym} 20 300 0 0 {name=l24 lab=vdd}
T {Vsg near loaded pass gate} 60 330 0 0 0.2 0.2 {}

C {sky130_fd_pr/pfet_01v8.sym} 300 300 0 0 {name=Mload L=0.5 W=12 nf=1 mult=1 ad="'W * 0.29'" as="'W * 0.29'" pd="'2*(W + 0.29)'" ps="'2*(W + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X
lvs_format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L W=@W nf=@nf ad=@ad as=@as pd=@pd ps=@ps m=@mult"}
C {devices/lab_pin.sym} 320 270 0 0 {name=l25 lab=vdd}
C {devices/lab_pin.sym} 280 300 0 0 {name=l26 lab=mirror}
C {devices/lab_pin.sym} 320 330 0 0 {name=l27 lab=gate}
C {devices/lab_pin.sym} 320 300 0 0 {name=l28 lab=vdd}
T {matches Mload_diode} 360 330 0 0 0.2 0.2 {}

C {sky130_fd_pr/pfet_01v8.sym} 600 300 0 0 {name=Mpass L=0.3 W=10 nf=1 mult=70 ad="'W * 0.29'" as="'W * 0.29'" pd="'2*(W + 0.29)'" ps="'2*(W + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X
lvs_format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L W=@W nf=@nf ad=@ad as=@as pd=@pd ps=@ps m=@mult"}
C {devices/lab_pin.sym} 620 270 0 0 {name=l29 lab=vdd}
C {devices/lab_pin.sym} 580 300 0 0 {name=l30 lab=gate}
C {devices/lab_pin.sym} 620 330 0 0 {name=l31 lab=vreg}
C {devices/lab_pin.sym} 620 300 0 0 {name=l32 lab=vdd}
T {4 mA at 285 mV, less Cgg} 660 330 0 0 0.2 0.2 {}

C {sky130_fd_pr/pfet_01v8.sym} 900 300 0 0 {name=Moff L=0.15 W=2 nf=1 mult=1 ad="'W * 0.29'" as="'W * 0.29'" pd="'2*(W + 0.29)'" ps="'2*(W + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X
lvs_format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L W=@W nf=@nf ad=@ad as=@as pd=@pd ps=@ps m=@mult"}
C {devices/lab_pin.sym} 920 270 0 0 {name=l33 lab=vdd}
C {devices/lab_pin.sym} 880 300 0 0 {name=l34 lab=en}
C {devices/lab_pin.sym} 920 330 0 0 {name=l35 lab=gate}
C {devices/lab_pin.sym} 920 300 0 0 {name=l36 lab=vdd}
T {pass off while en low} 960 330 0 0 0.2 0.2 {}

C {sky130_fd_pr/nfet_01v8.sym} 1200 300 0 0 {name=Mfast L=0.15 W=2 nf=1 mult=1 ad="'W * 0.29'" as="'W * 0.29'" pd="'2*(W + 0.29)'" ps="'2*(W + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X
lvs_format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L W=@W nf=@nf ad=@ad as=@as pd=@pd ps=@ps m=@mult"}
C {devices/lab_pin.sym} 1220 270 0 0 {name=l37 lab=divider}
C {devices/lab_pin.sym} 1180 300 0 0 {name=l38 lab=fast_start}
C {devices/lab_pin.sym} 1220 330 0 0 {name=l39 lab=reference}
C {devices/lab_pin.sym} 1220 300 0 0 {name=l40 lab=vss}
T {kOhm on, small vs divider} 1260 330 0 0 0.2 0.2 {}

C {sky130_fd_pr/res_high_po.sym} 0 600 0 0 {name=Rtop W=0.35 L=400 model=res_high_po spiceprefix=X mult=5}
C {devices/lab_pin.sym} 0 570 0 0 {name=l41 lab=vdd}
C {devices/lab_pin.sym} 0 630 0 0 {name=l42 lab=divider}
C {devices/lab_pin.sym} -20 600 0 0 {name=l43 lab=vss}
T {5 units against 4, 5/9 vdd} 40 630 0 0 0.2 0.2 {}

C {sky130_fd_pr/res_high_po.sym} 300 600 0 0 {name=Rbottom W=0.35 L=400 model=res_high_po spiceprefix=X mult=4}
C {devices/lab_pin.sym} 300 570 0 0 {name=l44 lab=divider}
C {devices/lab_pin.sym} 300 630 0 0 {name=l45 lab=vss}
C {devices/lab_pin.sym} 280 600 0 0 {name=l46 lab=vss}
T {44 kOhm source, 10 uA} 340 630 0 0 0.2 0.2 {}

C {sky130_fd_pr/res_high_po.sym} 600 600 0 0 {name=Rfilter W=0.35 L=5300 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 600 570 0 0 {name=l47 lab=divider}
C {devices/lab_pin.sym} 600 630 0 0 {name=l48 lab=reference}
C {devices/lab_pin.sym} 580 600 0 0 {name=l49 lab=vss}
T {5.3 MOhm, 10 kHz corner} 640 630 0 0 0.2 0.2 {}

C {sky130_fd_pr/cap_mim_m3_1.sym} 900 600 0 0 {name=Cfilter W=38 L=38 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 900 570 0 0 {name=l50 lab=reference}
C {devices/lab_pin.sym} 900 630 0 0 {name=l51 lab=vss}
T {2.9 pF, 0.13 us fast start} 940 630 0 0 0.2 0.2 {}

C {sky130_fd_pr/res_high_po.sym} 1200 600 0 0 {name=Rfeedback_top W=1 L=140 model=res_high_po spiceprefix=X mult=2}
C {devices/lab_pin.sym} 1200 570 0 0 {name=l52 lab=vreg}
C {devices/lab_pin.sym} 1200 630 0 0 {name=l53 lab=feedback}
C {devices/lab_pin.sym} 1180 600 0 0 {name=l54 lab=vss}
T {2 units against 1, 2/3} 1240 630 0 0 0.2 0.2 {}

C {sky130_fd_pr/res_high_po.sym} 1500 600 0 0 {name=Rfeedback_bottom W=1 L=140 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1500 570 0 0 {name=l55 lab=feedback}
C {devices/lab_pin.sym} 1500 630 0 0 {name=l56 lab=vss}
C {devices/lab_pin.sym} 1480 600 0 0 {name=l57 lab=vss}
T {21 uA floor keeps pass gm} 1540 630 0 0 0.2 0.2 {}

C {sky130_fd_pr/res_high_po.sym} 0 900 0 0 {name=Rprobe W=1 L=2 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 870 0 0 {name=l58 lab=feedback}
C {devices/lab_pin.sym} 0 930 0 0 {name=l59 lab=feedback_gate}
C {devices/lab_pin.sym} -20 900 0 0 {name=l60 lab=vss}
T {1 kOhm loop-gain probe} 40 930 0 0 0.2 0.2 {}

C {sky130_fd_pr/cap_mim_m3_1.sym} 300 900 0 0 {name=Cfeedforward W=21 L=21 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 300 870 0 0 {name=l61 lab=feedback}
C {devices/lab_pin.sym} 300 930 0 0 {name=l62 lab=vreg}
T {lead near 20 MHz crossover} 340 930 0 0 0.2 0.2 {}

C {sky130_fd_pr/res_high_po.sym} 600 900 0 0 {name=Rzero W=1 L=30 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 600 870 0 0 {name=l63 lab=gate}
C {devices/lab_pin.sym} 600 930 0 0 {name=l64 lab=compensation}
C {devices/lab_pin.sym} 580 900 0 0 {name=l65 lab=vss}
T {10.5 kOhm, zero near 340 kHz} 640 930 0 0 0.2 0.2 {}

C {sky130_fd_pr/cap_mim_m3_1.sym} 900 900 0 0 {name=Ccomp W=30 L=30 MF=25 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 900 870 0 0 {name=l66 lab=compensation}
C {devices/lab_pin.sym} 900 930 0 0 {name=l67 lab=vdd}
T {45 pF to vdd, fast gate slew} 940 930 0 0 0.2 0.2 {}

C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 900 0 0 {name=Cout W=30 L=30 MF=250 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 1200 870 0 0 {name=l68 lab=vreg}
C {devices/lab_pin.sym} 1200 930 0 0 {name=l69 lab=vss}
T {450 pF, DCO start dip} 1240 930 0 0 0.2 0.2 {}
