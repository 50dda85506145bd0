v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {TSPC 2/3 cell: clk_out = NOR(clk_out, ratio_bit & mod_out), mod_out = mod_in & clk_out, both sampled on clk_in rising} -20 -360 0 0 0.4 0.4 {}
T {lvs_format is set on every MOSFET so that the netlist keeps ad, as, pd and ps} -20 -320 0 0 0.3 0.3 {}
C {devices/iopin.sym} 0 -240 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} 0 -200 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} 200 -240 0 0 {name=p3 lab=clk_in}
C {devices/ipin.sym} 200 -200 0 0 {name=p4 lab=mod_in}
C {devices/ipin.sym} 200 -160 0 0 {name=p5 lab=ratio_bit}
C {devices/opin.sym} 400 -240 0 0 {name=p6 lab=clk_out}
C {devices/opin.sym} 400 -200 0 0 {name=p7 lab=mod_out}

T {divide flop, first stage (AOI21)} -20 -80 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=M1 L=0.15 W=1 nf=1 ad="'W * 0.29'" as="'W * 0.29'" pd="'2*(W + 0.29)'" ps="'2*(W + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X lvs_format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L W=@W nf=@nf ad=@ad as=@as pd=@pd ps=@ps m=@mult"}
C {devices/lab_pin.sym} 20 30 0 0 {name=l1 lab=div_pstack1}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=clk_out}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l3 lab=vdd}
C {devices/lab_pin.sym} 20 0 0 0 {name=l4 lab=vdd}
T {three in series, 2.4x nfet} 40 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 250 0 0 0 {name=M2 L=0.15 W=1 nf=1 ad="'W * 0.29'" as="'W * 0.29'" pd="'2*(W + 0.29)'" ps="'2*(W + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X lvs_format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L W=@W nf=@nf ad=@ad as=@as pd=@pd ps=@ps m=@mult"}
C {devices/lab_pin.sym} 270 30 0 0 {name=l5 lab=div_pstack2}
C {devices/lab_pin.sym} 230 0 0 0 {name=l6 lab=ratio_bit}
C {devices/lab_pin.sym} 270 -30 0 0 {name=l7 lab=div_pstack1}
C {devices/lab_pin.sym} 270 0 0 0 {name=l8 lab=vdd}
T {three in series, 2.4x nfet} 290 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 500 0 0 0 {name=M3 L=0.15 W=1 nf=1 ad="'W * 0.29'" as="'W * 0.29'" pd="'2*(W + 0.29)'" ps="'2*(W + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X lvs_format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L W=@W nf=@nf ad=@ad as=@as pd=@pd ps=@ps m=@mult"}
C {devices/lab_pin.sym} 520 30 0 0 {name=l9 lab=div_pstack2}
C {devices/lab_pin.sym} 480 0 0 0 {name=l10 lab=mod_out}
C {devices/lab_pin.sym} 520 -30 0 0 {name=l11 lab=div_pstack1}
C {devices/lab_pin.sym} 520 0 0 0 {name=l12 lab=vdd}
T {three in series, 2.4x nfet} 540 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 750 0 0 0 {name=M4 L=0.15 W=1 nf=1 ad="'W * 0.29'" as="'W * 0.29'" pd="'2*(W + 0.29)'" ps="'2*(W + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X lvs_format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L W=@W nf=@nf ad=@ad as=@as pd=@pd ps=@ps m=@mult"}
C {devices/lab_pin.sym} 770 30 0 0 {name=l13 lab=div_pre}
C {devices/lab_pin.sym} 730 0 0 0 {name=l14 lab=clk_in}
C {devices/lab_pin.sym} 770 -30 0 0 {name=l15 lab=div_pstack2}
C {devices/lab_pin.sym} 770 0 0 0 {name=l16 lab=vdd}
T {clock next to output node} 790 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 300 0 0 {name=M5 L=0.15 W=0.42 nf=1 ad="'W * 0.29'" as="'W * 0.29'" pd="'2*(W + 0.29)'" ps="'2*(W + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X lvs_format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L W=@W nf=@nf ad=@ad as=@as pd=@pd ps=@ps m=@mult"}
C {devices/lab_pin.sym} 20 270 0 0 {name=l17 lab=div_pre}
C {devices/lab_pin.sym} -20 300 0 0 {name=l18 lab=clk_out}
C {devices/lab_pin.sym} 20 330 0 0 {name=l19 lab=vss}
C {devices/lab_pin.sym} 20 300 0 0 {name=l20 lab=vss}
T {minimum, pull-down is easy} 40 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 250 300 0 0 {name=M6 L=0.15 W=0.42 nf=1 ad="'W * 0.29'" as="'W * 0.29'" pd="'2*(W + 0.29)'" ps="'2*(W + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X lvs_format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L W=@W nf=@nf ad=@ad as=@as pd=@pd ps=@ps m=@mult"}
C {devices/lab_pin.sym} 270 270 0 0 {name=l21 lab=div_pre}
C {devices/lab_pin.sym} 230 300 0 0 {name=l22 lab=ratio_bit}
C {devices/lab_pin.sym} 270 330 0 0 {name=l23 lab=div_nstack}
C {devices/lab_pin.sym} 270 300 0 0 {name=l24 lab=vss}
T {minimum, hold path} 290 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 300 0 0 {name=M7 L=0.15 W=0.42 nf=1 ad="'W * 0.29'" as="'W * 0.29'" pd="'2*(W + 0.29)'" ps="'2*(W + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X lvs_format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L W=@W nf=@nf ad=@ad as=@as pd=@pd ps=@ps m=@mult"}
C {devices/lab_pin.sym} 520 270 0 0 {name=l25 lab=div_nstack}
C {devices/lab_pin.sym} 480 300 0 0 {name=l26 lab=mod_out}
C {devices/lab_pin.sym} 520 330 0 0 {name=l27 lab=vss}
C {devices/lab_pin.sym} 520 300 0 0 {name=l28 lab=vss}
T {minimum, hold path} 540 340 0 0 0.2 0.2 {}

T {divide flop, precharged second stage and output stage} 980 -80 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 0 0 0 {name=M8 L=0.15 W=0.84 nf=1 ad="'W * 0.29'" as="'W * 0.29'" pd="'2*(W + 0.29)'" ps="'2*(W + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X lvs_format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L W=@W nf=@nf ad=@ad as=@as pd=@pd ps=@ps m=@mult"}
C {devices/lab_pin.sym} 1020 30 0 0 {name=l29 lab=div_eval}
C {devices/lab_pin.sym} 980 0 0 0 {name=l30 lab=clk_in}
C {devices/lab_pin.sym} 1020 -30 0 0 {name=l31 lab=vdd}
C {devices/lab_pin.sym} 1020 0 0 0 {name=l32 lab=vdd}
T {precharge within half a 1.8 GHz cycle} 1040 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1250 0 0 0 {name=M11 L=0.15 W=1.5 nf=1 ad="'W * 0.29'" as="'W * 0.29'" pd="'2*(W + 0.29)'" ps="'2*(W + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X lvs_format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L W=@W nf=@nf ad=@ad as=@as pd=@pd ps=@ps m=@mult"}
C {devices/lab_pin.sym} 1270 30 0 0 {name=l33 lab=clk_out}
C {devices/lab_pin.sym} 1230 0 0 0 {name=l34 lab=div_eval}
C {devices/lab_pin.sym} 1270 -30 0 0 {name=l35 lab=vdd}
C {devices/lab_pin.sym} 1270 0 0 0 {name=l36 lab=vdd}
T {drives next cell's clock} 1290 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 750 300 0 0 {name=M9 L=0.15 W=0.84 nf=1 ad="'W * 0.29'" as="'W * 0.29'" pd="'2*(W + 0.29)'" ps="'2*(W + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X lvs_format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L W=@W nf=@nf ad=@ad as=@as pd=@pd ps=@ps m=@mult"}
C {devices/lab_pin.sym} 770 270 0 0 {name=l37 lab=div_eval}
C {devices/lab_pin.sym} 730 300 0 0 {name=l38 lab=div_pre}
C {devices/lab_pin.sym} 770 330 0 0 {name=l39 lab=div_eval_tail}
C {devices/lab_pin.sym} 770 300 0 0 {name=l40 lab=vss}
T {2x min, fast evaluate} 790 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 300 0 0 {name=M10 L=0.15 W=0.84 nf=1 ad="'W * 0.29'" as="'W * 0.29'" pd="'2*(W + 0.29)'" ps="'2*(W + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X lvs_format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L W=@W nf=@nf ad=@ad as=@as pd=@pd ps=@ps m=@mult"}
C {devices/lab_pin.sym} 1020 270 0 0 {name=l41 lab=div_eval_tail}
C {devices/lab_pin.sym} 980 300 0 0 {name=l42 lab=clk_in}
C {devices/lab_pin.sym} 1020 330 0 0 {name=l43 lab=vss}
C {devices/lab_pin.sym} 1020 300 0 0 {name=l44 lab=vss}
T {2x min, fast evaluate} 1040 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1250 300 0 0 {name=M12 L=0.15 W=1 nf=1 ad="'W * 0.29'" as="'W * 0.29'" pd="'2*(W + 0.29)'" ps="'2*(W + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X lvs_format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L W=@W nf=@nf ad=@ad as=@as pd=@pd ps=@ps m=@mult"}
C {devices/lab_pin.sym} 1270 270 0 0 {name=l45 lab=clk_out}
C {devices/lab_pin.sym} 1230 300 0 0 {name=l46 lab=clk_in}
C {devices/lab_pin.sym} 1270 330 0 0 {name=l47 lab=div_out_tail}
C {devices/lab_pin.sym} 1270 300 0 0 {name=l48 lab=vss}
T {two in series match M11} 1290 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 300 0 0 {name=M13 L=0.15 W=1 nf=1 ad="'W * 0.29'" as="'W * 0.29'" pd="'2*(W + 0.29)'" ps="'2*(W + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X lvs_format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L W=@W nf=@nf ad=@ad as=@as pd=@pd ps=@ps m=@mult"}
C {devices/lab_pin.sym} 1520 270 0 0 {name=l49 lab=div_out_tail}
C {devices/lab_pin.sym} 1480 300 0 0 {name=l50 lab=div_eval}
C {devices/lab_pin.sym} 1520 330 0 0 {name=l51 lab=vss}
C {devices/lab_pin.sym} 1520 300 0 0 {name=l52 lab=vss}
T {two in series match M11} 1540 340 0 0 0.2 0.2 {}

T {modulus flop, samples clk_out and gates it with mod_in} -20 520 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 600 0 0 {name=M14 L=0.15 W=1 nf=1 ad="'W * 0.29'" as="'W * 0.29'" pd="'2*(W + 0.29)'" ps="'2*(W + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X lvs_format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L W=@W nf=@nf ad=@ad as=@as pd=@pd ps=@ps m=@mult"}
C {devices/lab_pin.sym} 20 630 0 0 {name=l53 lab=mod_pstack}
C {devices/lab_pin.sym} -20 600 0 0 {name=l54 lab=clk_out_b}
C {devices/lab_pin.sym} 20 570 0 0 {name=l55 lab=vdd}
C {devices/lab_pin.sym} 20 600 0 0 {name=l56 lab=vdd}
T {two in series, 2.4x nfet} 40 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 250 600 0 0 {name=M15 L=0.15 W=1 nf=1 ad="'W * 0.29'" as="'W * 0.29'" pd="'2*(W + 0.29)'" ps="'2*(W + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X lvs_format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L W=@W nf=@nf ad=@ad as=@as pd=@pd ps=@ps m=@mult"}
C {devices/lab_pin.sym} 270 630 0 0 {name=l57 lab=mod_pre}
C {devices/lab_pin.sym} 230 600 0 0 {name=l58 lab=clk_in}
C {devices/lab_pin.sym} 270 570 0 0 {name=l59 lab=mod_pstack}
C {devices/lab_pin.sym} 270 600 0 0 {name=l60 lab=vdd}
T {two in series, 2.4x nfet} 290 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 900 0 0 {name=M16 L=0.15 W=0.42 nf=1 ad="'W * 0.29'" as="'W * 0.29'" pd="'2*(W + 0.29)'" ps="'2*(W + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X lvs_format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L W=@W nf=@nf ad=@ad as=@as pd=@pd ps=@ps m=@mult"}
C {devices/lab_pin.sym} 20 870 0 0 {name=l61 lab=mod_pre}
C {devices/lab_pin.sym} -20 900 0 0 {name=l62 lab=clk_out_b}
C {devices/lab_pin.sym} 20 930 0 0 {name=l63 lab=vss}
C {devices/lab_pin.sym} 20 900 0 0 {name=l64 lab=vss}
T {minimum, pull-down is easy} 40 940 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 500 600 0 0 {name=M17 L=0.15 W=0.84 nf=1 ad="'W * 0.29'" as="'W * 0.29'" pd="'2*(W + 0.29)'" ps="'2*(W + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X lvs_format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L W=@W nf=@nf ad=@ad as=@as pd=@pd ps=@ps m=@mult"}
C {devices/lab_pin.sym} 520 630 0 0 {name=l65 lab=mod_eval}
C {devices/lab_pin.sym} 480 600 0 0 {name=l66 lab=clk_in}
C {devices/lab_pin.sym} 520 570 0 0 {name=l67 lab=vdd}
C {devices/lab_pin.sym} 520 600 0 0 {name=l68 lab=vdd}
T {precharge within half a 1.8 GHz cycle} 540 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 250 900 0 0 {name=M18 L=0.15 W=0.84 nf=1 ad="'W * 0.29'" as="'W * 0.29'" pd="'2*(W + 0.29)'" ps="'2*(W + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X lvs_format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L W=@W nf=@nf ad=@ad as=@as pd=@pd ps=@ps m=@mult"}
C {devices/lab_pin.sym} 270 870 0 0 {name=l69 lab=mod_eval}
C {devices/lab_pin.sym} 230 900 0 0 {name=l70 lab=mod_pre}
C {devices/lab_pin.sym} 270 930 0 0 {name=l71 lab=mod_eval_mid}
C {devices/lab_pin.sym} 270 900 0 0 {name=l72 lab=vss}
T {three in series, 2x min} 290 940 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 900 0 0 {name=M19 L=0.15 W=0.84 nf=1 ad="'W * 0.29'" as="'W * 0.29'" pd="'2*(W + 0.29)'" ps="'2*(W + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X lvs_format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L W=@W nf=@nf ad=@ad as=@as pd=@pd ps=@ps m=@mult"}
C {devices/lab_pin.sym} 520 870 0 0 {name=l73 lab=mod_eval_mid}
C {devices/lab_pin.sym} 480 900 0 0 {name=l74 lab=mod_in}
C {devices/lab_pin.sym} 520 930 0 0 {name=l75 lab=mod_eval_tail}
C {devices/lab_pin.sym} 520 900 0 0 {name=l76 lab=vss}
T {three in series, 2x min} 540 940 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 750 900 0 0 {name=M20 L=0.15 W=0.84 nf=1 ad="'W * 0.29'" as="'W * 0.29'" pd="'2*(W + 0.29)'" ps="'2*(W + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X lvs_format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L W=@W nf=@nf ad=@ad as=@as pd=@pd ps=@ps m=@mult"}
C {devices/lab_pin.sym} 770 870 0 0 {name=l77 lab=mod_eval_tail}
C {devices/lab_pin.sym} 730 900 0 0 {name=l78 lab=clk_in}
C {devices/lab_pin.sym} 770 930 0 0 {name=l79 lab=vss}
C {devices/lab_pin.sym} 770 900 0 0 {name=l80 lab=vss}
T {three in series, 2x min} 790 940 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 750 600 0 0 {name=M21 L=0.15 W=1 nf=1 ad="'W * 0.29'" as="'W * 0.29'" pd="'2*(W + 0.29)'" ps="'2*(W + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X lvs_format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L W=@W nf=@nf ad=@ad as=@as pd=@pd ps=@ps m=@mult"}
C {devices/lab_pin.sym} 770 630 0 0 {name=l81 lab=mod_out}
C {devices/lab_pin.sym} 730 600 0 0 {name=l82 lab=mod_eval}
C {devices/lab_pin.sym} 770 570 0 0 {name=l83 lab=vdd}
C {devices/lab_pin.sym} 770 600 0 0 {name=l84 lab=vdd}
T {drives previous cell and latches} 790 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 900 0 0 {name=M22 L=0.15 W=0.84 nf=1 ad="'W * 0.29'" as="'W * 0.29'" pd="'2*(W + 0.29)'" ps="'2*(W + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X lvs_format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L W=@W nf=@nf ad=@ad as=@as pd=@pd ps=@ps m=@mult"}
C {devices/lab_pin.sym} 1020 870 0 0 {name=l85 lab=mod_out}
C {devices/lab_pin.sym} 980 900 0 0 {name=l86 lab=clk_in}
C {devices/lab_pin.sym} 1020 930 0 0 {name=l87 lab=mod_out_tail}
C {devices/lab_pin.sym} 1020 900 0 0 {name=l88 lab=vss}
T {two in series, 2x min} 1040 940 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1250 900 0 0 {name=M23 L=0.15 W=0.84 nf=1 ad="'W * 0.29'" as="'W * 0.29'" pd="'2*(W + 0.29)'" ps="'2*(W + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X lvs_format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L W=@W nf=@nf ad=@ad as=@as pd=@pd ps=@ps m=@mult"}
C {devices/lab_pin.sym} 1270 870 0 0 {name=l89 lab=mod_out_tail}
C {devices/lab_pin.sym} 1230 900 0 0 {name=l90 lab=mod_eval}
C {devices/lab_pin.sym} 1270 930 0 0 {name=l91 lab=vss}
C {devices/lab_pin.sym} 1270 900 0 0 {name=l92 lab=vss}
T {two in series, 2x min} 1290 940 0 0 0.2 0.2 {}

T {clk_out inverter for the modulus flop} 980 520 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 600 0 0 {name=M24 L=0.15 W=0.84 nf=1 ad="'W * 0.29'" as="'W * 0.29'" pd="'2*(W + 0.29)'" ps="'2*(W + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X lvs_format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L W=@W nf=@nf ad=@ad as=@as pd=@pd ps=@ps m=@mult"}
C {devices/lab_pin.sym} 1020 630 0 0 {name=l93 lab=clk_out_b}
C {devices/lab_pin.sym} 980 600 0 0 {name=l94 lab=clk_out}
C {devices/lab_pin.sym} 1020 570 0 0 {name=l95 lab=vdd}
C {devices/lab_pin.sym} 1020 600 0 0 {name=l96 lab=vdd}
T {2x nfet, balanced edges} 1040 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 900 0 0 {name=M25 L=0.15 W=0.42 nf=1 ad="'W * 0.29'" as="'W * 0.29'" pd="'2*(W + 0.29)'" ps="'2*(W + 0.29)'" nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X lvs_format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L W=@W nf=@nf ad=@ad as=@as pd=@pd ps=@ps m=@mult"}
C {devices/lab_pin.sym} 1520 870 0 0 {name=l97 lab=clk_out_b}
C {devices/lab_pin.sym} 1480 900 0 0 {name=l98 lab=clk_out}
C {devices/lab_pin.sym} 1520 930 0 0 {name=l99 lab=vss}
C {devices/lab_pin.sym} 1520 900 0 0 {name=l100 lab=vss}
T {minimum, one gate load} 1540 940 0 0 0.2 0.2 {}

T {wire loads} -20 1120 0 0 0.3 0.3 {}
T {met1 at about 0.15 fF/um: clk_in, clk_out and mod_out about 7 um across the cell, other gate nets about 3 um, stack nodes a short strap} -20 1160 0 0 0.2 0.2 {}
C {devices/capa.sym} 0 1250 0 0 {name=Cw_clk_in m=1 value=1f}
C {devices/lab_pin.sym} 0 1220 0 0 {name=l101 lab=clk_in}
C {devices/lab_pin.sym} 0 1280 0 0 {name=l102 lab=vss}
C {devices/capa.sym} 150 1250 0 0 {name=Cw_clk_out m=1 value=1f}
C {devices/lab_pin.sym} 150 1220 0 0 {name=l103 lab=clk_out}
C {devices/lab_pin.sym} 150 1280 0 0 {name=l104 lab=vss}
C {devices/capa.sym} 300 1250 0 0 {name=Cw_mod_out m=1 value=1f}
C {devices/lab_pin.sym} 300 1220 0 0 {name=l105 lab=mod_out}
C {devices/lab_pin.sym} 300 1280 0 0 {name=l106 lab=vss}
C {devices/capa.sym} 450 1250 0 0 {name=Cw_div_pre m=1 value=0.5f}
C {devices/lab_pin.sym} 450 1220 0 0 {name=l107 lab=div_pre}
C {devices/lab_pin.sym} 450 1280 0 0 {name=l108 lab=vss}
C {devices/capa.sym} 600 1250 0 0 {name=Cw_div_eval m=1 value=0.5f}
C {devices/lab_pin.sym} 600 1220 0 0 {name=l109 lab=div_eval}
C {devices/lab_pin.sym} 600 1280 0 0 {name=l110 lab=vss}
C {devices/capa.sym} 750 1250 0 0 {name=Cw_mod_pre m=1 value=0.5f}
C {devices/lab_pin.sym} 750 1220 0 0 {name=l111 lab=mod_pre}
C {devices/lab_pin.sym} 750 1280 0 0 {name=l112 lab=vss}
C {devices/capa.sym} 900 1250 0 0 {name=Cw_mod_eval m=1 value=0.5f}
C {devices/lab_pin.sym} 900 1220 0 0 {name=l113 lab=mod_eval}
C {devices/lab_pin.sym} 900 1280 0 0 {name=l114 lab=vss}
C {devices/capa.sym} 1050 1250 0 0 {name=Cw_clk_out_b m=1 value=0.5f}
C {devices/lab_pin.sym} 1050 1220 0 0 {name=l115 lab=clk_out_b}
C {devices/lab_pin.sym} 1050 1280 0 0 {name=l116 lab=vss}
C {devices/capa.sym} 1200 1250 0 0 {name=Cw_div_pstack1 m=1 value=0.2f}
C {devices/lab_pin.sym} 1200 1220 0 0 {name=l117 lab=div_pstack1}
C {devices/lab_pin.sym} 1200 1280 0 0 {name=l118 lab=vss}
C {devices/capa.sym} 1350 1250 0 0 {name=Cw_div_pstack2 m=1 value=0.2f}
C {devices/lab_pin.sym} 1350 1220 0 0 {name=l119 lab=div_pstack2}
C {devices/lab_pin.sym} 1350 1280 0 0 {name=l120 lab=vss}
C {devices/capa.sym} 1500 1250 0 0 {name=Cw_div_nstack m=1 value=0.2f}
C {devices/lab_pin.sym} 1500 1220 0 0 {name=l121 lab=div_nstack}
C {devices/lab_pin.sym} 1500 1280 0 0 {name=l122 lab=vss}
C {devices/capa.sym} 1650 1250 0 0 {name=Cw_div_eval_tail m=1 value=0.2f}
C {devices/lab_pin.sym} 1650 1220 0 0 {name=l123 lab=div_eval_tail}
C {devices/lab_pin.sym} 1650 1280 0 0 {name=l124 lab=vss}
C {devices/capa.sym} 1800 1250 0 0 {name=Cw_div_out_tail m=1 value=0.2f}
C {devices/lab_pin.sym} 1800 1220 0 0 {name=l125 lab=div_out_tail}
C {devices/lab_pin.sym} 1800 1280 0 0 {name=l126 lab=vss}
C {devices/capa.sym} 1950 1250 0 0 {name=Cw_mod_pstack m=1 value=0.2f}
C {devices/lab_pin.sym} 1950 1220 0 0 {name=l127 lab=mod_pstack}
C {devices/lab_pin.sym} 1950 1280 0 0 {name=l128 lab=vss}
C {devices/capa.sym} 2100 1250 0 0 {name=Cw_mod_eval_mid m=1 value=0.2f}
C {devices/lab_pin.sym} 2100 1220 0 0 {name=l129 lab=mod_eval_mid}
C {devices/lab_pin.sym} 2100 1280 0 0 {name=l130 lab=vss}
C {devices/capa.sym} 2250 1250 0 0 {name=Cw_mod_eval_tail m=1 value=0.2f}
C {devices/lab_pin.sym} 2250 1220 0 0 {name=l131 lab=mod_eval_tail}
C {devices/lab_pin.sym} 2250 1280 0 0 {name=l132 lab=vss}
C {devices/capa.sym} 2400 1250 0 0 {name=Cw_mod_out_tail m=1 value=0.2f}
C {devices/lab_pin.sym} 2400 1220 0 0 {name=l133 lab=mod_out_tail}
C {devices/lab_pin.sym} 2400 1280 0 0 {name=l134 lab=vss}
