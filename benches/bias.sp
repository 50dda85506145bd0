bias bench: supply current, start-up settling into the real loads, and the drift of ibias_dco
.include $ROOT/netlist/drivers.spice

* supply, with a meter on the cell's own pin
vsupply vdd 0 {vdd}
vground vss 0 0
vmeter vdd vdd_bias 0

* enable from logic, rising at 100 ns
ven_source en_in vss pwl(0 0 100n 0 110n {vdd})
xen_driver en_in en vdd vss logic_drv

xbias vdd_bias vss en ibias_ldo ibias_dco ibias_tdc bias

* regulator: its mirror reference and the OTA tail
vmeter_ldo ibias_ldo load_ldo 0
xldo_diode load_ldo load_ldo vss vss sky130_fd_pr__nfet_01v8 l=1 w=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xldo_tail vdd load_ldo vss vss sky130_fd_pr__nfet_01v8 l=1 w=2 ad=0.58 as=0.58 pd=4.58 ps=4.58

* DCO: its mirror reference and the fixed starving tail of 40 units
vmeter_dco ibias_dco load_dco 0
xdco_diode load_dco load_dco vss vss sky130_fd_pr__nfet_01v8 l=1 w=12 ad=3.48 as=3.48 pd=24.58 ps=24.58
xdco_tail vdd load_dco vss vss sky130_fd_pr__nfet_01v8 l=1 w=12 ad=3.48 as=3.48 pd=24.58 ps=24.58 m=40

* TDC replica: the line's mirror reference and 28 starving tails with about 23 pF of gate.
* Settling is timed on the current of one tail, which is what the delay cells see.
vmeter_tdc ibias_tdc load_tdc 0
xtdc_diode load_tdc load_tdc vss vss sky130_fd_pr__nfet_01v8 l=0.5 w=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
vmeter_tail vdd tail_drain 0
xtdc_tail tail_drain load_tdc vss vss sky130_fd_pr__nfet_01v8 l=12 w=12 ad=3.48 as=3.48 pd=24.58 ps=24.58
xtdc_tails vdd load_tdc vss vss sky130_fd_pr__nfet_01v8 l=12 w=12 ad=3.48 as=3.48 pd=24.58 ps=24.58 m=27

* gear, because trap rings point to point on the meter currents at ss and 125 C
.options klu method=gear
.control
tran 1n 4u

let supply_ua = i(vmeter) * 1e6
let ldo_ua = i(vmeter_ldo) * 1e6
let dco_ua = i(vmeter_dco) * 1e6
let tdc_ua = i(vmeter_tdc) * 1e6
let tail_ua = i(vmeter_tail) * 1e6

* Every figure starts negative, so a measure that fails leaves a failing value.
let current = -1
let current_off = -1
let ldo_final = -1
let dco_final = -1
let tdc_final = -1
let tail_final = -1
let tail_early = -1
let enable_time = -1
let settle_ldo = -1
let settle_dco = -1
let settle_tail = -1

* settled values
meas tran current avg supply_ua from=3.5u to=4u
meas tran current_off avg supply_ua from=50n to=90n
meas tran ldo_final avg ldo_ua from=3.5u to=4u
meas tran dco_final avg dco_ua from=3.5u to=4u
meas tran tdc_final avg tdc_ua from=3.5u to=4u
meas tran tail_final avg tail_ua from=3.5u to=4u
meas tran tail_early avg tail_ua from=3u to=3.5u

* last exit from the 1% band after en
meas tran enable_time when v(en)={vdd/2} rise=1
let error_ldo = abs(ldo_ua / ldo_final - 1)
let error_dco = abs(dco_ua / dco_final - 1)
let error_tail = abs(tail_ua / tail_final - 1)
meas tran settle_ldo when error_ldo=0.01 cross=last
meas tran settle_dco when error_dco=0.01 cross=last
meas tran settle_tail when error_tail=0.01 cross=last

let settle = settle_ldo
if settle_dco > settle
  let settle = settle_dco
end
if settle_tail > settle
  let settle = settle_tail
end
let settle_us = (settle - enable_time) * 1e6
if settle_ldo < 0 or settle_dco < 0 or settle_tail < 0 or enable_time < 0
  let settle_us = -1
end

* A tail whose last two half-microsecond means differ by 0.2% has no final value to time against.
if tail_early < 0 or abs(tail_early / tail_final - 1) > 0.002
  let settle_us = -1
end

echo "current_ua = $&current"
echo "current_off_ua = $&current_off"
echo "settle_us = $&settle_us"
echo "ibias_ldo_ua = $&ldo_final"
echo "ibias_dco_ua = $&dco_final"
echo "ibias_tdc_ua = $&tdc_final"
echo "tdc_tail_ua = $&tail_final"

* ibias_dco over the temperature range from operating points, kept in the const plot
let vdd_level = v(vdd)[0]
alter @ven_source[pwl] = [ 0 $&vdd_level 1n $&vdd_level ]
setplot const
let idco = vector(6)
let temps = vector(6)
let temps[0] = -40
let temps[1] = 0
let temps[2] = 27
let temps[3] = 60
let temps[4] = 90
let temps[5] = 125
let index = 0
let points = 0
while index < 6
  let temp_now = temps[index]
  option temp=$&temp_now
  op
  if length(i(vmeter_dco)) = 1
    let const.idco[index] = i(vmeter_dco) * 1e6
    let const.points = const.points + 1
    destroy $curplot
  end
  let const.index = const.index + 1
end

setplot const
let idco_low = vecmin(idco)
let idco_high = vecmax(idco)
let idco_27c = idco[2]
let idco_drift_pct = (idco_high - idco_low) / idco_27c * 100
* a point under 1 uA is the core's zero-current state, not a drift
if points < 6 or idco_low < 1
  let idco_drift_pct = -1
end
echo "idco_27c_ua = $&idco_27c"
echo "idco_drift_pct = $&idco_drift_pct"
.endc
.end
