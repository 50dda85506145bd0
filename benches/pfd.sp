PFD and TDC front end, normal and compensation modes
.param ref_duty=0.5
.include $ROOT/netlist/drivers.spice
.include $ROOT/netlist/tdc.spice

* supplies
* The cells run from their own source so that power leaves out the logic drivers.
vcell vdd_cell 0 {vdd}
vlogic vdd 0 {vdd}

* reference, 100 MHz
vref_source ref_source 0 pulse(0 {vdd} 1n 50p 50p {ref_duty*10n-50p} 10n)
xref_drive ref_source ref vdd 0 logic_drv

* divider, offset per cycle
* Cycles 2 to 6 step the offset through -1 ns, -100 ps, 0, +100 ps and +1 ns.
* During compensation (cycles 7 to 12) the divider wanders so that up and dn
* keep switching at odd times, which tdc_front must ignore.
vdiv_source div_source 0 pwl(
+ 1n 0 1.05n {vdd} 5n {vdd} 5.05n 0
+ 11n 0 11.05n {vdd} 15n {vdd} 15.05n 0
+ 20n 0 20.05n {vdd} 24n {vdd} 24.05n 0
+ 30.9n 0 30.95n {vdd} 35n {vdd} 35.05n 0
+ 41n 0 41.05n {vdd} 45n {vdd} 45.05n 0
+ 51.1n 0 51.15n {vdd} 55n {vdd} 55.05n 0
+ 62n 0 62.05n {vdd} 66n {vdd} 66.05n 0
+ 71n 0 71.05n {vdd} 75n {vdd} 75.05n 0
+ 84.3n 0 84.35n {vdd} 88n {vdd} 88.05n 0
+ 88.3n 0 88.35n {vdd} 92n {vdd} 92.05n 0
+ 105.4n 0 105.45n {vdd} 109n {vdd} 109.05n 0
+ 112.6n 0 112.65n {vdd} 116n {vdd} 116.05n 0
+ 118.1n 0 118.15n {vdd} 122n {vdd} 122.05n 0
+ 131n 0 131.05n {vdd} 135n {vdd} 135.05n 0
+ 141n 0 141.05n {vdd} 145n {vdd} 145.05n 0)
xdiv_drive div_source div vdd 0 logic_drv

* compensation controls
* comp is launched 0.5 ns after a rising reference edge (cycles 7 to 12) and phase 0.5 ns after a
* falling one (cycles 10 to 13). Phase must move just after a falling edge, because neither of the
* front end's reference paths is timing an interval there.
vcomp_source comp_source 0 pwl(0 0 71.4n 0 71.45n {vdd} 131.4n {vdd} 131.45n 0)
vphase_source phase_source 0 pwl(0 0 {106.5n+(ref_duty-0.5)*10n} 0 {106.55n+(ref_duty-0.5)*10n} {vdd}
+ {136.5n+(ref_duty-0.5)*10n} {vdd} {136.55n+(ref_duty-0.5)*10n} 0)
xcomp_drive comp_source comp vdd 0 logic_drv
xphase_drive phase_source phase vdd 0 logic_drv

* cells under test
xpfd vdd_cell 0 ref div up dn pfd
xtdc vdd_cell 0 ibias_tdc up dn ref comp phase code5 code4 code3 code2 code1 code0 coarse1 coarse0
+ q27 q26 q25 q24 q23 q22 q21 q20 q19 q18 q17 q16 q15 q14 q13 q12 q11 q10 q9 q8 q7 q6 q5 q4 q3 q2 q1 q0 sign tdc

* bias and codes for the line
* The line loads start and stop as it does in the IP, at PVT_CAP 32 and coarse code 1.
ven en_source 0 {vdd}
xen_drive en_source en vdd 0 logic_drv
xbias vdd 0 en ibias_ldo ibias_dco ibias_tdc bias
vcode_high code_high 0 {vdd}
xcode5 code_high code5 vdd 0 logic_drv
xcode4 0 code4 vdd 0 logic_drv
xcode3 0 code3 vdd 0 logic_drv
xcode2 0 code2 vdd 0 logic_drv
xcode1 0 code1 vdd 0 logic_drv
xcode0 0 code0 vdd 0 logic_drv
xcoarse1 0 coarse1 vdd 0 logic_drv
xcoarse0 code_high coarse0 vdd 0 logic_drv

* loads
xsign_load sign 0 logic_load
xq_load0 q0 0 logic_load
xq_load1 q1 0 logic_load
xq_load2 q2 0 logic_load
xq_load3 q3 0 logic_load
xq_load4 q4 0 logic_load
xq_load5 q5 0 logic_load
xq_load6 q6 0 logic_load
xq_load7 q7 0 logic_load
xq_load8 q8 0 logic_load
xq_load9 q9 0 logic_load
xq_load10 q10 0 logic_load
xq_load11 q11 0 logic_load
xq_load12 q12 0 logic_load
xq_load13 q13 0 logic_load
xq_load14 q14 0 logic_load
xq_load15 q15 0 logic_load
xq_load16 q16 0 logic_load
xq_load17 q17 0 logic_load
xq_load18 q18 0 logic_load
xq_load19 q19 0 logic_load
xq_load20 q20 0 logic_load
xq_load21 q21 0 logic_load
xq_load22 q22 0 logic_load
xq_load23 q23 0 logic_load
xq_load24 q24 0 logic_load
xq_load25 q25 0 logic_load
xq_load26 q26 0 logic_load
xq_load27 q27 0 logic_load

.options klu method=trap
.control
* A 15 ps step limit costs a third of a 5 ps one, and in trials moved delay_mismatch_ps by
* under 0.6 ps. A 20 ps limit stopped on a time step too small at ff, 1.71 V and 125 C.
tran 5p 152n 0 15p

let half = v(vdd)[0]/2
let period = 10n

* normal mode, one offset per cycle
let err_max = 0
let sign_errors = 0
let k = 2
while k <= 6
  let t_from = k*period
  unlet t_ref t_div t_up t_dn t_up_fall t_dn_fall t_start t_stop sign_level
  meas tran t_ref when v(ref)=$&half rise=1 td=$&t_from
  let t_div_from = t_from - 1.5n
  meas tran t_div when v(div)=$&half rise=1 td=$&t_div_from
  meas tran t_up when v(up)=$&half rise=1 td=$&t_from
  meas tran t_dn when v(dn)=$&half rise=1 td=$&t_from
  meas tran t_up_fall when v(up)=$&half fall=1 td=$&t_up
  meas tran t_dn_fall when v(dn)=$&half fall=1 td=$&t_dn
  meas tran t_start when v(xtdc.start)=$&half rise=1 td=$&t_from
  meas tran t_stop when v(xtdc.stop)=$&half rise=1 td=$&t_from
  let t_sample = t_from + 8n
  meas tran sign_level find v(sign) at=$&t_sample

  let offset = t_div - t_ref
  let error = (t_stop - t_start) - abs(offset)
  if abs(error) > abs(err_max)
    let err_max = error
  end
  if offset > 50p
    if sign_level < half
      let sign_errors = sign_errors + 1
    end
  end
  if offset < -50p
    if sign_level > half
      let sign_errors = sign_errors + 1
    end
  end
  if k eq 4
    let mismatch = (t_up - t_ref) - (t_dn - t_div)
    let first_fall = t_up_fall
    if t_dn_fall < t_up_fall
      let first_fall = t_dn_fall
    end
    let last_rise = t_up
    if t_dn > t_up
      let last_rise = t_dn
    end
    let reset_ps = (first_fall - last_rise)*1e12
  end
  let k = k + 1
end

* compensation, high phase in cycle 9 and low phase in cycle 12
unlet high_start high_stop low_start low_stop
meas tran high_start when v(xtdc.start)=$&half rise=1 td=90.5n
meas tran high_stop when v(xtdc.stop)=$&half rise=1 td=$&high_start
meas tran low_start when v(xtdc.start)=$&half rise=1 td=116.5n
meas tran low_stop when v(xtdc.stop)=$&half rise=1 td=$&low_start

* output window
* Every stop rise and every sign change is placed in its reference cycle.
* Start-up (cycles 0 and 1) and the cycle after each mode change (7, 10, 13)
* are left out, because the logic discards those measurements.
unlet t_first_ref
meas tran t_first_ref when v(ref)=$&half rise=1
let n = length(time)
let t_before = time[0,n-2]
let t_after = time[1,n-1]
let valid_cycles = 10

let v_before = v(xtdc.stop)[0,n-2]
let v_after = v(xtdc.stop)[1,n-1]
let crossing = (v_before lt half) and (v_after ge half)
let t_cross = t_before + (half - v_before)/(v_after - v_before + 1e-12)*(t_after - t_before)
let cycle = floor((t_cross - t_first_ref)/period)
let keep = crossing and (cycle ge 2) and (cycle ne 7) and (cycle ne 10) and (cycle ne 13)
let late = t_cross - t_first_ref - cycle*period
let window_min = vecmin(late*keep + (1 - keep))
let window_max = vecmax(late*keep - (1 - keep))

* A stop counts only if it reaches 80% of the supply, because a runt that just crosses
* mid-rail may not clock every sense flop of the line. More stops than cycles give a
* positive extra_stop_edges, missing ones a negative figure.
let high80 = 0.8*v(vdd)[0]
let crossing = (v_before lt high80) and (v_after ge high80)
let t_cross = t_before + (high80 - v_before)/(v_after - v_before + 1e-12)*(t_after - t_before)
let cycle = floor((t_cross - t_first_ref)/period)
let keep = crossing and (cycle ge 2) and (cycle ne 7) and (cycle ne 10) and (cycle ne 13)
let stop_edges = mean(keep)*length(keep)

let v_before = v(sign)[0,n-2]
let v_after = v(sign)[1,n-1]
let crossing = ((v_before lt half) and (v_after ge half)) or ((v_before ge half) and (v_after lt half))
let t_cross = t_before + (half - v_before)/(v_after - v_before + 1e-12)*(t_after - t_before)
let cycle = floor((t_cross - t_first_ref)/period)
let keep = crossing and (cycle ge 2) and (cycle ne 7) and (cycle ne 10) and (cycle ne 13)
let late = t_cross - t_first_ref - cycle*period
let sign_min = vecmin(late*keep + (1 - keep))
let sign_max = vecmax(late*keep - (1 - keep))

* power in normal mode, cycles 2 to 6
unlet cell_current
meas tran cell_current avg i(vcell) from=20n to=70n

* figures
let delay_mismatch_ps = mismatch*1e12
let interval_error_ps = err_max*1e12
let comp_high_ns = (high_stop - high_start)*1e9
let comp_low_ns = (low_stop - low_start)*1e9
let comp_sum_ns = comp_high_ns + comp_low_ns
let out_window_ns_min = window_min*1e9
let out_window_ns_max = window_max*1e9
let sign_window_ns_min = sign_min*1e9
let sign_window_ns_max = sign_max*1e9
let extra_stop_edges = stop_edges - valid_cycles
let power_uw = -cell_current*2*half*1e6
echo reset_ps = $&reset_ps
echo delay_mismatch_ps = $&delay_mismatch_ps
echo interval_error_ps = $&interval_error_ps
echo sign_errors = $&sign_errors
echo comp_high_ns = $&comp_high_ns
echo comp_low_ns = $&comp_low_ns
echo comp_sum_ns = $&comp_sum_ns
echo out_window_ns_min = $&out_window_ns_min
echo out_window_ns_max = $&out_window_ns_max
echo sign_window_ns_min = $&sign_window_ns_min
echo sign_window_ns_max = $&sign_window_ns_max
echo extra_stop_edges = $&extra_stop_edges
echo power_uw = $&power_uw
.endc
.end
