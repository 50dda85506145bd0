* bypass bench: glitch-free switch and output buffer into 200 fF, DCO near 0.8 GHz

.include $ROOT/netlist/drivers.spice

.param ref_duty=0.5
.param ref_period=10n edge=50p
.param t_dco_start=1n t_begin=40n t_rst=25.3n t_sel_up=63.7n t_sel_down=143.1n
.param t_ref_stop=183.3n t_lor_up=213.7n t_ref_back=252n t_lor_down=263.7n
.param t_sel_up2=303.9n t_dco_stop=350.2n t_force=360.4n t_duty=88.7n t_end=410n
.csparam supply_nominal={vdd}
.csparam t_begin={t_begin}
.csparam t_sel_up={t_sel_up}
.csparam t_sel_down={t_sel_down}
.csparam t_ref_stop={t_ref_stop}
.csparam t_lor_up={t_lor_up}
.csparam t_ref_back={t_ref_back}
.csparam t_lor_down={t_lor_down}
.csparam t_sel_up2={t_sel_up2}
.csparam t_force={t_force}
.csparam t_dco_stop={t_dco_stop}
.csparam t_duty={t_duty}
.csparam t_end={t_end}
.csparam ref_fall_first={1.31n + ref_duty*ref_period}

* supplies
vdd vdd 0 {vdd}
vss vss 0 0

* bias and regulator
vbias_en bias_en_source 0 {vdd}
xdrive_bias_en bias_en_source bias_en vdd vss logic_drv
vfast_start fast_start_source 0 0
xdrive_fast_start fast_start_source fast_start vdd vss logic_drv
xbias vdd vss bias_en ibias_ldo ibias_dco ibias_tdc bias
xldo vdd vss bias_en fast_start ibias_ldo vreg ldo
xtdc_reference ibias_tdc ibias_tdc vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* regulator preload
* The preload draws the running DCO current in the operating point and is switched
* off as the DCO starts, so vreg starts settled. Its value is fitted in the code search,
* because the regulator needs over 1 us to recover from the DCO load step.
vpreload_source preload_source 0 pwl(0 {vdd} {t_dco_start} {vdd} {t_dco_start+edge} 0)
xdrive_preload preload_source preload_on vdd vss logic_drv
vpreload_meter vreg preload_top 0
rpreload preload_top preload_mid 1400
xpreload_switch preload_mid preload_on vss vss sky130_fd_pr__nfet_01v8 w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58

* DCO enable
* The stop request is retimed to a rising DCO edge. A stopped DCO holds its output
* high, so a stop in a low phase would put a runt of the DCO itself on the output.
ven_plan en_plan 0 pwl(0 0 {t_dco_start} 0 {t_dco_start+edge} {vdd})
vstop_plan stop_plan 0 pwl(0 0 {t_dco_stop} 0 {t_dco_stop+edge} {vdd})
astop_bridge [dco stop_plan] [stop_clock stop_request] stop_in
astop_flop stop_request stop_clock null null stopped null stop_flop
astop_level [stopped] [stop_level] stop_out
ben en_source 0 v = v(en_plan)*(1 - v(stop_level)/{vdd})
xdrive_en en_source en vdd vss logic_drv
.model stop_in adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p)
.model stop_flop d_dff(clk_delay=10p set_delay=10p reset_delay=10p rise_delay=10p fall_delay=10p ic=0)
.model stop_out dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=50p t_fall=50p)

* DCO codes, set by the search
vrange2 range2_source 0 0
vrange1 range1_source 0 0
vrange0 range0_source 0 0
xdrive_range2 range2_source range2 vdd vss logic_drv
xdrive_range1 range1_source range1 vdd vss logic_drv
xdrive_range0 range0_source range0 vdd vss logic_drv
vband3 band3_source 0 0
vband2 band2_source 0 0
vband1 band1_source 0 0
vband0 band0_source 0 0
xdrive_band3 band3_source band3 vdd vss logic_drv
xdrive_band2 band2_source band2 vdd vss logic_drv
xdrive_band1 band1_source band1 vdd vss logic_drv
xdrive_band0 band0_source band0 vdd vss logic_drv
vfine7 fine7_source 0 0
vfine6 fine6_source 0 0
vfine5 fine5_source 0 0
vfine4 fine4_source 0 0
vfine3 fine3_source 0 0
vfine2 fine2_source 0 0
vfine1 fine1_source 0 0
vfine0 fine0_source 0 0
xdrive_fine7 fine7_source fine7 vdd vss logic_drv
xdrive_fine6 fine6_source fine6 vdd vss logic_drv
xdrive_fine5 fine5_source fine5 vdd vss logic_drv
xdrive_fine4 fine4_source fine4 vdd vss logic_drv
xdrive_fine3 fine3_source fine3 vdd vss logic_drv
xdrive_fine2 fine2_source fine2 vdd vss logic_drv
xdrive_fine1 fine1_source fine1 vdd vss logic_drv
xdrive_fine0 fine0_source fine0 vdd vss logic_drv

* DCO and its loads
vreg_meter vreg vreg_dco 0
xdco vreg_dco vdd vss en fast_start ibias_dco range2 range1 range0 band3 band2 band1 band0
+ fine7 fine6 fine5 fine4 fine3 fine2 fine1 fine0 dco dco
vdivider_controls divider_controls_source 0 0
xdrive_divider_controls divider_controls_source divider_controls vdd vss logic_drv
xdivider vdd vss dco divider_controls divider_controls divider_clk divider_mod div23_cell
xdivider_clk_load divider_clk vss logic_load
xdivider_mod_load divider_mod vss logic_load
* dco_out wire: about 60 um of met2 at 0.17 fF/um to the divider and the switch
Cw_dco dco vss 10f

* reference
* The source holds its level from t_ref_stop to t_ref_back. Both instants fall in a
* high phase, so the reference stops high and restarts without a step.
vref_clock ref_pulse 0 pulse(0 {vdd} 1.31n {edge} {edge} {ref_duty*ref_period-edge} {ref_period})
bref ref_source 0 v = (time < {t_ref_stop} || time > {t_ref_back}) ? v(ref_pulse) : {vdd}
xdrive_ref ref_source ref vdd vss logic_drv

* controls
vsel sel_source 0 pwl(0 0 {t_sel_up} 0 {t_sel_up+edge} {vdd} {t_sel_down} {vdd} {t_sel_down+edge} 0
+ {t_sel_up2} 0 {t_sel_up2+edge} {vdd})
xdrive_sel sel_source sel vdd vss logic_drv
vrst rst_source 0 pwl(0 0 {t_rst} 0 {t_rst+edge} {vdd})
xdrive_rst rst_source rst_n vdd vss logic_drv
vforce force_source 0 pwl(0 0 {t_force} 0 {t_force+edge} {vdd})
xdrive_force force_source force_ref vdd vss logic_drv
vlor lor_source 0 pwl(0 0 {t_lor_up} 0 {t_lor_up+edge} {vdd} {t_lor_down} {vdd} {t_lor_down+edge} 0)
xdrive_lor lor_source lor vdd vss logic_drv

* switch, buffer and load
xswitch vdd vss dco ref sel rst_n force_ref lor switch_out clk_switch
xbuffer vdd vss switch_out clk_out clk_buf
cload clk_out vss 200f

.options klu method=trap
.save v(clk_out) v(dco) v(sel) v(force_ref) v(lor) v(vdd) v(vreg) i(vreg_meter) i(vpreload_meter)
+ v(xswitch.ref_m1) v(xswitch.ref_clk)

.control
let supply = supply_nominal
let half = supply/2
let failures = 0

* figures and search state that must outlive each transient's plot
let min_phase_ps = 0
let lor_min_phase_ps = 0
let edge_ps = 0
let duty_shift_pct = 0
let switch_ns_to_dco = 0
let switch_ns_to_ref = 0
let lor_ns_to_dco = 0
let lor_ns_to_ref = 0
let force_ref_ok = 0
let f_dco_ghz = 0
let dco_duty_pct = 0
let output_crossings = 0
let resolve_ps = 0
let resolve_far_ps = 0
let early = 0
let late = 0
let early_low = 0
let sample_edge = 0
let check_time = 0
let t_resolve_end = 0
let band_low = 0.2*supply
let band_high = 0.8*supply
let step = 0
let t_try = 0

* code search
* Each try times 16 DCO periods from 72 ns, after the DCO has settled from its start,
* where the frequency is within 0.5% of the switching run's. It also refits the
* preload to the DCO current it measured. A 20 ps step moves the frequency by under 0.01%.
let band = 15
let fine = 248
let fine_slope = 0.64e-3
let band_slope = 0.04
let preload_ohm = 1400
let best_ghz = 0
let best_band = -1
let best_fine = -1
let best_preload = preload_ohm
let last_ghz = 0
let last_band = band
let last_fine = fine
let ghz = 0
let slope = 0
let move = 0
let next_band = 0
let next_fine = 0
let level = 0
let bit = 0
let weight = 0
let rise_first = -1
let rise_last = -1
let dco_current = 0
let idle_current = 0
let preload_current = 0

* range search
* The lowest range code whose top setting reaches 0.82 GHz keeps the target in the
* upper bands, where the code search starts. These three tries only choose the range,
* so they are shorter and time 8 periods from 60 ns. Each starts on the preload fitted
* at the range before it, and on the drawn DCO at ss such a try read 1.5% above the
* code search's, so the range must clear 0.8 GHz by 20 MHz.
let range_low = 0
let range_high = 7
let range = 0
while range_low lt range_high
  let range = floor((range_low + range_high)/2)
  reset
  alter rpreload = $&preload_ohm
  let level = supply*floor(range/4)
  alter vrange2 dc = $&level
  let level = supply*(floor(range/2) - 2*floor(range/4))
  alter vrange1 dc = $&level
  let level = supply*(range - 2*floor(range/2))
  alter vrange0 dc = $&level
  alter vband3 dc = $&supply
  alter vband2 dc = $&supply
  alter vband1 dc = $&supply
  alter vband0 dc = $&supply
  let bit = 7
  while bit ge 0
    alter vfine$&bit dc = $&supply
    let bit = bit - 1
  end
  tran 20p 75n 0 20p

  let rise_first = -1
  let rise_last = -1
  meas tran rise_first when v(dco)=$&half rise=1 td=60n > /dev/null
  meas tran rise_last when v(dco)=$&half rise=9 td=60n > /dev/null
  meas tran idle_current find i(vreg_meter) at=0.5n > /dev/null
  meas tran preload_current find i(vpreload_meter) at=0.5n > /dev/null
  if rise_last le rise_first
    echo "the DCO did not run at range $&range, band 15, fine 255"
    quit 1
  end
  meas tran dco_current avg i(vreg_meter) from=$&rise_first to=$&rise_last > /dev/null
  let ghz = 8e-9/(rise_last - rise_first)
  let preload_ohm = preload_ohm*preload_current/(dco_current - idle_current)
  echo "range $&range: top setting $&ghz GHz, preload $&preload_ohm ohm"
  if ghz ge 0.82
    let range_high = range
  else
    let range_low = range + 1
  end
  destroy $curplot
end
let range = range_low

let try = 0
let tried = vector(6)*0 - 1
let seen = 0
let index = 0
while try lt 6
  reset
  alter rpreload = $&preload_ohm
  let level = supply*floor(range/4)
  alter vrange2 dc = $&level
  let level = supply*(floor(range/2) - 2*floor(range/4))
  alter vrange1 dc = $&level
  let level = supply*(range - 2*floor(range/2))
  alter vrange0 dc = $&level
  let level = supply*floor(band/8)
  alter vband3 dc = $&level
  let level = supply*(floor(band/4) - 2*floor(band/8))
  alter vband2 dc = $&level
  let level = supply*(floor(band/2) - 2*floor(band/4))
  alter vband1 dc = $&level
  let level = supply*(band - 2*floor(band/2))
  alter vband0 dc = $&level
  let bit = 7
  while bit ge 0
    let weight = 2^bit
    let level = supply*(floor(fine/weight) - 2*floor(fine/(2*weight)))
    alter vfine$&bit dc = $&level
    let bit = bit - 1
  end
  tran 20p 100n 0 20p

  let rise_first = -1
  let rise_last = -1
  meas tran rise_first when v(dco)=$&half rise=1 td=72n > /dev/null
  meas tran rise_last when v(dco)=$&half rise=17 td=72n > /dev/null
  meas tran idle_current find i(vreg_meter) at=0.5n > /dev/null
  meas tran preload_current find i(vpreload_meter) at=0.5n > /dev/null
  if rise_last le rise_first
    echo "try $&try: the DCO did not run at range $&range band $&band fine $&fine"
    quit 1
  end
  meas tran dco_current avg i(vreg_meter) from=$&rise_first to=$&rise_last > /dev/null
  let ghz = 16e-9/(rise_last - rise_first)
  let preload_ohm = preload_ohm*preload_current/(dco_current - idle_current)
  echo "try $&try: band $&band fine $&fine $&ghz GHz, preload $&preload_ohm ohm"
  let tried[try] = 256*band + fine

  if ghz le 0.8
    if ghz gt best_ghz
      let best_ghz = ghz
      let best_band = band
      let best_fine = fine
      let best_preload = preload_ohm
    end
  end

  * slopes from the last two tries
  if try gt 0
    if band eq last_band
      if fine ne last_fine
        let slope = (ghz - last_ghz)/(fine - last_fine)
        if slope gt 0
          let fine_slope = slope
        end
      end
    else
      let slope = (ghz - last_ghz - fine_slope*(fine - last_fine))/(band - last_band)
      if slope gt 0
        let band_slope = slope
      end
    end
  end
  let last_ghz = ghz
  let last_band = band
  let last_fine = fine

  * next setting, highest at or below 0.8 GHz
  let move = floor((0.8 - ghz)/fine_slope)
  if move eq 0
    break
  end
  let next_band = band
  let next_fine = fine + move
  if next_fine lt 0
    let next_band = band + floor((next_fine - 128)*fine_slope/band_slope + 0.5)
  end
  if next_fine gt 255
    let next_band = band + floor((next_fine - 128)*fine_slope/band_slope + 0.5)
  end
  if next_band lt 0
    let next_band = 0
  end
  if next_band gt 15
    let next_band = 15
  end
  let next_fine = fine + floor((0.8 - ghz - band_slope*(next_band - band))/fine_slope)
  if next_fine lt 0
    let next_fine = 0
  end
  if next_fine gt 255
    let next_fine = 255
  end
  if next_band eq band
    if next_fine eq fine
      break
    end
  end
  * A setting tried before would only repeat that try, as the search swings between the two
  * codes either side of 0.8 GHz.
  let seen = 0
  let index = 0
  while index le try
    if tried[index] eq 256*next_band + next_fine
      let seen = 1
    end
    let index = index + 1
  end
  if seen eq 1
    break
  end
  let band = next_band
  let fine = next_fine
  let try = try + 1
  destroy $curplot
end

* A setting far below 0.8 GHz would pass the phase row on a slower clock.
if best_ghz lt 0.79
  echo "no DCO setting within 10 MHz below 0.8 GHz (best $&best_ghz GHz at range $&range band $&best_band fine $&best_fine)"
  quit 1
end

* switching run at the chosen setting
reset
alter rpreload = $&best_preload
let level = supply*floor(range/4)
alter vrange2 dc = $&level
let level = supply*(floor(range/2) - 2*floor(range/4))
alter vrange1 dc = $&level
let level = supply*(range - 2*floor(range/2))
alter vrange0 dc = $&level
let band = best_band
let fine = best_fine
let level = supply*floor(band/8)
alter vband3 dc = $&level
let level = supply*(floor(band/4) - 2*floor(band/8))
alter vband2 dc = $&level
let level = supply*(floor(band/2) - 2*floor(band/4))
alter vband1 dc = $&level
let level = supply*(band - 2*floor(band/2))
alter vband0 dc = $&level
let bit = 7
while bit ge 0
  let weight = 2^bit
  let level = supply*(floor(fine/weight) - 2*floor(fine/(2*weight)))
  alter vfine$&bit dc = $&level
  let bit = bit - 1
end
* A 10 ps step moves every figure by under 0.5 ps against a 5 ps step, at half the CPU time.
tran 2p $&t_end 0 10p

let vreg_start = 0
let vreg_end = 0
meas tran vreg_start find v(vreg) at=$&t_sel_up > /dev/null
meas tran vreg_end find v(vreg) at=$&t_dco_stop > /dev/null
echo "vreg $&vreg_start V at the first switch, $&vreg_end V at the DCO stop"

let low20 = 0.2*supply
let high80 = 0.8*supply

* output crossings after reset
meas tran start_level find v(clk_out) at=$&t_begin > /dev/null
meas tran last_cross when v(clk_out)=$&half cross=LAST > /dev/null
let cross_time = vector(2000)*0
let count = 0
let k = 1
while k lt 2000
  let time_k = -1
  meas tran time_k when v(clk_out)=$&half cross=$&k td=$&t_begin > /dev/null
  if time_k lt 0
    let failures = failures + 1
    break
  end
  let cross_time[count] = time_k
  let count = count + 1
  if time_k ge last_cross
    break
  end
  let k = k + 1
end

* shortest phase, overall and in the reference-loss case
let min_phase = 1
let lor_min_phase = 1
let i = 1
while i lt count
  let phase = cross_time[i] - cross_time[i-1]
  if phase lt min_phase
    let min_phase = phase
  end
  if cross_time[i-1] gt t_ref_stop
    if cross_time[i] lt t_sel_up2
      if phase lt lor_min_phase
        let lor_min_phase = phase
      end
    end
  end
  let i = i + 1
end

* crossing i rises when the output starts low and i is even
let sel_up_early = t_sel_up - 1n
let sel_down_early = t_sel_down - 1n
let force_early = t_force - 1n
let lor_up_early = t_lor_up - 1n
let lor_down_early = t_lor_down - 1n
meas tran sel_up_time when v(sel)=$&half rise=1 td=$&sel_up_early > /dev/null
meas tran sel_down_time when v(sel)=$&half fall=1 td=$&sel_down_early > /dev/null
meas tran force_time when v(force_ref)=$&half rise=1 td=$&force_early > /dev/null
meas tran lor_up_time when v(lor)=$&half rise=1 td=$&lor_up_early > /dev/null
meas tran lor_down_time when v(lor)=$&half fall=1 td=$&lor_down_early > /dev/null
let first_rise = 0
if start_level gt half
  let first_rise = 1
end

* first DCO edge after sel rises: a high phase under 2.5 ns
let to_dco = -1
let i = first_rise
while i lt count - 1
  if cross_time[i] gt sel_up_time
    if cross_time[i+1] - cross_time[i] lt 2.5n
      let to_dco = cross_time[i] - sel_up_time
      break
    end
  end
  let i = i + 2
end

* first reference edge after sel falls: a high phase over 2.5 ns
let to_ref = -1
let i = first_rise
while i lt count - 1
  if cross_time[i] gt sel_down_time
    if cross_time[i+1] - cross_time[i] gt 2.5n
      let to_ref = cross_time[i] - sel_down_time
      break
    end
  end
  let i = i + 2
end

* reference lost while bypassed: lor must hand the output to the DCO before the reference returns
let lor_to_dco = -1
let i = first_rise
while i lt count - 1
  if cross_time[i] gt lor_up_time
    if cross_time[i] lt t_ref_back
      if cross_time[i+1] - cross_time[i] lt 2.5n
        let lor_to_dco = cross_time[i] - lor_up_time
      end
    end
    break
  end
  let i = i + 2
end

* and the reference must come back once lor falls, before sel rises again
let lor_to_ref = -1
let i = first_rise
while i lt count - 1
  if cross_time[i] gt lor_down_time
    if cross_time[i] lt t_sel_up2
      if cross_time[i+1] - cross_time[i] gt 2.5n
        let lor_to_ref = cross_time[i] - lor_down_time
        break
      end
    end
  end
  let i = i + 2
end

* forced return: a reference cycle within 4 periods of force_ref
let force_ok = 0
let i = first_rise
while i lt count - 2
  if cross_time[i] gt force_time
    let high_time = cross_time[i+1] - cross_time[i]
    let period = cross_time[i+2] - cross_time[i]
    if high_time gt 3.5n
      if abs(period - 10n) lt 0.5n
        if cross_time[i] - force_time le 40n
          let force_ok = 1
        end
      end
    end
    break
  end
  let i = i + 2
end

* 20-80% edges
let rises = floor((count - first_rise + 1)/2)
let falls = count - rises
let worst_edge = 0
let k = 1
while k le rises
  let edge_k = -1
  meas tran edge_k trig v(clk_out) val=$&low20 td=$&t_begin rise=$&k targ v(clk_out) val=$&high80 td=$&t_begin rise=$&k > /dev/null
  if edge_k lt 0
    let failures = failures + 1
  end
  if edge_k gt worst_edge
    let worst_edge = edge_k
  end
  let k = k + 1
end
let k = 1
while k le falls
  let edge_k = -1
  meas tran edge_k trig v(clk_out) val=$&high80 td=$&t_begin fall=$&k targ v(clk_out) val=$&low20 td=$&t_begin fall=$&k > /dev/null
  if edge_k lt 0
    let failures = failures + 1
  end
  if edge_k gt worst_edge
    let worst_edge = edge_k
  end
  let k = k + 1
end

* duty over 40 DCO cycles with the DCO selected, at the switch input and at the output
let duty_in = 0
let duty_out = 0
let dco_ghz = 0
let node = 0
while node lt 2
  let high_sum = 0
  let k = 1
  while k le 41
    let rise_k = -1
    let fall_k = -1
    if node eq 0
      meas tran rise_k when v(dco)=$&half rise=$&k td=$&t_duty > /dev/null
      meas tran fall_k when v(dco)=$&half fall=1 td=$&rise_k > /dev/null
    else
      meas tran rise_k when v(clk_out)=$&half rise=$&k td=$&t_duty > /dev/null
      meas tran fall_k when v(clk_out)=$&half fall=1 td=$&rise_k > /dev/null
    end
    if rise_k lt 0
      let failures = failures + 1
    end
    if fall_k lt rise_k
      let failures = failures + 1
    end
    if k eq 1
      let first_k = rise_k
    end
    if k le 40
      let high_sum = high_sum + fall_k - rise_k
    end
    let k = k + 1
  end
  let duty_k = high_sum/(rise_k - first_k)
  if node eq 0
    let duty_in = duty_k
    let dco_ghz = 40e-9/(rise_k - first_k)
  else
    let duty_out = duty_k
  end
  let node = node + 1
end

* the DCO must have stopped for the forced return
let dco_late = 0
let stop_late = t_dco_stop + 5n
meas tran dco_late min v(dco) from=$&stop_late to=$&t_end > /dev/null
if dco_late lt half
  echo "the DCO did not stop before force_ref"
  let failures = failures + 1
end

if to_dco lt 0
  echo "no switch to the DCO after sel rose"
  let failures = failures + 1
end
if to_ref lt 0
  echo "no switch to the reference after sel fell"
  let failures = failures + 1
end
if lor_to_dco lt 0
  echo "lor did not hand the stopped reference over to the DCO"
  let failures = failures + 1
end
if lor_to_ref lt 0
  echo "no return to the reference after lor fell"
  let failures = failures + 1
end

* The run must stay within 10 MHz below 0.8 GHz, and above it by no more than the search's error.
if dco_ghz lt 0.79
  echo "the switching run's DCO is at $&dco_ghz GHz, more than 10 MHz below 0.8 GHz"
  let failures = failures + 1
end
if dco_ghz gt 0.8004
  echo "the switching run's DCO is at $&dco_ghz GHz, above 0.8 GHz"
  let failures = failures + 1
end

* keep the switching run's figures, then drop its plot
let min_phase_ps = min_phase*1e12
let lor_min_phase_ps = lor_min_phase*1e12
let edge_ps = worst_edge*1e12
let duty_shift_pct = (duty_out - duty_in)*100
let switch_ns_to_dco = to_dco*1e9
let switch_ns_to_ref = to_ref*1e9
let lor_ns_to_dco = lor_to_dco*1e9
let lor_ns_to_ref = lor_to_ref*1e9
let force_ref_ok = force_ok
let f_dco_ghz = dco_ghz
let dco_duty_pct = duty_in*100
let output_crossings = count

* latch resolution
* The reference side's first latch samples sel on the reference's first falling edge.
* The DCO is kept off and each run stops 2.6 ns after that edge, so the search is cheap.
* Bisection on the sel edge moves it onto the latch's balance point, and the last runs
* show how long the latch takes to leave mid-rail.
alterparam t_dco_start = 1u
alterparam t_rst = 2n
alterparam t_sel_down = 2u
alterparam t_sel_up2 = 2.1u
alterparam t_ref_stop = 2.2u
alterparam t_ref_back = 2.3u
alterparam t_lor_up = 2.4u
alterparam t_lor_down = 2.5u
alterparam t_dco_stop = 2.6u
alterparam t_force = 2.7u
let sample_edge = ref_fall_first
let check_time = sample_edge + 2.5n
let t_resolve_end = sample_edge + 2.6n
let early = sample_edge - 400p
let late = sample_edge + 400p
let step = 0
while step lt 12
  if step eq 0
    let t_try = early
  else
    if step eq 1
      let t_try = late
    else
      let t_try = (early + late)/2
    end
  end
  alterparam t_sel_up = $&t_try
  reset
  tran 2p $&t_resolve_end 0 10p
  let clock_at = -1
  let clock_from = sample_edge - 1n
  meas tran clock_at when v(xswitch.ref_clk)=$&half fall=1 td=$&clock_from > /dev/null
  meas tran latch_level find v(xswitch.ref_m1) at=$&check_time > /dev/null
  if clock_at lt 0
    echo "no reference edge at the latch in the resolution run"
    let failures = failures + 1
    break
  end
  if latch_level gt band_low
    if latch_level lt band_high
      echo "the first latch sat at $&latch_level V 2.5 ns after its edge"
      let failures = failures + 1
      break
    end
  end

  * last time the latch output was inside the 20-80% band after the edge
  let inside = (v(xswitch.ref_m1) gt band_low) * (v(xswitch.ref_m1) lt band_high) * (time gt clock_at)
  let last_inside = vecmax(inside*vector(length(time)))
  let settle_ps = (time[last_inside] - clock_at)*1e12
  if last_inside eq 0
    let settle_ps = 0
  end
  if step lt 2
    if settle_ps gt resolve_far_ps
      let resolve_far_ps = settle_ps
    end
  else
    if settle_ps gt resolve_ps
      let resolve_ps = settle_ps
    end
  end

  * A low latch output means sel was taken, so the balance point lies earlier.
  if step eq 0
    let early_low = latch_level lt half
  end
  if step eq 1
    if (latch_level lt half) eq early_low
      echo "sel edges 400 ps either side of the reference edge gave the same sample"
      let failures = failures + 1
      break
    end
  end
  if step gt 1
    if (latch_level lt half) eq early_low
      let early = t_try
    else
      let late = t_try
    end
  end
  destroy $curplot
  let step = step + 1
end
let resolve_window_fs = (late - early)*1e15
echo "balance point within $&resolve_window_fs fs, latch settles in $&resolve_ps ps there and $&resolve_far_ps ps 400 ps away"

* A search that never came near the balance point would show nothing.
if resolve_ps lt resolve_far_ps + 50
  echo "the resolution runs did not reach the latch's balance point"
  let failures = failures + 1
end

if failures gt 0
  echo "$&failures checks failed, so no figures are given"
  quit 1
end

echo "min_phase_ps = $&min_phase_ps"
echo "lor_min_phase_ps = $&lor_min_phase_ps"
echo "edge_ps = $&edge_ps"
echo "duty_shift_pct = $&duty_shift_pct"
echo "switch_ns_to_dco = $&switch_ns_to_dco"
echo "switch_ns_to_ref = $&switch_ns_to_ref"
echo "lor_ns_to_dco = $&lor_ns_to_dco"
echo "lor_ns_to_ref = $&lor_ns_to_ref"
echo "force_ref_ok = $&force_ref_ok"
echo "resolve_ps = $&resolve_ps"
echo "resolve_far_ps = $&resolve_far_ps"
echo "output_crossings = $&output_crossings"
echo "f_dco_ghz = $&f_dco_ghz"
echo "dco_duty_pct = $&dco_duty_pct"
echo "dco_range = $&range"
echo "dco_band = $&best_band"
echo "dco_fine = $&best_fine"
.endc

.end
