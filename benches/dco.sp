DCO band map, fine step, duty, regulator current and vreg sensitivity
.include $ROOT/netlist/drivers.spice
.csparam vdd_nominal = {vdd}

* supply
vsupply vdd 0 {vdd}

* bias and regulator
* Both are on at the operating point, so the transient starts from a settled
* regulator with the DCO off. fast_start is raised only for the vreg step.
vbias_en_source bias_en_source 0 {vdd}
xbias_en bias_en_source bias_en vdd 0 logic_drv
vfast_start_source fast_start_source 0 0
xfast_start fast_start_source fast_start vdd 0 logic_drv
xbias vdd 0 bias_en ibias_ldo ibias_dco ibias_tdc bias
xldo vdd 0 bias_en fast_start ibias_ldo vreg ldo
xtdc_reference ibias_tdc ibias_tdc 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* ammeter on the DCO rail
vreg_meter vreg vreg_dco 0

* DCO enable and codes
ven_source en_source 0 pwl(0 0 2n 0 2.05n {vdd})
xen en_source en vdd 0 logic_drv
vband3 band3_source 0 0
vband2 band2_source 0 0
vband1 band1_source 0 0
vband0 band0_source 0 0
xband3 band3_source band3 vdd 0 logic_drv
xband2 band2_source band2 vdd 0 logic_drv
xband1 band1_source band1 vdd 0 logic_drv
xband0 band0_source band0 vdd 0 logic_drv
vfine7 fine7_source 0 0
vfine6 fine6_source 0 0
vfine5 fine5_source 0 0
vfine4 fine4_source 0 0
vfine3 fine3_source 0 0
vfine2 fine2_source 0 0
vfine1 fine1_source 0 0
vfine0 fine0_source 0 0
xfine7 fine7_source fine7 vdd 0 logic_drv
xfine6 fine6_source fine6 vdd 0 logic_drv
xfine5 fine5_source fine5 vdd 0 logic_drv
xfine4 fine4_source fine4 vdd 0 logic_drv
xfine3 fine3_source fine3 vdd 0 logic_drv
xfine2 fine2_source fine2 vdd 0 logic_drv
xfine1 fine1_source fine1 vdd 0 logic_drv
xfine0 fine0_source fine0 vdd 0 logic_drv

xdco vreg_dco vdd 0 en ibias_dco band3 band2 band1 band0 fine7 fine6 fine5 fine4 fine3 fine2 fine1 fine0 out dco

* loads on the output
vdivider_controls divider_controls_source 0 0
xdivider_controls divider_controls_source divider_controls vdd 0 logic_drv
xdivider vdd 0 out divider_controls divider_controls divider_clk divider_mod div23_cell
xdivider_clk_load divider_clk 0 logic_load
xdivider_mod_load divider_mod 0 logic_load
vswitch_controls switch_controls_source 0 0
xswitch_controls switch_controls_source switch_controls vdd 0 logic_drv
xswitch vdd 0 out switch_controls switch_controls switch_controls switch_controls switch_out clk_switch
xswitch_load switch_out 0 logic_load
* about 60 um of metal from the DCO to the divider and the switch
Cw_out out 0 10f

.options method=trap
.control
set num_threads=1

* The whole bench is one transient. The DCO starts at 2 ns, and after the
* regulator has recovered the run is paused at the end of every segment so that
* the next codes can be chosen from what was measured.
let settle_time = 700n
let segment = 24n
let sens_segment = 150n
let wait = 4n
let freq = vector(32)
let plan_band = 0
let plan_fine = 0
let plan_supply = vdd_nominal
let plan_fast = 0
let freq_minus = 0
let freq_plus = 0
let kdco = 0
let fine_first = 0
let band_075 = -1
let fine_075 = -1
let f_075 = 0
let current_ma = 0
let vreg_075 = 0
let vreg_sens = 0
let band_080 = -1
let fine_080 = -1
let f_080 = 0
let fine_best = -1
let duty_pct = 0
let failed = 0

save v(out) v(vreg_dco) i(vreg_meter)
stop when time > $&settle_time
tran 20p 2.2u

let run = 0
while run < 40
  let phase = -1
  let length_now = segment

  * band map at fine 0 and 255
  if run < 32
    let phase = 0
    let plan_band = floor(run / 2)
    let plan_fine = 255 * (run - 2 * floor(run / 2))
  end

  * band that holds 0.75 GHz nearest mid-code
  if run = 32
    let phase = 1
    let best = 1000
    let b = 0
    while b < 16
      let low = freq[2 * b]
      let high = freq[2 * b + 1]
      let code = floor(255 * (0.75 - low) / (high - low) + 0.5)
      if code >= 0
        if code <= 255
          if abs(code - 128) < best
            let best = abs(code - 128)
            let band_075 = b
            let fine_first = code
          end
        end
      end
      let b = b + 1
    end
    if band_075 < 0
      let failed = 1
      let band_075 = 0
    end
    let plan_band = band_075
    let plan_fine = fine_first - 16
  end
  if run = 33
    let phase = 2
    let plan_fine = fine_first + 16
  end

  * one correction from the measured gain
  if run = 34
    let phase = 3
    let code = fine_first + floor((0.75 - (freq_minus + freq_plus) / 2) / kdco + 0.5)
    let fine_075 = code
    if code < 0
      let fine_075 = 0
    end
    if code > 255
      let fine_075 = 255
    end
    let plan_fine = fine_075
  end

  * setting nearest 0.8 GHz from below, at most four tries
  if run = 35
    let phase = 5
    let best = 1000
    let b = 0
    while b < 16
      let low = freq[2 * b]
      let high = freq[2 * b + 1]
      let code = floor(255 * (0.8 - low) / (high - low))
      if code >= 0
        if code <= 255
          if abs(code - 128) < best
            let best = abs(code - 128)
            let band_080 = b
            let fine_080 = code
          end
        end
      end
      let b = b + 1
    end
    * A short range is left to the output_high row, so the top code is
    * measured instead and the bench still prints every figure.
    if band_080 < 0
      let band_080 = 15
      let fine_080 = 255
    end
    let plan_band = band_080
    let plan_fine = fine_080
  end
  if run > 35
    let phase = 5
    let plan_fine = fine_080
  end

  * vreg step for the sensitivity
  * vreg follows vdd only through the 10 kHz reference filter, so fast_start
  * shorts the filter for this segment and the step reaches vreg within it.
  if run = 39
    let phase = 4
    let plan_band = band_075
    let plan_fine = fine_075
    let plan_supply = vdd_nominal + 0.06
    let plan_fast = 1
    let length_now = sens_segment
  end

  * apply band, fine code and supply
  let bit3 = floor(plan_band / 8)
  let bit2 = floor(plan_band / 4) - 2 * floor(plan_band / 8)
  let bit1 = floor(plan_band / 2) - 2 * floor(plan_band / 4)
  let bit0 = plan_band - 2 * floor(plan_band / 2)
  let level = bit3 * plan_supply
  alter vband3 dc = $&level
  let level = bit2 * plan_supply
  alter vband2 dc = $&level
  let level = bit1 * plan_supply
  alter vband1 dc = $&level
  let level = bit0 * plan_supply
  alter vband0 dc = $&level
  let rest = plan_fine
  let level = floor(rest / 128) * plan_supply
  alter vfine7 dc = $&level
  let rest = rest - 128 * floor(rest / 128)
  let level = floor(rest / 64) * plan_supply
  alter vfine6 dc = $&level
  let rest = rest - 64 * floor(rest / 64)
  let level = floor(rest / 32) * plan_supply
  alter vfine5 dc = $&level
  let rest = rest - 32 * floor(rest / 32)
  let level = floor(rest / 16) * plan_supply
  alter vfine4 dc = $&level
  let rest = rest - 16 * floor(rest / 16)
  let level = floor(rest / 8) * plan_supply
  alter vfine3 dc = $&level
  let rest = rest - 8 * floor(rest / 8)
  let level = floor(rest / 4) * plan_supply
  alter vfine2 dc = $&level
  let rest = rest - 4 * floor(rest / 4)
  let level = floor(rest / 2) * plan_supply
  alter vfine1 dc = $&level
  let rest = rest - 2 * floor(rest / 2)
  let level = rest * plan_supply
  alter vfine0 dc = $&level
  let level = plan_fast * plan_supply
  alter vfast_start_source dc = $&level
  alter vsupply dc = $&plan_supply

  * run the segment
  let start = time[length(time) - 1]
  let finish = start + length_now
  let from = finish - segment + wait
  delete all
  stop when time > $&finish
  resume

  * measure five periods
  let half = plan_supply / 2
  let rise_first = -1
  let rise_last = -1
  let fall_first = -1
  meas tran rise_first when v(out)=$&half rise=1 td=$&from
  meas tran rise_last when v(out)=$&half rise=6 td=$&from
  meas tran fall_first when v(out)=$&half fall=1 td=$&from
  if rise_first < from
    let failed = 1
  end
  if rise_last < from
    let failed = 1
  end
  if fall_first < from
    let failed = 1
  end
  let period = (rise_last - rise_first) / 5
  let frequency = 1e-9 / period
  let high_time = fall_first - rise_first
  if high_time < 0
    let high_time = high_time + period
  end
  let reg_current = 0
  let reg_voltage = 0
  meas tran reg_current avg i(vreg_meter) from=$&rise_first to=$&rise_last
  meas tran reg_voltage avg v(vreg_dco) from=$&rise_first to=$&rise_last

  * keep results
  if phase = 0
    let freq[run] = frequency
  end
  if phase = 1
    let freq_minus = frequency
  end
  if phase = 2
    let freq_plus = frequency
    let kdco = (freq_plus - freq_minus) / 32
  end
  if phase = 3
    let f_075 = frequency
    let current_ma = 1000 * reg_current
    let vreg_075 = reg_voltage
  end
  if phase = 4
    let vreg_sens = 1000 * (frequency - f_075) / (reg_voltage - vreg_075)
  end
  if phase = 5
    if frequency <= 0.8
      if frequency > f_080
        let f_080 = frequency
        let fine_best = fine_080
        let duty_pct = 100 * high_time / period
      end
    end
    let slope = (freq[2 * band_080 + 1] - freq[2 * band_080]) / 255
    let move = floor((0.8 - frequency) / slope)
    if move = 0
      let run = 38
    end
    let fine_080 = fine_080 + move
    if fine_080 < 0
      let fine_080 = 0
    end
    if fine_080 > 255
      let fine_080 = 255
    end
  end
  let run = run + 1
end

* band map
echo band  f_fine0_ghz  f_fine255_ghz
let b = 0
while b < 16
  let low = freq[2 * b]
  let high = freq[2 * b + 1]
  echo $&b  $&low  $&high
  let b = b + 1
end

* figures
let fmin_ghz = freq[0]
let fmax_ghz = freq[31]
let overlap_pct = 1000
let largest_step = 0
let b = 0
while b < 15
  let share = 100 * (freq[2 * b + 1] - freq[2 * b + 2]) / (freq[2 * b + 1] - freq[2 * b])
  if share < overlap_pct
    let overlap_pct = share
  end
  let step = (freq[2 * b + 2] - freq[2 * b] + freq[2 * b + 3] - freq[2 * b + 1]) / 2
  if step > largest_step
    let largest_step = step
  end
  let b = b + 1
end
let fine_span_bands = (freq[2 * band_075 + 1] - freq[2 * band_075]) / largest_step
let fine_step_mhz = 1000 * kdco
let kdco_mhz = 1000 * kdco
let vreg_sens_mhz_per_v = vreg_sens
* range first, so that it is reported even when no band holds 0.75 GHz
echo fmin_ghz = $&fmin_ghz
echo fmax_ghz = $&fmax_ghz
echo overlap_pct = $&overlap_pct
if fine_best < 0
  let failed = 1
end
if failed > 0
  echo a measurement or a code search failed
  quit 1
end
echo fine_span_bands = $&fine_span_bands
echo fine_step_mhz = $&fine_step_mhz
echo band_075 = $&band_075
echo fine_075 = $&fine_075
echo f_075_ghz = $&f_075
echo kdco_mhz = $&kdco_mhz
echo current_ma = $&current_ma
echo vreg_075_v = $&vreg_075
echo vreg_sens_mhz_per_v = $&vreg_sens_mhz_per_v
echo band_080 = $&band_080
echo fine_080 = $&fine_best
echo f_080_ghz = $&f_080
echo duty_pct = $&duty_pct
.endc
.end
