v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {PMOS-pass regulator, vreg just under 5/6 vdd} 0 -420 0 0 0.4 0.4 {}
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

C {sky130_fd_pr/nfet_01v8.sym} 300 0 0 0 {name=Mtail L=1 W=2 nf=1 mult=7 ad="'W * 0.29'" as="'W * 0.29'" pd="'2*(W + 0.29)'" ps="'2*(W + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X
lvs_format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L W=@W nf=@nf ad=@ad as=@as pd=@pd ps=@ps m=@mult"}
C {devices/lab_pin.sym} 320 -30 0 0 {name=l5 lab=tail}
C {devices/lab_pin.sym} 280 0 0 0 {name=l6 lab=ibias}
C {devices/lab_pin.sym} 320 30 0 0 {name=l7 lab=tail_switch}
C {devices/lab_pin.sym} 320 0 0 0 {name=l8 lab=vss}
T {7x ibias, 35 uA tail} 360 30 0 0 0.2 0.2 {}

C {sky130_fd_pr/nfet_01v8.sym} 600 0 0 0 {name=Menable L=0.15 W=4 nf=1 mult=1 ad="'W * 0.29'" as="'W * 0.29'" pd="'2*(W + 0.29)'" ps="'2*(W + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X
lvs_format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L W=@W nf=@nf ad=@ad as=@as pd=@pd ps=@ps m=@mult"}
C {devices/lab_pin.sym} 620 -30 0 0 {name=l9 lab=tail_switch}
C {devices/lab_pin.sym} 580 0 0 0 {name=l10 lab=en}
C {devices/lab_pin.sym} 620 30 0 0 {name=l11 lab=vss}
C {devices/lab_pin.sym} 620 0 0 0 {name=l12 lab=vss}
T {wide, few mV drop} 660 30 0 0 0.2 0.2 {}

C {sky130_fd_pr/nfet_01v8.sym} 900 0 0 0 {name=Minput_feedback L=0.5 W=20 nf=1 mult=1 ad="'W * 0.29'" as="'W * 0.29'" pd="'2*(W + 0.29)'" ps="'2*(W + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X
lvs_format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L W=@W nf=@nf ad=@ad as=@as pd=@pd ps=@ps m=@mult"}
C {devices/lab_pin.sym} 920 -30 0 0 {name=l13 lab=mirror}
C {devices/lab_pin.sym} 880 0 0 0 {name=l14 lab=feedback_gate}
C {devices/lab_pin.sym} 920 30 0 0 {name=l15 lab=tail}
C {devices/lab_pin.sym} 920 0 0 0 {name=l16 lab=vss}
T {weak inversion, small gate on feedback} 960 30 0 0 0.2 0.2 {}

C {sky130_fd_pr/nfet_01v8.sym} 1200 0 0 0 {name=Minput_reference L=0.5 W=20 nf=1 mult=1 ad="'W * 0.29'" as="'W * 0.29'" pd="'2*(W + 0.29)'" ps="'2*(W + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X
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

C {sky130_fd_pr/pfet_01v8.sym} 600 300 0 0 {name=Mpass L=0.3 W=10 nf=1 mult=85 ad="'W * 0.29'" as="'W * 0.29'" pd="'2*(W + 0.29)'" ps="'2*(W + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X
lvs_format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L W=@W nf=@nf ad=@ad as=@as pd=@pd ps=@ps m=@mult"}
C {devices/lab_pin.sym} 620 270 0 0 {name=l29 lab=vdd}
C {devices/lab_pin.sym} 580 300 0 0 {name=l30 lab=gate}
C {devices/lab_pin.sym} 620 330 0 0 {name=l31 lab=vreg}
C {devices/lab_pin.sym} 620 300 0 0 {name=l32 lab=vdd}
T {850 um: nearer saturation at 285 mV, ss} 660 330 0 0 0.2 0.2 {}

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

C {sky130_fd_pr/res_high_po.sym} 300 600 0 0 {name=Rbottom W=0.35 L=392 model=res_high_po spiceprefix=X mult=4}
C {devices/lab_pin.sym} 300 570 0 0 {name=l44 lab=divider}
C {devices/lab_pin.sym} 300 630 0 0 {name=l45 lab=vss}
C {devices/lab_pin.sym} 280 600 0 0 {name=l46 lab=vss}
T {2% short, reference 0.9% under 5/9 vdd for OTA offset} 340 630 0 0 0.2 0.2 {}

C {sky130_fd_pr/res_high_po.sym} 600 600 0 0 {name=Rfilter W=0.35 L=5300 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 600 570 0 0 {name=l47 lab=divider}
C {devices/lab_pin.sym} 600 630 0 0 {name=l48 lab=reference}
C {devices/lab_pin.sym} 580 600 0 0 {name=l49 lab=vss}
T {5.3 MOhm, 10 kHz corner} 640 630 0 0 0.2 0.2 {}

C {sky130_fd_pr/cap_mim_m3_1.sym} 900 600 0 0 {name=Cfilter W=38 L=38 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 900 570 0 0 {name=l50 lab=reference}
C {devices/lab_pin.sym} 900 630 0 0 {name=l51 lab=vss}
T {2.9 pF, 0.13 us fast start} 940 630 0 0 0.2 0.2 {}

C {sky130_fd_pr/res_high_po.sym} 1200 600 0 0 {name=Rfeedback_top W=1 L=115 model=res_high_po spiceprefix=X mult=2}
C {devices/lab_pin.sym} 1200 570 0 0 {name=l52 lab=vreg}
C {devices/lab_pin.sym} 1200 630 0 0 {name=l53 lab=feedback}
C {devices/lab_pin.sym} 1180 600 0 0 {name=l54 lab=vss}
T {2 units against 1, 2/3} 1240 630 0 0 0.2 0.2 {}

C {sky130_fd_pr/res_high_po.sym} 1500 600 0 0 {name=Rfeedback_bottom W=1 L=115 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1500 570 0 0 {name=l55 lab=feedback}
C {devices/lab_pin.sym} 1500 630 0 0 {name=l56 lab=vss}
C {devices/lab_pin.sym} 1480 600 0 0 {name=l57 lab=vss}
T {26 uA floor keeps pass gm at no load} 1540 630 0 0 0.2 0.2 {}

C {sky130_fd_pr/res_high_po.sym} 0 900 0 0 {name=Rprobe W=1 L=2 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 870 0 0 {name=l58 lab=feedback}
C {devices/lab_pin.sym} 0 930 0 0 {name=l59 lab=feedback_gate}
C {devices/lab_pin.sym} -20 900 0 0 {name=l60 lab=vss}
T {1 kOhm loop-gain probe} 40 930 0 0 0.2 0.2 {}

C {sky130_fd_pr/cap_mim_m3_1.sym} 300 900 0 0 {name=Cfeedforward W=21 L=21 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 300 870 0 0 {name=l61 lab=feedback}
C {devices/lab_pin.sym} 300 930 0 0 {name=l62 lab=vreg}
T {lead near the 4 mA crossover} 340 930 0 0 0.2 0.2 {}

C {sky130_fd_pr/res_high_po.sym} 600 900 0 0 {name=Rzero W=1 L=36 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 600 870 0 0 {name=l63 lab=gate}
C {devices/lab_pin.sym} 600 930 0 0 {name=l64 lab=compensation}
C {devices/lab_pin.sym} 580 900 0 0 {name=l65 lab=vss}
T {12.6 kOhm, zero near 280 kHz} 640 930 0 0 0.2 0.2 {}

C {sky130_fd_pr/cap_mim_m3_1.sym} 900 900 0 0 {name=Ccomp W=30 L=30 MF=25 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 900 870 0 0 {name=l66 lab=compensation}
C {devices/lab_pin.sym} 900 930 0 0 {name=l67 lab=vdd}
T {45 pF to vdd, gate slew at DCO start} 940 930 0 0 0.2 0.2 {}

C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 900 0 0 {name=Cout W=30 L=30 MF=450 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 1200 870 0 0 {name=l68 lab=vreg}
C {devices/lab_pin.sym} 1200 930 0 0 {name=l69 lab=vss}
T {810 pF, margin at 4 mA} 1240 930 0 0 0.2 0.2 {}

T {estimated wire loads} 0 1100 0 0 0.3 0.3 {}
C {devices/capa.sym} 0 1200 0 0 {name=Cw_vreg m=1 value=100f}
C {devices/lab_pin.sym} 0 1170 0 0 {name=lw0 lab=vreg}
C {devices/lab_pin.sym} 0 1230 0 0 {name=lw1 lab=vss}
T {pass drain strap and Cout} 20 1250 0 0 0.2 0.2 {}
C {devices/capa.sym} 200 1200 0 0 {name=Cw_gate m=1 value=50f}
C {devices/lab_pin.sym} 200 1170 0 0 {name=lw2 lab=gate}
C {devices/lab_pin.sym} 200 1230 0 0 {name=lw3 lab=vss}
T {across the pass array} 220 1250 0 0 0.2 0.2 {}
C {devices/capa.sym} 400 1200 0 0 {name=Cw_compensation m=1 value=30f}
C {devices/lab_pin.sym} 400 1170 0 0 {name=lw4 lab=compensation}
C {devices/lab_pin.sym} 400 1230 0 0 {name=lw5 lab=vss}
T {to the Ccomp array} 420 1250 0 0 0.2 0.2 {}
C {devices/capa.sym} 600 1200 0 0 {name=Cw_feedback m=1 value=8f}
C {devices/lab_pin.sym} 600 1170 0 0 {name=lw6 lab=feedback}
C {devices/lab_pin.sym} 600 1230 0 0 {name=lw7 lab=vss}
T {divider tap to the pair} 620 1250 0 0 0.2 0.2 {}
C {devices/capa.sym} 800 1200 0 0 {name=Cw_feedback_gate m=1 value=3f}
C {devices/lab_pin.sym} 800 1170 0 0 {name=lw8 lab=feedback_gate}
C {devices/lab_pin.sym} 800 1230 0 0 {name=lw9 lab=vss}
T {probe to the gate} 820 1250 0 0 0.2 0.2 {}
C {devices/capa.sym} 1000 1200 0 0 {name=Cw_reference m=1 value=10f}
C {devices/lab_pin.sym} 1000 1170 0 0 {name=lw10 lab=reference}
C {devices/lab_pin.sym} 1000 1230 0 0 {name=lw11 lab=vss}
T {filter to the pair} 1020 1250 0 0 0.2 0.2 {}
C {devices/capa.sym} 1200 1200 0 0 {name=Cw_divider m=1 value=10f}
C {devices/lab_pin.sym} 1200 1170 0 0 {name=lw12 lab=divider}
C {devices/lab_pin.sym} 1200 1230 0 0 {name=lw13 lab=vss}
T {divider tap to Rfilter} 1220 1250 0 0 0.2 0.2 {}
C {devices/capa.sym} 1400 1200 0 0 {name=Cw_mirror m=1 value=5f}
C {devices/lab_pin.sym} 1400 1170 0 0 {name=lw14 lab=mirror}
C {devices/lab_pin.sym} 1400 1230 0 0 {name=lw15 lab=vss}
T {inside the OTA} 1420 1250 0 0 0.2 0.2 {}
C {devices/capa.sym} 1600 1200 0 0 {name=Cw_tail m=1 value=5f}
C {devices/lab_pin.sym} 1600 1170 0 0 {name=lw16 lab=tail}
C {devices/lab_pin.sym} 1600 1230 0 0 {name=lw17 lab=vss}
T {inside the OTA} 1620 1250 0 0 0.2 0.2 {}
C {devices/capa.sym} 1800 1200 0 0 {name=Cw_tail_switch m=1 value=3f}
C {devices/lab_pin.sym} 1800 1170 0 0 {name=lw18 lab=tail_switch}
C {devices/lab_pin.sym} 1800 1230 0 0 {name=lw19 lab=vss}
T {inside the OTA} 1820 1250 0 0 0.2 0.2 {}
C {devices/capa.sym} 2000 1200 0 0 {name=Cw_ibias m=1 value=20f}
C {devices/lab_pin.sym} 2000 1170 0 0 {name=lw20 lab=ibias}
C {devices/lab_pin.sym} 2000 1230 0 0 {name=lw21 lab=vss}
T {line from the bias block} 2020 1250 0 0 0.2 0.2 {}
C {devices/capa.sym} 2200 1200 0 0 {name=Cw_en m=1 value=5f}
C {devices/lab_pin.sym} 2200 1170 0 0 {name=lw22 lab=en}
C {devices/lab_pin.sym} 2200 1230 0 0 {name=lw23 lab=vss}
T {from the cell edge} 2220 1250 0 0 0.2 0.2 {}
C {devices/capa.sym} 2400 1200 0 0 {name=Cw_fast_start m=1 value=5f}
C {devices/lab_pin.sym} 2400 1170 0 0 {name=lw24 lab=fast_start}
C {devices/lab_pin.sym} 2400 1230 0 0 {name=lw25 lab=vss}
T {from the cell edge} 2420 1250 0 0 0.2 0.2 {}
C {devices/capa.sym} 2600 1200 0 0 {name=Cw_vdd m=1 value=50f}
C {devices/lab_pin.sym} 2600 1170 0 0 {name=lw26 lab=vdd}
C {devices/lab_pin.sym} 2600 1230 0 0 {name=lw27 lab=vss}
T {rail to vss} 2620 1250 0 0 0.2 0.2 {}
