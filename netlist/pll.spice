* caddis-clock top level: analog blocks and the logic through d_cosim
*
* The deck defines the d_cosim model caddis_logic_model (the Verilated logic) and the
* block subcircuits: the leaf cells, netlist/divider.spice, netlist/tdc.spice and
* netlist/drivers.spice. Digital vectors are listed most significant bit first.

.subckt caddis_pll vdd vss ref_clk supply_good bypass clk_out lock cal_fail

* logic inputs: standard-cell input loads, then the bridges
xld_bypass bypass vss logic_load
xld_ref ref_clk vss logic_load
xld_div div vss logic_load
xld_sign sign vss logic_load
xld_q27 q27 vss logic_load
xld_q26 q26 vss logic_load
xld_q25 q25 vss logic_load
xld_q24 q24 vss logic_load
xld_q23 q23 vss logic_load
xld_q22 q22 vss logic_load
xld_q21 q21 vss logic_load
xld_q20 q20 vss logic_load
xld_q19 q19 vss logic_load
xld_q18 q18 vss logic_load
xld_q17 q17 vss logic_load
xld_q16 q16 vss logic_load
xld_q15 q15 vss logic_load
xld_q14 q14 vss logic_load
xld_q13 q13 vss logic_load
xld_q12 q12 vss logic_load
xld_q11 q11 vss logic_load
xld_q10 q10 vss logic_load
xld_q9 q9 vss logic_load
xld_q8 q8 vss logic_load
xld_q7 q7 vss logic_load
xld_q6 q6 vss logic_load
xld_q5 q5 vss logic_load
xld_q4 q4 vss logic_load
xld_q3 q3 vss logic_load
xld_q2 q2 vss logic_load
xld_q1 q1 vss logic_load
xld_q0 q0 vss logic_load

* adc_bridge samples a clock with up to one time step of jitter, so the deck keeps the step small
ain [div bypass ref_clk supply_good sign q27 q26 q25 q24 q23 q22 q21 q20 q19 q18 q17 q16 q15 q14 q13
+ q12 q11 q10 q9 q8 q7 q6 q5 q4 q3 q2 q1 q0]
+ [d_div d_bypass d_ref d_rst_n d_sign d_q27 d_q26 d_q25 d_q24 d_q23 d_q22 d_q21 d_q20 d_q19 d_q18
+ d_q17 d_q16 d_q15 d_q14 d_q13 d_q12 d_q11 d_q10 d_q9 d_q8 d_q7 d_q6 d_q5 d_q4 d_q3 d_q2 d_q1 d_q0] caddis_logic_in

* the logic, through d_cosim
alogic [d_div d_bypass d_ref d_rst_n d_sign d_q27 d_q26 d_q25 d_q24 d_q23 d_q22 d_q21 d_q20 d_q19
+ d_q18 d_q17 d_q16 d_q15 d_q14 d_q13 d_q12 d_q11 d_q10 d_q9 d_q8 d_q7 d_q6 d_q5 d_q4 d_q3 d_q2 d_q1
+ d_q0]
+ [d_range2 d_range1 d_range0 d_coarse1 d_coarse0 d_lol d_lor d_ratio3 d_ratio2 d_ratio1 d_ratio0
+ d_fine7 d_fine6 d_fine5 d_fine4 d_fine3 d_fine2 d_fine1 d_fine0 d_band3 d_band2 d_band1 d_band0
+ d_pvt5 d_pvt4 d_pvt3 d_pvt2 d_pvt1 d_pvt0 d_comp d_phase d_en_bias d_en_ldo d_fast_start d_en_dco
+ d_lock d_cal_fail d_sel d_force_ref] caddis_logic_model

* output bridges (split by polarity in the runner), then the standard-cell output stages
aout [d_range2 d_range1 d_range0 d_coarse1 d_coarse0 d_lol d_lor d_ratio3 d_ratio2 d_ratio1 d_ratio0
+ d_fine7 d_fine6 d_fine5 d_fine4 d_fine3 d_fine2 d_fine1 d_fine0 d_band3 d_band2 d_band1 d_band0
+ d_pvt5 d_pvt4 d_pvt3 d_pvt2 d_pvt1 d_pvt0 d_comp d_phase d_en_bias d_en_ldo d_fast_start d_en_dco
+ d_lock d_cal_fail d_sel d_force_ref]
+ [b_range2 b_range1 b_range0 b_coarse1 b_coarse0 b_lol b_lor b_ratio3 b_ratio2 b_ratio1 b_ratio0
+ b_fine7 b_fine6 b_fine5 b_fine4 b_fine3 b_fine2 b_fine1 b_fine0 b_band3 b_band2 b_band1 b_band0
+ b_pvt5 b_pvt4 b_pvt3 b_pvt2 b_pvt1 b_pvt0 b_comp b_phase b_en_bias b_en_ldo b_fast_start b_en_dco
+ b_lock b_cal_fail b_sel b_force_ref] caddis_logic_out

xdr_range2 b_range2 range2 vdd vss logic_out_stage
xdr_range1 b_range1 range1 vdd vss logic_out_stage
xdr_range0 b_range0 range0 vdd vss logic_out_stage
xdr_coarse1 b_coarse1 tdc_coarse1 vdd vss logic_out_stage
xdr_coarse0 b_coarse0 tdc_coarse0 vdd vss logic_out_stage
xdr_lol b_lol lol vdd vss logic_out_stage
xdr_lor b_lor lor vdd vss logic_out_stage
xdr_ratio3 b_ratio3 ratio3 vdd vss logic_out_stage
xdr_ratio2 b_ratio2 ratio2 vdd vss logic_out_stage
xdr_ratio1 b_ratio1 ratio1 vdd vss logic_out_stage
xdr_ratio0 b_ratio0 ratio0 vdd vss logic_out_stage
xdr_fine7 b_fine7 fine7 vdd vss logic_out_stage
xdr_fine6 b_fine6 fine6 vdd vss logic_out_stage
xdr_fine5 b_fine5 fine5 vdd vss logic_out_stage
xdr_fine4 b_fine4 fine4 vdd vss logic_out_stage
xdr_fine3 b_fine3 fine3 vdd vss logic_out_stage
xdr_fine2 b_fine2 fine2 vdd vss logic_out_stage
xdr_fine1 b_fine1 fine1 vdd vss logic_out_stage
xdr_fine0 b_fine0 fine0 vdd vss logic_out_stage
xdr_band3 b_band3 band3 vdd vss logic_out_stage
xdr_band2 b_band2 band2 vdd vss logic_out_stage
xdr_band1 b_band1 band1 vdd vss logic_out_stage
xdr_band0 b_band0 band0 vdd vss logic_out_stage
xdr_pvt5 b_pvt5 pvt_cap5 vdd vss logic_out_stage
xdr_pvt4 b_pvt4 pvt_cap4 vdd vss logic_out_stage
xdr_pvt3 b_pvt3 pvt_cap3 vdd vss logic_out_stage
xdr_pvt2 b_pvt2 pvt_cap2 vdd vss logic_out_stage
xdr_pvt1 b_pvt1 pvt_cap1 vdd vss logic_out_stage
xdr_pvt0 b_pvt0 pvt_cap0 vdd vss logic_out_stage
xdr_comp b_comp comp vdd vss logic_out_stage
xdr_phase b_phase phase vdd vss logic_out_stage
xdr_en_bias b_en_bias en_bias vdd vss logic_out_stage
xdr_en_ldo b_en_ldo en_ldo vdd vss logic_out_stage
xdr_fast_start b_fast_start fast_start vdd vss logic_out_stage
xdr_en_dco b_en_dco en_dco vdd vss logic_out_stage
xdr_lock b_lock lock vdd vss logic_out_stage
xdr_cal_fail b_cal_fail cal_fail vdd vss logic_out_stage
xdr_sel b_sel sel vdd vss logic_out_stage
xdr_force_ref b_force_ref force_ref vdd vss logic_out_stage

* bias and regulator
xbias vdd vss en_bias ibias_ldo ibias_dco ibias_tdc bias
xldo vdd vss en_ldo fast_start ibias_ldo vreg ldo

* oscillator and divider
xdco vreg vdd vss en_dco fast_start ibias_dco range2 range1 range0 band3 band2 band1 band0 fine7 fine6 fine5 fine4 fine3 fine2 fine1 fine0
+ dco_out dco
* dco_out runs about 60 um of met2 to the divider and the switch (0.17 fF/um)
cw_dco_out dco_out vss 10f
xdivider vdd vss dco_out ratio3 ratio2 ratio1 ratio0 div divider

* phase detector and TDC
xpfd vdd vss ref_clk div up dn pfd
xtdc vdd vss ibias_tdc up dn ref_clk comp phase pvt_cap5 pvt_cap4 pvt_cap3 pvt_cap2 pvt_cap1 pvt_cap0
+ tdc_coarse1 tdc_coarse0 q27 q26 q25 q24 q23 q22 q21 q20 q19 q18 q17 q16 q15 q14 q13 q12 q11 q10 q9 q8 q7 q6 q5 q4 q3 q2 q1 q0
+ sign tdc

* output
xswitch vdd vss dco_out ref_clk sel supply_good force_ref lor switch_out clk_switch
xbuffer vdd vss switch_out clk_out clk_buf

* the bridges stand for the logic's own pins, so their thresholds and edges are those of sky130_fd_sc_hd
.model caddis_logic_in adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p)
.model caddis_logic_out dac_bridge(out_low={vdd} out_high=0 out_undef={vdd/2} t_rise=50p t_fall=50p)
.ends
