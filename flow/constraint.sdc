# caddis_logic timing constraints

# Clocks
create_clock -name reference -period 10.0 [get_ports clk]
create_clock -name divider -period 5.0 [get_ports div_clk]
create_generated_clock -name divider_half -source [get_ports div_clk] -divide_by 2 [get_pins {div_half*/Q}]

set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Ports
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]
set_load 0.02 [all_outputs]

# The TDC word and sign settle 2 to 8 ns after the rising reference edge
set_input_delay -clock reference -max 8.0 [get_ports {q[*] sign}]
set_input_delay -clock reference -min 2.0 [get_ports {q[*] sign}]

# The register port's host launches and samples on the reference too
set_input_delay -clock reference -max 2.0 [get_ports {reg_* bypass}]
set_input_delay -clock reference -min 0.5 [get_ports {reg_* bypass}]
set_output_delay -clock reference -max 2.0 [get_ports {reg_rdata[*]}]
set_output_delay -clock reference -min 0.0 [get_ports {reg_rdata[*]}]

# Codes and enables must settle at the analog blocks by the next rising reference edge, which
# the PFD then delays by 2 ns. The ratio, launched on the falling edge, must also clear the
# divider's load window by 1.5 ns.
set analog_outputs [get_ports {en_bias en_ldo fast_start en_dco comp phase pvt_cap[*] tdc_coarse[*] dco_range[*] band[*] fine[*] cal_fail lock lol lor sel force_ref}]
set_output_delay -clock reference -max 0.0 $analog_outputs
set_output_delay -clock reference -min 0.0 $analog_outputs
set_output_delay -clock reference -max 1.5 [get_ports {ratio[*]}]
set_output_delay -clock reference -min 0.0 [get_ports {ratio[*]}]

# rst_n is asynchronous and reaches only the reset synchronisers
set_false_path -from [get_ports rst_n]

# Crossings at their synchronisers. The Gray counts may change one bit per source edge, so
# their skew is bounded to one divider period and their hold is not checked.
set crossings [get_pins {search.gray_meta*/D reference_watch.sample_meta*/D reference_watch.ack_meta*/D lor_meta*/D}]
set_max_delay 5.0 -ignore_clock_latency -to $crossings
set_false_path -hold -to $crossings

# lor leaves the logic from its detector on the halved divider, and lock is gated by it, so
# whatever reads the two synchronises them
set_max_delay 5.0 -ignore_clock_latency -from [get_clocks divider_half] -to [get_ports {lor lock}]
set_false_path -hold -from [get_clocks divider_half] -to [get_ports {lor lock}]
