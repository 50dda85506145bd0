* Behavioural blocks of the loop model, fitted at each corner by caddis.model
*
* Digital ports (d_*, q*, ratio*, up, dn, comp, phase, ref, div) are XSPICE event nodes, so the
* logic's d_cosim instance drives the divider and reads the TDC without bridges. The run folder
* holds dco_phase.osdi.

* DCO: the Verilog-A ring of model/dco_phase.va, its codes bridged from the logic. The deck
* defines the model card dco_ring_fit with the fitted values.
.subckt dco_model vreg vss bias en range2 range1 range0 band3 band2 band1 band0
+ fine7 fine6 fine5 fine4 fine3 fine2 fine1 fine0 out
acodes [en range2 range1 range0 band3 band2 band1 band0 fine7 fine6 fine5 fine4 fine3 fine2 fine1 fine0]
+ [a_en a_range2 a_range1 a_range0 a_band3 a_band2 a_band1 a_band0
+ a_fine7 a_fine6 a_fine5 a_fine4 a_fine3 a_fine2 a_fine1 a_fine0] dcom_codes
nring vreg vss a_en bias a_range2 a_range1 a_range0 a_band3 a_band2 a_band1 a_band0
+ a_fine7 a_fine6 a_fine5 a_fine4 a_fine3 a_fine2 a_fine1 a_fine0 out dco_ring_fit
* divider and switch inputs with their wire
cload out vss 25f
.model dcom_codes dac_bridge(out_low=0 out_high={vdd} out_undef=0 t_rise=50p t_fall=50p)
.ends

* divider: a 4-bit down counter that loads its ratio at a count of 1 and gives a registered
* terminal count, one input cycle wide, delay fitted to the chain's clock-to-output time
.subckt divider_model vss clk_in ratio3 ratio2 ratio1 ratio0 out delay=200p
ain [clk_in] [clock] divm_in

* count and its decrement
ac0 next0 clock NULL NULL c0 c0_n divm_dff
ac1 next1 clock NULL NULL c1 c1_n divm_dff
ac2 next2 clock NULL NULL c2 c2_n divm_dff
ac3 next3 clock NULL NULL c3 c3_n divm_dff
ad1 [c1 c0] d1 divm_xnor
az01 [c1 c0] z01 divm_nor
ad2 [c2 z01] d2 divm_xor
az012 [c2 c1 c0] z012 divm_nor
ad3 [c3 z012] d3 divm_xor

* load at a count of 1 (or 0, after power-up)
atc [c3 c2 c1] load divm_nor
ahold load hold divm_inv
aload0 [load ratio0] l0 divm_and
aload1 [load ratio1] l1 divm_and
aload2 [load ratio2] l2 divm_and
aload3 [load ratio3] l3 divm_and
akeep0 [hold c0_n] k0 divm_and
akeep1 [hold d1] k1 divm_and
akeep2 [hold d2] k2 divm_and
akeep3 [hold d3] k3 divm_and
anext0 [l0 k0] next0 divm_or
anext1 [l1 k1] next1 divm_or
anext2 [l2 k2] next2 divm_or
anext3 [l3 k3] next3 divm_or

* registered output
aout_reg load clock NULL NULL pulse pulse_n divm_dff
aout pulse out divm_out

.model divm_in adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p)
.model divm_dff d_dff(clk_delay=10p set_delay=10p reset_delay=10p rise_delay=1p fall_delay=1p ic=0)
.model divm_xnor d_xnor(rise_delay=5p fall_delay=5p)
.model divm_xor d_xor(rise_delay=5p fall_delay=5p)
.model divm_nor d_nor(rise_delay=5p fall_delay=5p)
.model divm_and d_and(rise_delay=5p fall_delay=5p)
.model divm_or d_or(rise_delay=5p fall_delay=5p)
.model divm_inv d_inverter(rise_delay=5p fall_delay=5p)
.model divm_out d_buffer(rise_delay={delay} fall_delay={delay})
.ends

* PFD behind matched input delays, with the reset overlap fitted to the cell
.subckt pfd_model ref div up dn delay=2n reset=250p
aref_delay ref ref_late pfdm_delay
adiv_delay div div_late pfdm_delay
ahigh high pfdm_high
aup high ref_late NULL reset up up_n pfdm_dff
adn high div_late NULL reset dn dn_n pfdm_dff
areset [up dn] reset pfdm_reset
.model pfdm_delay d_buffer(rise_delay={delay} fall_delay={delay})
.model pfdm_high d_pullup
.model pfdm_dff d_dff(clk_delay=10p set_delay=10p reset_delay=10p rise_delay=1p fall_delay=1p ic=0)
.model pfdm_reset d_and(rise_delay={reset} fall_delay=10p)
.ends

* TDC front end and line. In compensation mode the front end measures the high phase on the
* reference as it comes (ref_early) and the low phase on its own delayed copy (ref_late), and
* phase selects between them by level. The line is a ramp of one volt a step, and its 28 taps
* are compared with whole volts. The step is (step_zero + step_code x pvt_cap) x the coarse
* factor, slowed by a bias that is not yet up.
.subckt tdc_model vss bias up dn ref comp phase pvt5 pvt4 pvt3 pvt2 pvt1 pvt0 coarse1 coarse0
+ q27 q26 q25 q24 q23 q22 q21 q20 q19 q18 q17 q16 q15 q14 q13 q12 q11 q10 q9 q8 q7 q6 q5 q4 q3 q2 q1
+ q0 sign
+ step_zero=140p step_code=1.87p coarse0_factor=1 coarse1_factor=1 coarse2_factor=1 coarse3_factor=1
+ early=50p late=2.8n offset=0

* start and stop: up or dn and up and dn, or the reference's high phase (phase low) or low phase
aearly ref ref_early tdcm_early
alate ref ref_late tdcm_late
aearly_n ref_early ref_early_n tdcm_inv
alate_n ref_late ref_late_n tdcm_inv
* Each select and its inverse change on the same event, so the muxes pass no glitch when phase
* or comp moves. A stop glitch would clock the sense flops on an empty ramp.
aphase_d phase phase_d tdcm_buffer
aphase_n phase phase_n tdcm_inv
acomp_d comp comp_d tdcm_buffer
anormal comp normal tdcm_inv
ahigh_start [phase_n ref_early] high_start tdcm_and
alow_start [phase_d ref_late_n] low_start tdcm_and
aref_phase [high_start low_start] comp_start tdcm_or
ahigh_stop [phase_n ref_early_n] high_stop tdcm_and
alow_stop [phase_d ref_late] low_stop tdcm_and
aref_stop [high_stop low_stop] comp_stop tdcm_or
aany [up dn] normal_start tdcm_or
aboth [up dn] normal_stop tdcm_and
astart_comp [comp_d comp_start] start_comp tdcm_and
astart_normal [normal normal_start] start_normal tdcm_and
astart [start_comp start_normal] start tdcm_or
astop_comp [comp_d comp_stop] stop_comp tdcm_and
astop_normal [normal normal_stop] stop_normal tdcm_and
astop [stop_comp stop_normal] stop tdcm_or

* The ramp is held 150 ps past the fall of start, because in compensation mode stop rises on
* the same edge and the flops must sample the ramp before it resets.
arun start run tdcm_hold
arun_bridge [run] [run_analog] tdcm_level
acode [pvt5 pvt4 pvt3 pvt2 pvt1 pvt0 coarse1 coarse0] [a_pvt5 a_pvt4 a_pvt3 a_pvt2 a_pvt1 a_pvt0 a_coarse1 a_coarse0]
+ tdcm_level
bstep step vss v='((step_zero + step_code * (32 * v(a_pvt5) + 16 * v(a_pvt4) + 8 * v(a_pvt3) + 4 * v(a_pvt2)
+ + 2 * v(a_pvt1) + v(a_pvt0))) * (v(a_coarse1) > 0.5 ? (v(a_coarse0) > 0.5 ? coarse3_factor : coarse2_factor)
+ : (v(a_coarse0) > 0.5 ? coarse1_factor : coarse0_factor))) * 1e12'
cramp ramp vss 1p
* In normal mode the ramp rests at minus the line's offset in taps, so a word reads
* (|error| - offset) / step. The offset is measured in normal mode only.
anormal_bridge [normal] [normal_analog] tdcm_level
bramp vss ramp i='v(run_analog) * max(v(bias, vss), 0.01) / v(step)
+ - (1 - v(run_analog)) * (v(ramp, vss) + v(normal_analog) * offset * 1e12 / v(step)) / 50'

* taps and sense flops
btap0 tap0 vss v='v(ramp, vss) > 1 ? 1 : 0'
btap1 tap1 vss v='v(ramp, vss) > 2 ? 1 : 0'
btap2 tap2 vss v='v(ramp, vss) > 3 ? 1 : 0'
btap3 tap3 vss v='v(ramp, vss) > 4 ? 1 : 0'
btap4 tap4 vss v='v(ramp, vss) > 5 ? 1 : 0'
btap5 tap5 vss v='v(ramp, vss) > 6 ? 1 : 0'
btap6 tap6 vss v='v(ramp, vss) > 7 ? 1 : 0'
btap7 tap7 vss v='v(ramp, vss) > 8 ? 1 : 0'
btap8 tap8 vss v='v(ramp, vss) > 9 ? 1 : 0'
btap9 tap9 vss v='v(ramp, vss) > 10 ? 1 : 0'
btap10 tap10 vss v='v(ramp, vss) > 11 ? 1 : 0'
btap11 tap11 vss v='v(ramp, vss) > 12 ? 1 : 0'
btap12 tap12 vss v='v(ramp, vss) > 13 ? 1 : 0'
btap13 tap13 vss v='v(ramp, vss) > 14 ? 1 : 0'
btap14 tap14 vss v='v(ramp, vss) > 15 ? 1 : 0'
btap15 tap15 vss v='v(ramp, vss) > 16 ? 1 : 0'
btap16 tap16 vss v='v(ramp, vss) > 17 ? 1 : 0'
btap17 tap17 vss v='v(ramp, vss) > 18 ? 1 : 0'
btap18 tap18 vss v='v(ramp, vss) > 19 ? 1 : 0'
btap19 tap19 vss v='v(ramp, vss) > 20 ? 1 : 0'
btap20 tap20 vss v='v(ramp, vss) > 21 ? 1 : 0'
btap21 tap21 vss v='v(ramp, vss) > 22 ? 1 : 0'
btap22 tap22 vss v='v(ramp, vss) > 23 ? 1 : 0'
btap23 tap23 vss v='v(ramp, vss) > 24 ? 1 : 0'
btap24 tap24 vss v='v(ramp, vss) > 25 ? 1 : 0'
btap25 tap25 vss v='v(ramp, vss) > 26 ? 1 : 0'
btap26 tap26 vss v='v(ramp, vss) > 27 ? 1 : 0'
btap27 tap27 vss v='v(ramp, vss) > 28 ? 1 : 0'

ain_taps [tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10 tap11 tap12 tap13 tap14 tap15
+ tap16 tap17 tap18 tap19 tap20 tap21 tap22 tap23 tap24 tap25 tap26 tap27 ]
+ [d_tap0 d_tap1 d_tap2 d_tap3 d_tap4 d_tap5 d_tap6 d_tap7 d_tap8 d_tap9 d_tap10 d_tap11 d_tap12
+ d_tap13 d_tap14 d_tap15 d_tap16 d_tap17 d_tap18 d_tap19 d_tap20 d_tap21 d_tap22 d_tap23 d_tap24
+ d_tap25 d_tap26 d_tap27 ] tdcm_tap

asense0 d_tap0 stop NULL NULL q0 q0_n tdcm_sense
asense1 d_tap1 stop NULL NULL q1 q1_n tdcm_sense
asense2 d_tap2 stop NULL NULL q2 q2_n tdcm_sense
asense3 d_tap3 stop NULL NULL q3 q3_n tdcm_sense
asense4 d_tap4 stop NULL NULL q4 q4_n tdcm_sense
asense5 d_tap5 stop NULL NULL q5 q5_n tdcm_sense
asense6 d_tap6 stop NULL NULL q6 q6_n tdcm_sense
asense7 d_tap7 stop NULL NULL q7 q7_n tdcm_sense
asense8 d_tap8 stop NULL NULL q8 q8_n tdcm_sense
asense9 d_tap9 stop NULL NULL q9 q9_n tdcm_sense
asense10 d_tap10 stop NULL NULL q10 q10_n tdcm_sense
asense11 d_tap11 stop NULL NULL q11 q11_n tdcm_sense
asense12 d_tap12 stop NULL NULL q12 q12_n tdcm_sense
asense13 d_tap13 stop NULL NULL q13 q13_n tdcm_sense
asense14 d_tap14 stop NULL NULL q14 q14_n tdcm_sense
asense15 d_tap15 stop NULL NULL q15 q15_n tdcm_sense
asense16 d_tap16 stop NULL NULL q16 q16_n tdcm_sense
asense17 d_tap17 stop NULL NULL q17 q17_n tdcm_sense
asense18 d_tap18 stop NULL NULL q18 q18_n tdcm_sense
asense19 d_tap19 stop NULL NULL q19 q19_n tdcm_sense
asense20 d_tap20 stop NULL NULL q20 q20_n tdcm_sense
asense21 d_tap21 stop NULL NULL q21 q21_n tdcm_sense
asense22 d_tap22 stop NULL NULL q22 q22_n tdcm_sense
asense23 d_tap23 stop NULL NULL q23 q23_n tdcm_sense
asense24 d_tap24 stop NULL NULL q24 q24_n tdcm_sense
asense25 d_tap25 stop NULL NULL q25 q25_n tdcm_sense
asense26 d_tap26 stop NULL NULL q26 q26_n tdcm_sense
asense27 d_tap27 stop NULL NULL q27 q27_n tdcm_sense

* arbiter: sign high when up leads
asign up dn NULL NULL sign sign_n tdcm_sense

.model tdcm_early d_buffer(rise_delay={early} fall_delay={early})
.model tdcm_late d_buffer(rise_delay={late} fall_delay={late})
.model tdcm_or d_or(rise_delay=10p fall_delay=10p)
.model tdcm_and d_and(rise_delay=10p fall_delay=10p)
.model tdcm_inv d_inverter(rise_delay=10p fall_delay=10p)
.model tdcm_buffer d_buffer(rise_delay=10p fall_delay=10p)
.model tdcm_hold d_buffer(rise_delay=1p fall_delay=150p)
.model tdcm_level dac_bridge(out_low=0 out_high=1 out_undef=0 t_rise=10p t_fall=10p)
.model tdcm_tap adc_bridge(in_low=0.5 in_high=0.5 rise_delay=1p fall_delay=1p)
.model tdcm_sense d_dff(clk_delay=30p set_delay=30p reset_delay=30p rise_delay=1p fall_delay=1p ic=0)
.ends

* bias: the starving currents as a share of their settled value, first order from en
.subckt bias_model vss en bias tau=0.2u
aen [en] [en_analog] biasm_level
rbias en_analog bias {tau / 1n}
cbias bias vss 1n
.model biasm_level dac_bridge(out_low=0 out_high=1 out_undef=0 t_rise=1n t_fall=1n)
.ends

* regulator: vreg_dc, first order from en and the bias, plus the supply's share that passes at
* 1 MHz, behind a low output resistance into its output capacitor
.subckt ldo_model vdd vss en bias vreg tau=0.4u vreg_dc=1.5 vdd_dc=1.8 passing=0.02
aen [en] [en_analog] ldom_level
btarget target vss v='v(en_analog) * min(max(v(bias, vss), 0), 1) * vreg_dc'
rfilter target filtered {tau / 1n}
cfilter filtered vss 1n
bbuffer inner vss v='v(filtered, vss) + v(en_analog) * passing * (v(vdd, vss) - vdd_dc)'
rout inner vreg 2
creg vreg vss 100p
.model ldom_level dac_bridge(out_low=0 out_high=1 out_undef=0 t_rise=1n t_fall=1n)
.ends
