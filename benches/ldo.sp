ldo bench: regulation, quiescent current, loop gain, start-up and supply rejection into the DCO
.include $ROOT/netlist/drivers.spice
.param iload=3m
.csparam load_nominal = {iload}
.csparam vdd_nominal = {vdd}

* supply, with a tone source in series and a meter on the regulator's own pin
vsupply vdd_dc 0 dc {vdd} ac 0
vtone vdd vdd_dc dc 0 sin(0 0 1meg)
vground vss 0 0
vmeter vdd vdd_ldo 0

* Control bits carry a DC value for the AC runs (both enabled, fast start off)
* and a PWL for the start-up run: bias at 100 ns, regulator at 1.2 us, fast start for 1 us.
vbias_en_source bias_en_in vss dc {vdd} pwl(0 0 100n 0 110n {vdd})
ven_source en_in vss dc {vdd} pwl(0 0 1.2u 0 1.21u {vdd})
vfast_source fast_in vss dc 0 pwl(0 0 1.2u 0 1.21u {vdd} 2.2u {vdd} 2.21u 0)
xbias_en_driver bias_en_in bias_en vdd vss logic_drv
xen_driver en_in en vdd vss logic_drv
xfast_driver fast_in fast_start vdd vss logic_drv

xbias vdd vss bias_en ibias_ldo ibias_dco ibias_tdc bias
xldo vdd_ldo vss en fast_start ibias_ldo vreg ldo

* the TDC's bias output ends in its consumers' mirror reference
xload_tdc ibias_tdc ibias_tdc vss vss sky130_fd_pr__nfet_01v8 l=1 w=2 ad=0.58 as=0.58 pd=4.58 ps=4.58

* Ideal load for the AC and start-up runs: a constant current above 0.2 V that folds
* back to zero below it, so that it cannot drag vreg negative while the regulator is off.
* Its level is a source so that the rejection run can turn it off.
vload_level load_level vss dc {iload}
vmeter_load vreg load 0
bload load vss i = v(load_level) * min(1, max(v(load), 0) / 0.2)

* DCO as the real load, held off except in the rejection run
vmeter_dco vreg vreg_dco 0
vdco_en_source dco_en_in vss dc 0 pwl(0 0 1 0)
xdco_en_driver dco_en_in dco_en vdd vss logic_drv
vband3 band3_in vss 0
vband2 band2_in vss 0
vband1 band1_in vss 0
vband0 band0_in vss 0
xband3 band3_in band3 vdd vss logic_drv
xband2 band2_in band2 vdd vss logic_drv
xband1 band1_in band1 vdd vss logic_drv
xband0 band0_in band0 vdd vss logic_drv
vrange2 range2_in vss 0
vrange1 range1_in vss 0
vrange0 range0_in vss 0
xrange2 range2_in range2 vdd vss logic_drv
xrange1 range1_in range1 vdd vss logic_drv
xrange0 range0_in range0 vdd vss logic_drv
vfine7 fine7_in vss {vdd}
vfine_low fine_low_in vss 0
xfine7 fine7_in fine7 vdd vss logic_drv
xfine_low fine_low_in fine_low vdd vss logic_drv
xdco vreg_dco vdd vss dco_en fast_start ibias_dco range2 range1 range0 band3 band2 band1 band0
+ fine7 fine_low fine_low fine_low fine_low fine_low fine_low fine_low dco_out dco
* first divider cell and switch inputs with about 60 um of metal
cdco_load dco_out vss 20f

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

* small-signal rejection at 1 MHz into the ideal load, for comparison
alter @iprobe[acmag] = 0
alter @vsupply[acmag] = 1
ac lin 1 1meg 1meg
let psrr_ideal_db = -db(v(vreg))
echo "psrr_ideal_db = $&psrr_ideal_db"
alter @vsupply[acmag] = 0

* Rejection into the DCO runs once, in the run at the nominal load. Bias and
* regulator start settled from the operating point with the DCO off, the DCO
* starts at 2 ns, and the tone runs from the start.
* The run is made twice with the tone's sign flipped and the same code sequence,
* and the two fits are subtracted. What is left of the DCO start is the same in
* both runs and drops out, while a fit of one run alone moved by several dB.
if load_nominal = 0.003
  alter vload_level dc = 0
  alter @vbias_en_source[pwl] = [ 0 $&vdd_nominal 1 $&vdd_nominal ]
  alter @ven_source[pwl] = [ 0 $&vdd_nominal 1 $&vdd_nominal ]
  alter @vfast_source[pwl] = [ 0 0 1 0 ]
  alter @vdco_en_source[pwl] = [ 0 0 2n 0 2.05n $&vdd_nominal ]
  let half_supply = vdd_nominal / 2
  set half = "$&half_supply"
  save v(vdd) v(vreg) v(dco_out) i(vmeter_dco)

  foreach tone_sign 1 -1
    let tone = $tone_sign * 5m
    alter @vtone[sin] = [ 0 $&tone 1meg ]
    alter vrange2 dc = $&vdd_nominal
    alter vrange1 dc = 0
    alter vrange0 dc = 0
    alter vband3 dc = $&vdd_nominal
    alter vband2 dc = 0
    alter vband1 dc = 0
    alter vband0 dc = 0
    stop when time > 0.2u
    tran 35p 1.8u

    * Setting for 0.75 GHz at fine code 128 inside the same run: a binary
    * search over range at band 8, one over band, then the band above, with ten
    * periods measured at the end of each trial. A trial takes 70 ns after a range
    * step, which settles slowly, and 42 ns after a band step. A setting is
    * range x 16 + band.
    * The rail is still recovering from the DCO start, so trials read a little
    * low. The second run replays the settings of the first.
    let target = 0.75e9
    let range = 0
    let band = 0
    let step = 4
    let setting = 4 * 16 + 8
    let band_freq = 0
    let trial = 0
    while trial < 8
      let now = time[length(time) - 1]
      if $tone_sign > 0
        let from = now - 45n
        if trial > 3
          let from = now - 17n
        end
        let trial_period = -1
        meas tran trial_period trig v(dco_out) val=$half rise=1 td=$&from targ v(dco_out) val=$half rise=11 td=$&from
        let freq = 0
        if trial_period > 0
          let freq = 10 / trial_period
        end
        echo "setting trial: range $&range band $&band step $&step, setting $&setting at $&freq Hz"
        if trial < 3
          if freq < target
            let range = floor(setting / 16)
          end
          let step = floor(step / 2)
          if step < 1
            let step = 8
            let setting = 16 * range + 8
          else
            let setting = 16 * (range + step) + 8
          end
        else
          if trial < 7
            if freq < target
              let band = setting - 16 * range
              let band_freq = freq
            end
            let step = floor(step / 2)
            let setting = 16 * range + band + step
            if step < 1
              let setting = 16 * range + band + 1
            end
            if setting - 16 * range > 15
              let setting = 16 * range + 15
            end
          else
            let setting = 16 * range + band
            if band < 15
              if abs(freq - target) < abs(band_freq - target)
                let setting = 16 * range + band + 1
              end
            end
          end
        end
        set setting_$&trial = "$&setting"
      else
        if trial = 0
          let setting = $setting_0
        end
        if trial = 1
          let setting = $setting_1
        end
        if trial = 2
          let setting = $setting_2
        end
        if trial = 3
          let setting = $setting_3
        end
        if trial = 4
          let setting = $setting_4
        end
        if trial = 5
          let setting = $setting_5
        end
        if trial = 6
          let setting = $setting_6
        end
        if trial = 7
          let setting = $setting_7
        end
      end
      let bits = floor(setting / 16)
      let level = floor(bits / 4) * vdd_nominal
      alter vrange2 dc = $&level
      let level = (floor(bits / 2) - 2 * floor(bits / 4)) * vdd_nominal
      alter vrange1 dc = $&level
      let level = (bits - 2 * floor(bits / 2)) * vdd_nominal
      alter vrange0 dc = $&level
      let bits = setting - 16 * floor(setting / 16)
      let level = floor(bits / 8) * vdd_nominal
      alter vband3 dc = $&level
      let level = (floor(bits / 4) - 2 * floor(bits / 8)) * vdd_nominal
      alter vband2 dc = $&level
      let level = (floor(bits / 2) - 2 * floor(bits / 4)) * vdd_nominal
      alter vband1 dc = $&level
      let level = (bits - 2 * floor(bits / 2)) * vdd_nominal
      alter vband0 dc = $&level
      delete all
      let trial = trial + 1
      if trial < 8
        let finish = now + 70n
        if trial > 3
          let finish = now + 42n
        end
        stop when time > $&finish
      end
      resume
    end
    let dco_range = floor(setting / 16)
    let dco_band = setting - 16 * dco_range

    * The fit covers one whole period of the tone. Two periods cost 3.4 more
    * CPU-minutes and moved psrr_db by 0.13 dB at tt.
    let window_start = 0.8u
    let window_middle = 1.3u
    let window_end = 1.8u
    let dco_period = -1
    let dco_current = -1
    let vreg_first = -1
    let vreg_second = -1
    meas tran dco_period trig v(dco_out) val=$half rise=1 td=$&window_start targ v(dco_out) val=$half rise=701 td=$&window_start
    meas tran dco_current avg i(vmeter_dco) from=$&window_start to=$&window_end
    meas tran vreg_first avg v(vreg) from=$&window_start to=$&window_middle
    meas tran vreg_second avg v(vreg) from=$&window_middle to=$&window_end
    let dco_ghz = -1
    if dco_period > 0
      let dco_ghz = 700 / dco_period / 1e9
    end
    let dco_ma = dco_current * 1000
    let vreg_drift_mv = (vreg_second - vreg_first) * 1000
    set dco_band = "$&dco_band"
    set dco_range = "$&dco_range"
    if $tone_sign > 0
      set setting_plus = "$&setting"
    else
      set setting_minus = "$&setting"
    end
    set dco_ghz = "$&dco_ghz"
    set dco_ma = "$&dco_ma"
    set vreg_dco_v = "$&vreg_second"
    set vreg_first = "$&vreg_first"
    set vreg_drift_mv = "$&vreg_drift_mv"
    set window_start = "$&window_start"
    set window_length = 1e-6

    * Least squares on 1, t, t^2, sin and cos by Gram-Schmidt. The 35 ps grid
    * averages away the DCO's own ripple.
    linearize v(vdd) v(vreg)
    let inside = (time ge $window_start) * (time le ($window_start + $window_length))
    let x = inside * (time - $window_start) / $window_length
    let basis_sin = inside * sin(2 * pi * 1e6 * time)
    let basis_cos = inside * cos(2 * pi * 1e6 * time)
    let e1 = inside / sqrt(mean(inside))
    let w2 = x - mean(x * e1) * e1
    let e2 = w2 / sqrt(mean(w2 * w2))
    let w3 = x * x - mean(x * x * e1) * e1 - mean(x * x * e2) * e2
    let e3 = w3 / sqrt(mean(w3 * w3))
    let w4 = basis_sin - mean(basis_sin * e1) * e1 - mean(basis_sin * e2) * e2 - mean(basis_sin * e3) * e3
    let r44 = sqrt(mean(w4 * w4))
    let e4 = w4 / r44
    let r45 = mean(basis_cos * e4)
    let w5 = basis_cos - mean(basis_cos * e1) * e1 - mean(basis_cos * e2) * e2 - mean(basis_cos * e3) * e3 - r45 * e4
    let r55 = sqrt(mean(w5 * w5))
    let e5 = w5 / r55
    let vreg_cos = mean(v(vreg) * e5) / r55
    let vreg_sin = (mean(v(vreg) * e4) - r45 * vreg_cos) / r44
    let vdd_cos = mean(v(vdd) * e5) / r55
    let vdd_sin = (mean(v(vdd) * e4) - r45 * vdd_cos) / r44
    if $tone_sign > 0
      set vreg_sin_plus = "$&vreg_sin"
      set vreg_cos_plus = "$&vreg_cos"
      set vdd_sin_plus = "$&vdd_sin"
      set vdd_cos_plus = "$&vdd_cos"
    end
  end

  * difference of the two runs
  let vreg_tone_mv = 500 * sqrt(($vreg_sin_plus - vreg_sin)^2 + ($vreg_cos_plus - vreg_cos)^2)
  let vdd_tone_mv = 500 * sqrt(($vdd_sin_plus - vdd_sin)^2 + ($vdd_cos_plus - vdd_cos)^2)
  let single_tone_mv = 1000 * sqrt(vreg_sin^2 + vreg_cos^2)
  let psrr_db = 20 * log10(vdd_tone_mv / vreg_tone_mv)
  let psrr_single_db = 20 * log10(5 / single_tone_mv)

  * Fail rather than report on the wrong condition: the DCO must run near
  * 0.75 GHz on the same codes in both runs, the tone must be the one applied,
  * and vreg must be near its settled value. A slow drift is allowed, because
  * it drops out of the difference (8 mV over the window at ss).
  if $dco_ghz < 0.7 or $dco_ghz > 0.8
    echo "rejection run: DCO at $dco_ghz GHz, not near 0.75 GHz"
    let psrr_db = -1
  end
  if $setting_plus ne $setting_minus
    echo "rejection run: setting $setting_plus in the first run and $setting_minus in the second"
    let psrr_db = -1
  end
  if abs(vdd_tone_mv - 5) > 0.05
    echo "rejection run: the tone on vdd reads $&vdd_tone_mv mV"
    let psrr_db = -1
  end
  if abs($vreg_drift_mv) > 20 or $vreg_first < 0
    echo "rejection run: vreg moved $vreg_drift_mv mV between the two halves of the window"
    let psrr_db = -1
  end
  echo "dco_range = $dco_range"
  echo "dco_band = $dco_band"
  echo "dco_ghz = $dco_ghz"
  echo "dco_ma = $dco_ma"
  echo "vreg_dco_v = $vreg_dco_v"
  echo "vreg_drift_mv = $vreg_drift_mv"
  echo "vreg_tone_mv = $&vreg_tone_mv"
  echo "psrr_single_db = $&psrr_single_db"
  echo "psrr_db = $&psrr_db"

  * back to the start-up conditions
  alter vload_level dc = $&load_nominal
  alter @vbias_en_source[pwl] = [ 0 0 100n 0 110n $&vdd_nominal ]
  alter @ven_source[pwl] = [ 0 0 1.2u 0 1.21u $&vdd_nominal ]
  alter @vfast_source[pwl] = [ 0 0 1.2u 0 1.21u $&vdd_nominal 2.2u $&vdd_nominal 2.21u 0 ]
  alter @vdco_en_source[pwl] = [ 0 0 1 0 ]
  alter @vtone[sin] = [ 0 0 1meg ]
  save all
end

* Dropout under the DCO's largest current runs once, in the run at no load.
if load_nominal = 0
  alter @vbias_en_source[pwl] = [ 0 $&vdd_nominal 1 $&vdd_nominal ]
  alter @ven_source[pwl] = [ 0 $&vdd_nominal 1 $&vdd_nominal ]
  alter @vfast_source[pwl] = [ 0 0 1 0 ]
  let half_supply = vdd_nominal / 2
  set half = "$&half_supply"

  * The DCO runs at its top setting (range 7, band 15, fine 255) from an operating
  * point with its ring on, so the regulator starts loaded, and a 0.5 ns low pulse
  * on en starts the ring. Its mean current then loads the regulator as the ideal
  * load in an operating point with the DCO off.
  alter vrange2 dc = $&vdd_nominal
  alter vrange1 dc = $&vdd_nominal
  alter vrange0 dc = $&vdd_nominal
  alter vband3 dc = $&vdd_nominal
  alter vband2 dc = $&vdd_nominal
  alter vband1 dc = $&vdd_nominal
  alter vband0 dc = $&vdd_nominal
  alter vfine_low dc = $&vdd_nominal
  alter @vdco_en_source[pwl] = [ 0 $&vdd_nominal 1n $&vdd_nominal 1.05n 0 1.5n 0 1.55n $&vdd_nominal ]
  save v(vreg) v(dco_out) i(vmeter_dco)
  tran 26p 300n
  let top_current = -1
  let top_period = -1
  meas tran top_current avg i(vmeter_dco) from=200n to=300n
  meas tran top_period trig v(dco_out) val=$half rise=1 td=200n targ v(dco_out) val=$half rise=21 td=200n
  let dco_top_ma = top_current * 1000
  let dco_top_ghz = -1
  if top_period > 0
    let dco_top_ghz = 20 / top_period / 1e9
  end
  set top_valid = 1
  if top_current < 0 or top_period < 0
    echo "top setting run: no DCO current or no edges"
    set top_valid = 0
  end
  echo "dco_top_ghz = $&dco_top_ghz"
  echo "dco_top_ma = $&dco_top_ma"
  alter @vdco_en_source[pwl] = [ 0 0 1 0 ]
  alter vload_level dc = $&top_current
  op
  let dropout_dco_mv = (vdd_nominal - v(vreg)) * 1000
  if $top_valid = 0
    let dropout_dco_mv = -1
  end
  echo "dropout_dco_mv = $&dropout_dco_mv"

  alter vload_level dc = $&load_nominal
  alter @vbias_en_source[pwl] = [ 0 0 100n 0 110n $&vdd_nominal ]
  alter @ven_source[pwl] = [ 0 0 1.2u 0 1.21u $&vdd_nominal ]
  alter @vfast_source[pwl] = [ 0 0 1.2u 0 1.21u $&vdd_nominal 2.2u $&vdd_nominal 2.21u 0 ]
  save all
end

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
