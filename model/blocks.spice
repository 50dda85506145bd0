* Behavioural blocks for the loop model, with the transistor cells' ports
*
* Each stands in for one cell or level while the loop is brought up and for the model's
* corner runs. The run folder holds dco_phase.osdi.

* DCO: the model's phase-integrating ring of model/dco_phase.va with the tuning law and the fine
* bits' weights fitted at the corner. The runs hold one range code, so one range factor serves every code. The ring
* draws its current from vreg in proportion to its frequency, and its vreg term stays off (see
* caddis/loop.py, presets_for).
.subckt dco_bhv vreg vdd vss en fast_start ibias range2 range1 range0 band3 band2 band1 band0 fine7 fine6 fine5 fine4 fine3 fine2 fine1 fine0 out
+ t_base=1.8e-9 t_band=-68e-12 t_fine0=-0.93e-12 t_fine1=-1.86e-12 t_fine2=-3.72e-12 t_fine3=-7.44e-12
+ t_fine4=-14.88e-12 t_fine5=-29.76e-12 t_fine6=-59.52e-12 t_fine7=-119.04e-12
+ range_factor=1 k_vreg=0 vreg_ref=1.5 i_per_hz=1.4e-12 f_edge=0.75e9
rbias ibias vss 100k
vrun run vss 1
* The ring starts 0.5 ns in, because a ring running at the operating point would put its phase
* node, which only a tiny leak holds at DC, near 1e21 V.
bstart started vss v='v(en, vss) * min(max((time - 0.5n) / 0.1n, 0), 1)'
nring vreg vss started run range2 range1 range0 band3 band2 band1 band0 fine7 fine6 fine5 fine4 fine3 fine2 fine1 fine0 out dco_ring_bhv
.model dco_ring_bhv dco_phase (t_base={t_base} t_band={t_band} t_fine0={t_fine0} t_fine1={t_fine1}
+ t_fine2={t_fine2} t_fine3={t_fine3} t_fine4={t_fine4} t_fine5={t_fine5} t_fine6={t_fine6} t_fine7={t_fine7}
+ range_factor0={range_factor} range_factor1={range_factor} range_factor2={range_factor} range_factor3={range_factor}
+ range_factor4={range_factor} range_factor5={range_factor} range_factor6={range_factor} range_factor7={range_factor}
+ k_vreg={k_vreg} vreg_ref={vreg_ref} i_per_hz={i_per_hz} f_edge={f_edge} vdd={vdd})
.ends

* divider: a 4-bit down counter of XSPICE gates that loads the ratio when it reaches 1,
* with a registered terminal count as its output (one input cycle wide, like the chain's)
.subckt divider_bhv vdd vss clk_in ratio3 ratio2 ratio1 ratio0 out
+ mid_cycle=0
ain [clk_in ratio3 ratio2 ratio1 ratio0] [clock r3 r2 r1 r0] divb_in

* count and its decrement
ac0 next0 clock NULL NULL c0 c0_n divb_dff
ac1 next1 clock NULL NULL c1 c1_n divb_dff
ac2 next2 clock NULL NULL c2 c2_n divb_dff
ac3 next3 clock NULL NULL c3 c3_n divb_dff_c3
ad1 [c1 c0] d1 divb_xnor
az01 [c1 c0] z01 divb_nor
ad2 [c2 z01] d2 divb_xor
az012 [c2 c1 c0] z012 divb_nor
ad3 [c3 z012] d3 divb_xor

* load at a count of 1 (or 0, after power-up)
atc [c3 c2 c1] load divb_nor
ahold load hold divb_inv
aload0 [load r0] l0 divb_and
aload1 [load r1] l1 divb_and
aload2 [load r2] l2 divb_and
aload3 [load r3] l3 divb_and
akeep0 [hold c0_n] k0 divb_and
akeep1 [hold d1] k1 divb_and
akeep2 [hold d2] k2 divb_and
akeep3 [hold d3] k3 divb_and
anext0 [l0 k0] next0 divb_or
anext1 [l1 k1] next1 divb_or
anext2 [l2 k2] next2 divb_or
anext3 [l3 k3] next3 divb_or

* registered output
aout_reg load clock NULL NULL pulse pulse_n divb_dff
aout [pulse] [out] divb_out

.model divb_in adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p)
.model divb_dff d_dff(clk_delay=20p set_delay=20p reset_delay=20p rise_delay=1p fall_delay=1p ic=0)
* mid_cycle=1 starts the count at 8, as a divider restarted in the middle of its cycle, so
* that the first output edge comes eight input cycles in
.model divb_dff_c3 d_dff(clk_delay=20p set_delay=20p reset_delay=20p rise_delay=1p fall_delay=1p ic={mid_cycle})
.model divb_xnor d_xnor(rise_delay=10p fall_delay=10p)
.model divb_xor d_xor(rise_delay=10p fall_delay=10p)
.model divb_nor d_nor(rise_delay=10p fall_delay=10p)
.model divb_and d_and(rise_delay=10p fall_delay=10p)
.model divb_or d_or(rise_delay=10p fall_delay=10p)
.model divb_inv d_inverter(rise_delay=10p fall_delay=10p)
.model divb_out dac_bridge(out_low=0 out_high={vdd} t_rise=30p t_fall=30p)
.ends

* PFD and TDC: the loop model's own blocks of model/loop_model.spice behind bridges. The TDC
* holds the trimmed step at every PVT_CAP and coarse code, as the runs start trimmed.
.subckt pfd_bhv vdd vss ref div up dn
ain [ref div] [d_ref d_div] pfdb_in
xmodel d_ref d_div d_up d_dn pfd_model
aout [d_up d_dn] [up dn] pfdb_out
.model pfdb_in adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p)
.model pfdb_out dac_bridge(out_low=0 out_high={vdd} t_rise=20p t_fall=20p)
.ends

.subckt tdc_bhv vdd vss ibias up dn ref comp phase pvt_cap5 pvt_cap4 pvt_cap3 pvt_cap2 pvt_cap1 pvt_cap0
+ tdc_coarse1 tdc_coarse0 q27 q26 q25 q24 q23 q22 q21 q20 q19 q18 q17 q16 q15 q14 q13 q12 q11 q10 q9 q8 q7 q6 q5 q4 q3 q2 q1 q0 sign
+ step=196p offset=0
rbias ibias vss 100k
vsettled settled vss 1
ain [up dn ref comp phase pvt_cap5 pvt_cap4 pvt_cap3 pvt_cap2 pvt_cap1 pvt_cap0 tdc_coarse1 tdc_coarse0]
+ [d_up d_dn d_ref d_comp d_phase d_pvt5 d_pvt4 d_pvt3 d_pvt2 d_pvt1 d_pvt0 d_coarse1 d_coarse0] tdcb_in
xmodel vss settled d_up d_dn d_ref d_comp d_phase d_pvt5 d_pvt4 d_pvt3 d_pvt2 d_pvt1 d_pvt0 d_coarse1 d_coarse0
+ d_q27 d_q26 d_q25 d_q24 d_q23 d_q22 d_q21 d_q20 d_q19 d_q18 d_q17 d_q16 d_q15 d_q14 d_q13 d_q12 d_q11 d_q10 d_q9 d_q8 d_q7 d_q6 d_q5 d_q4 d_q3 d_q2 d_q1 d_q0 d_sign tdc_model step_zero={step} step_code=0 offset={offset}
aout [d_sign d_q27 d_q26 d_q25 d_q24 d_q23 d_q22 d_q21 d_q20 d_q19 d_q18 d_q17 d_q16 d_q15 d_q14 d_q13 d_q12 d_q11 d_q10 d_q9 d_q8 d_q7 d_q6 d_q5 d_q4 d_q3 d_q2 d_q1 d_q0]
+ [sign q27 q26 q25 q24 q23 q22 q21 q20 q19 q18 q17 q16 q15 q14 q13 q12 q11 q10 q9 q8 q7 q6 q5 q4 q3 q2 q1 q0] tdcb_out
.model tdcb_in adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p)
.model tdcb_out dac_bridge(out_low=0 out_high={vdd} t_rise=20p t_fall=20p)
.ends

* bias: three currents once enabled
.subckt bias_bhv vdd vss en ibias_ldo ibias_dco ibias_tdc
bldo vdd ibias_ldo i='5u * (v(en, vss) > v(vdd, vss) / 2)'
bdco vdd ibias_dco i='10u * (v(en, vss) > v(vdd, vss) / 2)'
btdc vdd ibias_tdc i='10u * (v(en, vss) > v(vdd, vss) / 2)'
.ends

* regulator: 5/6 of the supply behind a small output resistance
.subckt ldo_bhv vdd vss en fast_start ibias vreg
rbias ibias vss 100k
ereg internal vss vol='v(vdd, vss) * 5 / 6 * (v(en, vss) > v(vdd, vss) / 2)'
rout internal vreg 2
creg vreg vss 100p
.ends

* clock switch and output buffer as plain selectors
.subckt clk_switch_bhv vdd vss dco ref sel rst_n force_ref lor out
bout out vss v='(v(sel, vss) > v(vdd, vss) / 2 || v(lor, vss) > v(vdd, vss) / 2) && v(rst_n, vss) > v(vdd, vss) / 2 && v(force_ref, vss) < v(vdd, vss) / 2 ? v(dco, vss) : v(ref, vss)'
.ends

.subckt clk_buf_bhv vdd vss in out
ain [in] [d_in] bufb_in
aout [d_in] [out] bufb_out
.model bufb_in adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=60p fall_delay=60p)
.model bufb_out dac_bridge(out_low=0 out_high={vdd} t_rise=80p t_fall=80p)
.ends
