* Divider chain, ratios 4 to 15, three div23_cell stages with range extension

.subckt divider vdd vss clk_in ratio3 ratio2 ratio1 ratio0 out

* ratio latches
* The word is taken while mod0 is high. That is the only stretch of the cycle in
* which no cell samples its ratio bit, so a whole word lands between two reads.
xratio3_n ratio3 mod0 ratio3_held vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 ad=0.122 as=0.122 pd=1.42 ps=1.42
xratio3_p ratio3 mod0_b ratio3_held vdd sky130_fd_pr__pfet_01v8 l=0.15 w=0.42 ad=0.122 as=0.122 pd=1.42 ps=1.42
xratio2_n ratio2 mod0 ratio2_held vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 ad=0.122 as=0.122 pd=1.42 ps=1.42
xratio2_p ratio2 mod0_b ratio2_held vdd sky130_fd_pr__pfet_01v8 l=0.15 w=0.42 ad=0.122 as=0.122 pd=1.42 ps=1.42
xratio1_n ratio1 mod0 ratio1_held vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 ad=0.122 as=0.122 pd=1.42 ps=1.42
xratio1_p ratio1 mod0_b ratio1_held vdd sky130_fd_pr__pfet_01v8 l=0.15 w=0.42 ad=0.122 as=0.122 pd=1.42 ps=1.42
xratio0_n ratio0 mod0 ratio0_held vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 ad=0.122 as=0.122 pd=1.42 ps=1.42
xratio0_p ratio0 mod0_b ratio0_held vdd sky130_fd_pr__pfet_01v8 l=0.15 w=0.42 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmod0_inv_p mod0_b mod0 vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=0.84 ad=0.244 as=0.244 pd=2.26 ps=2.26
xmod0_inv_n mod0_b mod0 vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 ad=0.122 as=0.122 pd=1.42 ps=1.42

* cells
xcell0 vdd vss clk_in mod1 ratio0_held clk1 mod0 div23_cell
xcell1 vdd vss clk1 mod2 ratio1_held clk2 mod1 div23_cell
xcell2 vdd vss clk2_gated vdd ratio2_held clk3 mod2 div23_cell

* range extension
* For ratios 4 to 7 the clock of the last cell is held low, so that cell keeps
* the state it had at the load point (clk_out low, mod_out high) and resumes
* in step when ratio3 returns. clk2 is always low while mod0 is high, so the
* gate never cuts or makes a clock pulse.
xgate_nand_pa clk2_gate_b clk2 vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=0.84 ad=0.244 as=0.244 pd=2.26 ps=2.26
xgate_nand_pb clk2_gate_b ratio3_held vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=0.84 ad=0.244 as=0.244 pd=2.26 ps=2.26
xgate_nand_na clk2_gate_b clk2 gate_stack vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.84 ad=0.244 as=0.244 pd=2.26 ps=2.26
xgate_nand_nb gate_stack ratio3_held vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.84 ad=0.244 as=0.244 pd=2.26 ps=2.26
xgate_inv_p clk2_gated clk2_gate_b vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=1.26 ad=0.365 as=0.365 pd=3.1 ps=3.1
xgate_inv_n clk2_gated clk2_gate_b vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.64 ad=0.186 as=0.186 pd=1.86 ps=1.86

* The last cell's mod_out floats while its clock is held low. This keeper holds
* it high then, so cell 1 divides on its own for ratios 4 to 7 however long they
* last, and the chain cannot stall after power-up.
xmod2_keeper mod2 ratio3_held vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=0.42 ad=0.122 as=0.122 pd=1.42 ps=1.42

* clk3 floats as well while the cell is gated, because div_eval is precharged high and the clock
* is low, so neither output device conducts. At ff and 125 C it leaked past mid-rail within 150 ns
* and the cell restarted in the wrong state. This keeper holds it low, the state it had at the load
* point, through its own inverter of ratio3_held. Both are minimum size, because the keeper only has
* to beat leakage and is off before the gated clock returns.
xratio3_inv_p ratio3_held_b ratio3_held vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=0.42 ad=0.122 as=0.122 pd=1.42 ps=1.42
xratio3_inv_n ratio3_held_b ratio3_held vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 ad=0.122 as=0.122 pd=1.42 ps=1.42
xclk3_keeper clk3 ratio3_held_b vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 ad=0.122 as=0.122 pd=1.42 ps=1.42

* output retiming flop, TSPC on clk_in
* The flop samples mod0_b, so out is mod0 one clk_in cycle later and is high
* for one cycle only. A TSPC output that stays high across a clock edge dips
* while the precharged node discharges, and on out that dip reads as an edge.
xret_p1 ret_pstack mod0_b vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xret_p2 ret_pre clk_in ret_pstack vdd sky130_fd_pr__pfet_01v8 l=0.15 w=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xret_n1 ret_pre mod0_b vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.42 ad=0.122 as=0.122 pd=1.42 ps=1.42
xret_p3 ret_eval clk_in vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=0.84 ad=0.244 as=0.244 pd=2.26 ps=2.26
xret_n2 ret_eval ret_pre ret_eval_tail vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.84 ad=0.244 as=0.244 pd=2.26 ps=2.26
xret_n3 ret_eval_tail clk_in vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=0.84 ad=0.244 as=0.244 pd=2.26 ps=2.26
xret_p4 out ret_eval vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 w=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xret_n4 out clk_in ret_out_tail vss sky130_fd_pr__nfet_01v8 l=0.15 w=1.26 ad=0.365 as=0.365 pd=3.1 ps=3.1
xret_n5 ret_out_tail ret_eval vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=1.26 ad=0.365 as=0.365 pd=3.1 ps=3.1

* wire loads
* Estimates for a compact row of cells in met1 at about 0.15 fF/um: 1 fF for each
* short clock or modulus hop (about 7 um), 2 fF for clk_in and mod0, which run along
* the latches and the flop, 0.5 fF for gate nets inside a group, 0.2 fF for stack nodes.
cw_clk_in clk_in vss 2f
cw_clk1 clk1 vss 1f
cw_clk2 clk2 vss 1f
cw_clk2_gated clk2_gated vss 1f
cw_mod0 mod0 vss 2f
cw_mod1 mod1 vss 1f
cw_mod2 mod2 vss 1f
cw_mod0_b mod0_b vss 1f
cw_ratio3_held ratio3_held vss 0.5f
cw_ratio2_held ratio2_held vss 0.5f
cw_ratio1_held ratio1_held vss 0.5f
cw_ratio0_held ratio0_held vss 0.5f
cw_clk2_gate_b clk2_gate_b vss 0.5f
cw_ratio3_held_b ratio3_held_b vss 0.5f
cw_gate_stack gate_stack vss 0.2f
cw_ret_pstack ret_pstack vss 0.2f
cw_ret_pre ret_pre vss 0.5f
cw_ret_eval ret_eval vss 0.5f
cw_ret_eval_tail ret_eval_tail vss 0.2f
cw_ret_out_tail ret_out_tail vss 0.2f
cw_out out vss 1f
.ends
