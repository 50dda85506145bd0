DCO alone at its fastest codes, loaded by the divider and the bypass switch
.include $ROOT/netlist/drivers.spice
.include $ROOT/build/schematic/bias.spice
.include $ROOT/build/schematic/ldo.spice
.include $ROOT/build/schematic/div23_cell.spice

* supply, bias and regulator as in the IP, fast_start low
vsupply vdd 0 {vdd}
vbias_en_source bias_en_source 0 {vdd}
xbias_en bias_en_source bias_en vdd 0 logic_drv
vfast_start_source fast_start_source 0 0
xfast_start fast_start_source fast_start vdd 0 logic_drv
xbias vdd 0 bias_en ibias_ldo ibias_dco ibias_tdc bias
xldo vdd 0 bias_en fast_start ibias_ldo vreg ldo
xtdc_reference ibias_tdc ibias_tdc 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* range 7, band 15 and fine 255, with a 0.5 ns low pulse on en to start the ring
ven_source en_source 0 pwl(0 {vdd} 1n {vdd} 1.05n 0 1.5n 0 1.55n {vdd})
xen en_source en vdd 0 logic_drv
vcode_source code_source 0 {vdd}
xcode code_source code vdd 0 logic_drv

xdco vreg vdd 0 en fast_start ibias_dco code code code code code code code
+ code code code code code code code code out dco

* loads on the output
vdivider_controls divider_controls_source 0 0
xdivider_controls divider_controls_source divider_controls vdd 0 logic_drv
xdivider vdd 0 out divider_controls divider_controls divider_clk divider_mod div23_cell
xdivider_clk_load divider_clk 0 logic_load
xdivider_mod_load divider_mod 0 logic_load
xswitch_input_p switch_dco_b out vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xswitch_input_n switch_dco_b out 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xswitch_clock_p switch_dco_clock switch_dco_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xswitch_clock_n switch_dco_clock switch_dco_b 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Cswitch_clock switch_dco_clock 0 8f
* about 60 um of metal from the DCO to the divider and the switch
Cw_out out 0 10f

.csparam vdd_nominal = {vdd}
.options klu method=trap
.control
set num_threads=1
save v(out) v(vreg)
tran 20p 600n

* The regulator takes up to half a microsecond to recover from the start-up load step
* (ss, -40 C), so two windows of 20 periods are compared, the later one is reported, and
* a drift of over 0.5% between them gives no figure.
let half = vdd_nominal / 2
let early_first = -1
let early_last = -1
let late_first = -1
let late_last = -1
meas tran early_first when v(out)=$&half rise=1 td=450n
meas tran early_last when v(out)=$&half rise=21 td=450n
meas tran late_first when v(out)=$&half rise=1 td=530n
meas tran late_last when v(out)=$&half rise=21 td=530n
let failed = 0
if late_first < 530n - 5e-12
  let failed = 1
end
if late_last <= late_first
  let failed = 1
end
if early_last <= early_first
  let failed = 1
end
if failed > 0
  echo stop: fewer than 21 rises in one of the windows after 450 and 530 ns
else
  let fmax = 20e-9 / (late_last - late_first)
  let fearly = 20e-9 / (early_last - early_first)
  let drift_pct = 100 * (fmax - fearly) / fmax
  let vreg_v = 0
  meas tran vreg_v avg v(vreg) from=$&late_first to=$&late_last
  if abs(drift_pct) > 0.5
    echo stop: the frequency still moved $&drift_pct % between the windows after 450 and 530 ns
  else
    echo fmax_ghz = $&fmax
    echo fmax_drift_pct = $&drift_pct
    echo vreg_v = $&vreg_v
  end
end
.endc
.end
