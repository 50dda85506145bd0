bias bench: supply current, start-up settling and output currents
.include $ROOT/netlist/drivers.spice

* supply, with a meter on the cell's own pin
vsupply vdd 0 {vdd}
vground vss 0 0
vmeter vdd vdd_bias 0

* enable from logic, rising at 100 ns
ven_source en_in vss pwl(0 0 100n 0 110n {vdd})
xen_driver en_in en vdd vss logic_drv

xbias vdd_bias vss en ibias_ldo ibias_dco ibias_tdc bias

* consumer mirror references, each behind a current meter
vmeter_ldo ibias_ldo load_ldo 0
vmeter_dco ibias_dco load_dco 0
vmeter_tdc ibias_tdc load_tdc 0
xload_ldo load_ldo load_ldo vss vss sky130_fd_pr__nfet_01v8 l=1 w=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xload_dco load_dco load_dco vss vss sky130_fd_pr__nfet_01v8 l=1 w=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xload_tdc load_tdc load_tdc vss vss sky130_fd_pr__nfet_01v8 l=1 w=2 ad=0.58 as=0.58 pd=4.58 ps=4.58

.options method=trap
.control
tran 1n 4u

let supply_ua = i(vmeter) * 1e6
let ldo_ua = i(vmeter_ldo) * 1e6
let dco_ua = i(vmeter_dco) * 1e6
let tdc_ua = i(vmeter_tdc) * 1e6

* Every figure starts negative, so a measure that fails leaves a failing value.
let current = -1
let current_off = -1
let ldo_final = -1
let dco_final = -1
let tdc_final = -1
let enable_time = -1
let settle_ldo = -1
let settle_dco = -1
let settle_tdc = -1

* settled values
meas tran current avg supply_ua from=3.5u to=4u
meas tran current_off avg supply_ua from=50n to=90n
meas tran ldo_final avg ldo_ua from=3.5u to=4u
meas tran dco_final avg dco_ua from=3.5u to=4u
meas tran tdc_final avg tdc_ua from=3.5u to=4u

* last exit from the 1% band after en
meas tran enable_time when v(en)={vdd/2} rise=1
let error_ldo = abs(ldo_ua / ldo_final - 1)
let error_dco = abs(dco_ua / dco_final - 1)
let error_tdc = abs(tdc_ua / tdc_final - 1)
meas tran settle_ldo when error_ldo=0.01 cross=last
meas tran settle_dco when error_dco=0.01 cross=last
meas tran settle_tdc when error_tdc=0.01 cross=last

let settle = settle_ldo
if settle_dco > settle
  let settle = settle_dco
end
if settle_tdc > settle
  let settle = settle_tdc
end
let settle_us = (settle - enable_time) * 1e6
if settle_ldo < 0 or settle_dco < 0 or settle_tdc < 0 or enable_time < 0
  let settle_us = -1
end

echo "current_ua = $&current"
echo "current_off_ua = $&current_off"
echo "settle_us = $&settle_us"
echo "ibias_ldo_ua = $&ldo_final"
echo "ibias_dco_ua = $&dco_final"
echo "ibias_tdc_ua = $&tdc_final"
.endc
.end
