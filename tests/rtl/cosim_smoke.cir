caddis_logic through d_cosim and Verilator, smoke test

* The library is built with PRESET=1, RANGE_OVR=5 and COARSE_OVR=2
.model logic_model d_cosim(simulation="./caddis_cosim.so" delay=300p)
.model to_digital adc_bridge(in_low=0.6 in_high=1.2 rise_delay=10p fall_delay=10p)
.model to_analog dac_bridge(out_low=0 out_high=1.8 out_undef=0.9 input_load=1f t_rise=50p t_fall=50p)

* Reference that stops after its edge at 990 ns, a divider output at 100 MHz, a reset pulse
* (the wrapper passes outputs only after a falling reset), and a TDC count of 2 whose sign flips
* every two cycles
vclk_free clk_free 0 pulse(0 1.8 0 50p 50p 4.95n 10n)
bclk clk 0 v = time < 1u ? v(clk_free) : 0
vdiv div_clk 0 pulse(0 1.8 3n 50p 50p 4.95n 10n)
vrst rst_n 0 pwl(0 1.8 1n 1.8 1.05n 0 25n 0 25.05n 1.8)
vsign sign 0 pulse(0 1.8 3n 50p 50p 19.95n 40n)
vlow q_low 0 0
vhigh q_high 0 1.8

ain [div_clk q_low clk rst_n sign q_low q_low q_low q_low q_low q_low q_low q_low q_low q_low q_low
+ q_low q_low q_low q_low q_low q_low q_low q_low q_low q_low q_low q_low q_low q_low q_low q_high
+ q_high]
+ [d_div_clk d_bypass d_clk d_rst_n d_sign d_q27 d_q26 d_q25 d_q24 d_q23 d_q22 d_q21 d_q20 d_q19
+ d_q18 d_q17 d_q16 d_q15 d_q14 d_q13 d_q12 d_q11 d_q10 d_q9 d_q8 d_q7 d_q6 d_q5 d_q4 d_q3 d_q2
+ d_q1 d_q0] to_digital
alogic [d_div_clk d_bypass d_clk d_rst_n d_sign d_q27 d_q26 d_q25 d_q24 d_q23 d_q22 d_q21 d_q20
+ d_q19 d_q18 d_q17 d_q16 d_q15 d_q14 d_q13 d_q12 d_q11 d_q10 d_q9 d_q8 d_q7 d_q6 d_q5 d_q4 d_q3
+ d_q2 d_q1 d_q0]
+ [d_range2 d_range1 d_range0 d_coarse1 d_coarse0 d_lol d_lor
+ d_ratio3 d_ratio2 d_ratio1 d_ratio0 d_fine7 d_fine6 d_fine5 d_fine4 d_fine3 d_fine2
+ d_fine1 d_fine0 d_band3 d_band2 d_band1 d_band0 d_pvt_cap5 d_pvt_cap4 d_pvt_cap3
+ d_pvt_cap2 d_pvt_cap1 d_pvt_cap0 d_comp d_phase d_en_bias d_en_ldo d_fast_start d_en_dco
+ d_lock d_cal_fail d_sel d_force_ref] logic_model
aout [d_range2 d_range1 d_range0 d_coarse1 d_coarse0 d_lol d_lor
+ d_ratio3 d_ratio2 d_ratio1 d_ratio0 d_fine7 d_fine6 d_fine5 d_fine4 d_fine3 d_fine2
+ d_fine1 d_fine0 d_band3 d_band2 d_band1 d_band0 d_pvt_cap5 d_pvt_cap4 d_pvt_cap3
+ d_pvt_cap2 d_pvt_cap1 d_pvt_cap0 d_comp d_phase d_en_bias d_en_ldo d_fast_start d_en_dco
+ d_lock d_cal_fail d_sel d_force_ref]
+ [range2 range1 range0 coarse1 coarse0 lol lor
+ ratio3 ratio2 ratio1 ratio0 fine7 fine6 fine5 fine4 fine3 fine2 fine1 fine0 band3 band2
+ band1 band0 pvt_cap5 pvt_cap4 pvt_cap3 pvt_cap2 pvt_cap1 pvt_cap0 comp phase en_bias
+ en_ldo fast_start en_dco lock cal_fail sel force_ref] to_analog

.control
tran 20p 1.2u
meas tran en_dco_rise when v(en_dco)=0.9 rise=1
meas tran range2_level find v(range2) at=100n
meas tran range1_level find v(range1) at=100n
meas tran range0_level find v(range0) at=100n
meas tran coarse1_level find v(coarse1) at=100n
meas tran coarse0_level find v(coarse0) at=100n
meas tran ratio0_rise_10 when v(ratio0)=0.9 rise=10
meas tran lor_rise when v(lor)=0.9 rise=1
.endc
.end
