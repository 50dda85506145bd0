ldo bench: regulation, quiescent current, loop gain, supply rejection and start-up
.include $ROOT/netlist/drivers.spice
.param iload=3m

* supply, with a meter on the regulator's own pin
vsupply vdd 0 dc {vdd} ac 0
vground vss 0 0
vmeter vdd vdd_ldo 0

* Control bits carry a DC value for the AC runs (both enabled, fast start off)
* and a PWL for the transient: bias at 100 ns, regulator at 1.2 us, fast start for 1 us.
vbias_en_source bias_en_in vss dc {vdd} pwl(0 0 100n 0 110n {vdd})
ven_source en_in vss dc {vdd} pwl(0 0 1.2u 0 1.21u {vdd})
vfast_source fast_in vss dc 0 pwl(0 0 1.2u 0 1.21u {vdd} 2.2u {vdd} 2.21u 0)
xbias_en_driver bias_en_in bias_en vdd vss logic_drv
xen_driver en_in en vdd vss logic_drv
xfast_driver fast_in fast_start vdd vss logic_drv

xbias vdd vss bias_en ibias_ldo ibias_dco ibias_tdc bias
xldo vdd_ldo vss en fast_start ibias_ldo vreg ldo

* unused bias outputs end in their consumers' mirror references
xload_dco ibias_dco ibias_dco vss vss sky130_fd_pr__nfet_01v8 l=1 w=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xload_tdc ibias_tdc ibias_tdc vss vss sky130_fd_pr__nfet_01v8 l=1 w=2 ad=0.58 as=0.58 pd=4.58 ps=4.58

* Load: a constant iload above 0.2 V. It folds back to zero below that
* so that it cannot drag vreg negative while the regulator is off.
vmeter_load vreg load 0
bload load vss i = {iload} * min(1, max(v(load), 0) / 0.2)

* AC current across Rprobe is a series voltage into the OTA input, which draws no current
iprobe xldo.feedback xldo.feedback_gate dc 0 ac 1u

.options method=trap
.control
* every figure starts failing, so a measure that does not run shows
let vreg_final = -1
let supply = -1
let load_current = 1
let supply_off = -1
let supply_voltage = -1
let crossover = -1
let crossover_phase = 0
let enable_time = -1
let settle = -1

* loop gain
ac dec 40 1k 1g
let loop_gain = -v(xldo.feedback) / v(xldo.feedback_gate)
let loop_db = db(loop_gain)
let loop_phase = 180 / pi * cph(loop_gain)
meas ac crossover when loop_db=0
meas ac crossover_phase find loop_phase when loop_db=0
let pm_deg = 180 + crossover_phase
if crossover < 0
  let pm_deg = -1
end
let fu_mhz = crossover / 1e6
echo "pm_deg = $&pm_deg"
echo "fu_mhz = $&fu_mhz"

* supply rejection at 1 MHz
alter @iprobe[acmag] = 0
alter @vsupply[acmag] = 1
ac lin 1 1meg 1meg
let psrr_db = -db(v(vreg))
echo "psrr_db = $&psrr_db"

* start-up and settled values
tran 2n 10u
meas tran vreg_final avg v(vreg) from=9u to=10u
meas tran supply avg i(vmeter) from=9u to=10u
meas tran load_current avg i(vmeter_load) from=9u to=10u
meas tran supply_off avg i(vmeter) from=0.5u to=1u
meas tran supply_voltage avg v(vdd) from=9u to=10u
meas tran enable_time when v(en)={vdd/2} rise=1
let vreg_error = abs(v(vreg) / vreg_final - 1)
meas tran settle when vreg_error=0.01 cross=last
let startup_us = (settle - enable_time) * 1e6
if settle < 0 or enable_time < 0
  let startup_us = -1
end
let vreg_v = vreg_final
let dropout_mv = (supply_voltage - vreg_final) * 1000
if vreg_final < 0
  let dropout_mv = -1
end
let iq_ua = (supply - load_current) * 1e6
let iq_off_ua = supply_off * 1e6

echo "vreg_v = $&vreg_v"
echo "dropout_mv = $&dropout_mv"
echo "iq_ua = $&iq_ua"
echo "startup_us = $&startup_us"
echo "iq_off_ua = $&iq_off_ua"
.endc
.end
