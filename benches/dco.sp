DCO range search, band maps, fine step, duty, regulator current, vreg and temperature sensitivity
.include $ROOT/netlist/drivers.spice
.csparam vdd_nominal = {vdd}

* supply
vsupply vdd 0 {vdd}

* bias and regulator
* fast_start stays low, so vreg follows vdd through the reference filter.
vbias_en_source bias_en_source 0 {vdd}
xbias_en bias_en_source bias_en vdd 0 logic_drv
vfast_start_source fast_start_source 0 0
xfast_start fast_start_source fast_start vdd 0 logic_drv
xbias vdd 0 bias_en ibias_ldo ibias_dco ibias_tdc bias
xldo vdd 0 bias_en fast_start ibias_ldo vreg ldo
xtdc_reference ibias_tdc ibias_tdc 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* ammeter on the DCO rail
vreg_meter vreg vreg_dco 0

* regulator preload for the fresh runs
* It draws the running DCO current less what the ring draws at its metastable
* operating point, so that a fresh run starts with vreg settled, and it switches off
* as the ring starts. It stays off in the main run.
vpreload_source preload_source 0 pwl(0 0 1 0)
xpreload preload_source preload_on vdd 0 logic_drv
rpreload vreg preload_mid 1meg
xpreload_switch preload_mid preload_on 0 0 sky130_fd_pr__nfet_01v8 w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58

* DCO enable and codes
* The DCO is on at the operating point, so the regulator starts loaded, and a
* 0.5 ns low pulse on en starts the ring from a known state rather than from its
* metastable point.
ven_source en_source 0 pwl(0 {vdd} 1n {vdd} 1.05n 0 1.5n 0 1.55n {vdd})
xen en_source en vdd 0 logic_drv
vrange2 range2_source 0 0
vrange1 range1_source 0 0
vrange0 range0_source 0 0
xrange2 range2_source range2 vdd 0 logic_drv
xrange1 range1_source range1 vdd 0 logic_drv
xrange0 range0_source range0 vdd 0 logic_drv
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

xdco vreg_dco vdd 0 en fast_start ibias_dco range2 range1 range0 band3 band2 band1 band0
+ fine7 fine6 fine5 fine4 fine3 fine2 fine1 fine0 out dco

* loads on the output
vdivider_controls divider_controls_source 0 0
xdivider_controls divider_controls_source divider_controls vdd 0 logic_drv
xdivider vdd 0 out divider_controls divider_controls divider_clk divider_mod div23_cell
xdivider_clk_load divider_clk 0 logic_load
xdivider_mod_load divider_mod 0 logic_load
* The switch is represented by its two input inverters (clk_switch's M1 to M4), which
* are all of it that the DCO's output drives. The rest of the switch sits in reset here
* and cost over a third of the run's CPU time.
xswitch_input_p switch_dco_b out vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xswitch_input_n switch_dco_b out 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xswitch_clock_p switch_dco_clock switch_dco_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xswitch_clock_n switch_dco_clock switch_dco_b 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* the nine flop gates that dco_clk drives in the switch
Cswitch_clock switch_dco_clock 0 8f
* about 60 um of metal from the DCO to the divider and the switch
Cw_out out 0 10f

.options klu method=trap
.control
set num_threads=1

* The main run is one transient, paused at the end of every segment so that the
* next codes can be chosen from what was measured.
let settle_time = 60n
let segment = 10n
let wait = 2.5n
let range_wait = 30n
let last_range = -1
let target = 0.75
let top = 0.8

* band maps, index 32 * range + 2 * band + (fine = 255), -1 where not run
let map = vector(256) * 0 - 1
let full = vector(8) * 0
let plan_range = vector(200) * 0
let plan_band = vector(200) * 0
let plan_fine = vector(200) * 0
let plan_count = 0

let set_range = 0
let set_band = 8
let set_fine = 128
let set_supply = vdd_nominal
let phase = 0
let next_phase = 0
let index = 0
let length_now = segment
let range_075 = 0
let range_bit = 4
let band_075 = -1
let fine_first = -1
let fine_075 = -1
let freq_minus = 0
let freq_plus = 0
let kdco = 0
let f_075 = 0
let current_ma = 0
let vreg_075 = 0
let range_080 = -1
let band_080 = -1
let extra_range = -1
let search_080 = 0
let fine_080 = -1
let fine_best = -1
let f_080 = 0
let duty_pct = 0
let tries_080 = 0
let failed = 0
let done = 0

save v(out) v(vreg_dco) i(vreg_meter)
stop when time > $&settle_time
tran 20p 4.5u

while done = 0
  let length_now = segment

  * range search at band 8, fine 128, as the logic runs it
  if phase = 0
    let set_range = range_075 + range_bit
    let set_band = 8
    let set_fine = 128
  end

  * band maps: every band at the searched range, and at the others the edges
  * that the range overlap and the overlap of bands 0, 1, 14 and 15 need
  if phase = 1
    let set_range = plan_range[index]
    let set_band = plan_band[index]
    let set_fine = plan_fine[index]
  end

  * the rest of a range that spans 0.8 GHz
  if phase = 4
    let set_range = plan_range[index]
    let set_band = plan_band[index]
    let set_fine = plan_fine[index]
  end

  * 0.75 GHz: gain over 32 codes, then one correction
  if phase = 2
    let set_range = range_075
    let set_band = band_075
    let set_fine = fine_first - 16 + 32 * index
    if index = 2
      let set_fine = fine_075
    end
  end

  * setting nearest 0.8 GHz from below
  if phase = 3
    let set_range = range_080
    let set_band = band_080
    let set_fine = fine_080
  end

  * apply range, band, fine code and supply
  let rest = set_range
  let level = floor(rest / 4) * set_supply
  alter vrange2 dc = $&level
  let rest = rest - 4 * floor(rest / 4)
  let level = floor(rest / 2) * set_supply
  alter vrange1 dc = $&level
  let level = (rest - 2 * floor(rest / 2)) * set_supply
  alter vrange0 dc = $&level
  let rest = set_band
  let level = floor(rest / 8) * set_supply
  alter vband3 dc = $&level
  let rest = rest - 8 * floor(rest / 8)
  let level = floor(rest / 4) * set_supply
  alter vband2 dc = $&level
  let rest = rest - 4 * floor(rest / 4)
  let level = floor(rest / 2) * set_supply
  alter vband1 dc = $&level
  let level = (rest - 2 * floor(rest / 2)) * set_supply
  alter vband0 dc = $&level
  let rest = set_fine
  let level = floor(rest / 128) * set_supply
  alter vfine7 dc = $&level
  let rest = rest - 128 * floor(rest / 128)
  let level = floor(rest / 64) * set_supply
  alter vfine6 dc = $&level
  let rest = rest - 64 * floor(rest / 64)
  let level = floor(rest / 32) * set_supply
  alter vfine5 dc = $&level
  let rest = rest - 32 * floor(rest / 32)
  let level = floor(rest / 16) * set_supply
  alter vfine4 dc = $&level
  let rest = rest - 16 * floor(rest / 16)
  let level = floor(rest / 8) * set_supply
  alter vfine3 dc = $&level
  let rest = rest - 8 * floor(rest / 8)
  let level = floor(rest / 4) * set_supply
  alter vfine2 dc = $&level
  let rest = rest - 4 * floor(rest / 4)
  let level = floor(rest / 2) * set_supply
  alter vfine1 dc = $&level
  let level = (rest - 2 * floor(rest / 2)) * set_supply
  alter vfine0 dc = $&level

  * A range step kicks the sink's gate, which takes about 40 ns to settle, so a
  * segment after a range change runs 30 ns longer before it is measured.
  if set_range <> last_range
    let length_now = length_now + range_wait
  end
  let last_range = set_range

  * run the segment
  let start = time[length(time) - 1]
  let finish = start + length_now
  let from = finish - segment + wait
  if finish > 4.45u
    echo stop: the main run reached its end at phase $&phase
    let failed = failed + 1
    let done = 1
  end
  delete all
  stop when time > $&finish
  resume

  * measure three periods
  * A crossing asked for after td can come back up to a few ps before it, so the
  * first rise is held to from with a 5 ps tolerance. A setting too slow for three
  * periods in one segment gets up to two more segments.
  let half = set_supply / 2
  let extensions = 0
  while extensions < 3
    let rise_first = -1
    let rise_last = -1
    let fall_first = -1
    meas tran rise_first when v(out)=$&half rise=1 td=$&from
    meas tran rise_last when v(out)=$&half rise=4 td=$&from
    meas tran fall_first when v(out)=$&half fall=1 td=$&rise_first
    if rise_last > rise_first
      break
    end
    if extensions < 2
      let finish = finish + segment
      delete all
      stop when time > $&finish
      resume
    end
    let extensions = extensions + 1
  end
  if rise_first < from - 5e-12
    echo stop: no rise after $&from s at range $&set_range band $&set_band fine $&set_fine
    let failed = failed + 1
  end
  if rise_last <= rise_first
    echo stop: no fourth rise within three segments after $&from s at range $&set_range band $&set_band fine $&set_fine
    let failed = failed + 1
  end
  if fall_first <= rise_first
    echo stop: no fall after the first rise at range $&set_range band $&set_band fine $&set_fine
    let failed = failed + 1
  end
  let period = (rise_last - rise_first) / 3
  let frequency = 1e-9 / period
  let high_time = fall_first - rise_first
  let reg_current = 0
  let reg_voltage = 0
  meas tran reg_current avg i(vreg_meter) from=$&rise_first to=$&rise_last
  meas tran reg_voltage avg v(vreg_dco) from=$&rise_first to=$&rise_last

  * range search result, then the map plan
  if phase = 0
    if frequency > target
      let range_075 = range_075
    else
      let range_075 = range_075 + range_bit
    end
    let range_bit = floor(range_bit / 2)
    if range_bit < 1
      * the searched range is mapped last, so the 0.75 GHz steps need no range change
      let full[range_075] = 1
      let plan_count = 0
      let k = 0
      while k < 8
        let r = k
        if k >= range_075
          let r = k + 1
        end
        if k = 7
          let r = range_075
        end
        let b = 0
        while b < 16
          let low_edge = full[r]
          let high_edge = full[r]
          if b < 2
            let low_edge = 1
          end
          if b > 13
            let high_edge = 1
          end
          if b = 0
            let high_edge = 1
          end
          if b = 15
            let low_edge = 1
          end
          * The first setting after a range change is run twice, because the sink gate
          * is still settling and the first reading of band 0 came out 1% low.
          if b = 0
            let plan_range[plan_count] = r
            let plan_band[plan_count] = 0
            let plan_fine[plan_count] = 0
            let plan_count = plan_count + 1
          end
          if low_edge > 0
            let plan_range[plan_count] = r
            let plan_band[plan_count] = b
            let plan_fine[plan_count] = 0
            let plan_count = plan_count + 1
          end
          if high_edge > 0
            let plan_range[plan_count] = r
            let plan_band[plan_count] = b
            let plan_fine[plan_count] = 255
            let plan_count = plan_count + 1
          end
          let b = b + 1
        end
        let k = k + 1
      end
      let next_phase = 1
      let index = 0
    end
  end

  * keep the map, then pick the band that holds 0.75 GHz nearest mid-code
  if phase = 1
    let map[32 * set_range + 2 * set_band + set_fine / 255] = frequency
    let index = index + 1
    if index >= plan_count
      let best = 1000
      let b = 0
      while b < 16
        let low = map[32 * range_075 + 2 * b]
        let high = map[32 * range_075 + 2 * b + 1]
        let code = floor(255 * (target - low) / (high - low) + 0.5)
        if code >= 16
          if code <= 239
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
        echo stop: no band of range $&range_075 holds 0.75 GHz within fine codes 16 to 239
        let failed = failed + 1
        let done = 1
      end
      let next_phase = 2
      let index = 0
    end
  end

  * fine gain and the 0.75 GHz setting
  if phase = 2
    if index = 0
      let freq_minus = frequency
    end
    if index = 1
      let freq_plus = frequency
      let kdco = (freq_plus - freq_minus) / 32
      let code = fine_first + floor((target - (freq_minus + freq_plus) / 2) / kdco + 0.5)
      let fine_075 = code
      if code < 0
        let fine_075 = 0
      end
      if code > 255
        let fine_075 = 255
      end
    end
    if index = 2
      let f_075 = frequency
      let current_ma = 1000 * reg_current
      let vreg_075 = reg_voltage
      let search_080 = 1
      let next_phase = 3
    end
    let index = index + 1
  end

  * approach 0.8 GHz from below, at most four tries
  if phase = 3
    if frequency <= top
      if frequency > f_080
        let f_080 = frequency
        let fine_best = fine_080
        let duty_pct = 100 * high_time / period
      end
    end
    let slope = (map[32 * range_080 + 2 * band_080 + 1] - map[32 * range_080 + 2 * band_080]) / 255
    let move = floor((top - frequency) / slope)
    let fine_080 = fine_080 + move
    if fine_080 < 0
      let fine_080 = 0
    end
    if fine_080 > 255
      let fine_080 = 255
    end
    let tries_080 = tries_080 + 1
    if move = 0
      let tries_080 = 4
    end
    if tries_080 >= 4
      let done = 1
    end
  end

  * the rest of a range that spans 0.8 GHz, mapped when no band mapped so far holds it
  if phase = 4
    let map[32 * set_range + 2 * set_band + set_fine / 255] = frequency
    let index = index + 1
    if index >= plan_count
      let search_080 = 1
    end
  end

  * setting nearest 0.8 GHz, preferring the 0.75 GHz range
  * A band of another range carries 1000 on its distance from mid-code, so the search
  * starts above that to let such a band be chosen.
  if search_080 > 0
    let search_080 = 0
    let best = 100000
    let r = 0
    while r < 8
      let b = 0
      while b < 16
        let low = map[32 * r + 2 * b]
        let high = map[32 * r + 2 * b + 1]
        let code = -1
        if low > 0
          if high > low
            let code = floor(255 * (top - low) / (high - low))
          end
        end
        if low > 0
          if code >= 0
            if code <= 255
              let distance = abs(code - 128)
              if r <> range_075
                let distance = distance + 1000
              end
              if distance < best
                let best = distance
                let range_080 = r
                let band_080 = b
                let fine_080 = code
              end
            end
          end
        end
        let b = b + 1
      end
      let r = r + 1
    end
    let next_phase = 3
    if range_080 < 0
      if extra_range < 0
        let r = 0
        while r < 8
          let low = map[32 * r]
          let high = map[32 * r + 31]
          if extra_range < 0
            if low > 0
              if low <= top
                if high >= top
                  let extra_range = r
                end
              end
            end
          end
          let r = r + 1
        end
        if extra_range >= 0
          * its first setting runs twice, as after every range change
          let plan_count = 0
          let k = 0
          while k < 32
            if map[32 * extra_range + k] < 0
              if plan_count = 0
                let plan_range[0] = extra_range
                let plan_band[0] = floor(k / 2)
                let plan_fine[0] = 255 * (k - 2 * floor(k / 2))
                let plan_count = 1
              end
              let plan_range[plan_count] = extra_range
              let plan_band[plan_count] = floor(k / 2)
              let plan_fine[plan_count] = 255 * (k - 2 * floor(k / 2))
              let plan_count = plan_count + 1
            end
            let k = k + 1
          end
          let next_phase = 4
          let index = 0
        end
      end
      if next_phase = 3
        echo stop: no band of any range reaches 0.8 GHz within its fine codes, and no range spans it from band 0 to band 15
        let failed = failed + 1
        let done = 1
      end
    end
  end

  let phase = next_phase
end

* band map table, frequencies in GHz
echo range  band  f_fine0_ghz  f_fine255_ghz
let r = 0
while r < 8
  let b = 0
  while b < 16
    let low = map[32 * r + 2 * b]
    let high = map[32 * r + 2 * b + 1]
    if low > 0
      if high > 0
        echo $&r  $&b  $&low  $&high
      end
    end
    let b = b + 1
  end
  let r = r + 1
end

* the same at the searched range, in the form the loop's plots read
echo band  f_fine0_ghz  f_fine255_ghz
let b = 0
while b < 16
  let low = map[32 * range_075 + 2 * b]
  let high = map[32 * range_075 + 2 * b + 1]
  echo $&b  $&low  $&high
  let b = b + 1
end

* figures over every setting
let fmin_ghz = map[0]
let fmax_ghz = map[255]
let overlap_pct = 1000
let range_overlap_pct = 1000
let largest_step = 0
let r = 0
while r < 8
  let b = 0
  while b < 15
    let low = map[32 * r + 2 * b]
    let high = map[32 * r + 2 * b + 1]
    let next_low = map[32 * r + 2 * b + 2]
    let next_high = map[32 * r + 2 * b + 3]
    if high > 0
      if next_low > 0
        let span = high - low
        if low < 0
          let span = next_high - next_low
        end
        let share = 100 * (high - next_low) / span
        if share < overlap_pct
          let overlap_pct = share
        end
      end
    end
    if r = range_075
      let step = (map[32 * r + 2 * b + 2] - low + map[32 * r + 2 * b + 3] - high) / 2
      if step > largest_step
        let largest_step = step
      end
    end
    let b = b + 1
  end
  if r < 7
    let next_low = map[32 * (r + 1)]
    let next_high = map[32 * (r + 1) + 1]
    let share = 100 * (map[32 * r + 31] - next_low) / (next_high - next_low)
    if share < range_overlap_pct
      let range_overlap_pct = share
    end
  end
  let r = r + 1
end
let fine_span_bands = (map[32 * range_075 + 2 * band_075 + 1] - map[32 * range_075 + 2 * band_075]) / largest_step
let fine_step_mhz = 1000 * kdco
let kdco_mhz = 1000 * kdco

* range first, so that it is reported even when a later search fails
echo fmin_ghz = $&fmin_ghz
echo fmax_ghz = $&fmax_ghz
echo overlap_pct = $&overlap_pct
echo range_overlap_pct = $&range_overlap_pct
if fine_best < 0
  echo stop: no try at 0.8 GHz came out at or below it
  let failed = failed + 1
end
if f_080 < top - 0.01
  echo stop: no setting lies within 10 MHz below 0.8 GHz, the best is $&f_080 GHz
  let failed = failed + 1
end
if failed > 0
  echo stop: $&failed checks failed, the last in phase $&phase (0 range search, 1 band maps, 2 the 0.75 GHz setting, 3 the 0.8 GHz setting, 4 the extra band map), each named on its stop line above
  quit 1
end
echo fine_span_bands = $&fine_span_bands
echo fine_step_mhz = $&fine_step_mhz
echo range_075 = $&range_075
echo band_075 = $&band_075
echo fine_075 = $&fine_075
echo f_075_ghz = $&f_075
echo kdco_mhz = $&kdco_mhz
echo current_ma = $&current_ma
echo vreg_075_v = $&vreg_075
echo range_080 = $&range_080
echo band_080 = $&band_080
echo fine_080 = $&fine_best
echo f_080_ghz = $&f_080
echo duty_pct = $&duty_pct

* vreg sensitivity and temperature ends at the 0.75 GHz codes
* Each point is a fresh short transient from its own operating point, so the
* regulator and its reference filter start settled. A vreg step needs a vdd step,
* because vreg follows vdd x 5/6, so the figure also carries the supply
* dependence of ibias. The temperature ends run with option temp rather than
* reset, because reset would restore the codes as well. Each run is timed from
* 80 ns, because a ring started from its operating point runs fast at first (40%
* over its first 50 ns at ss, -40 C). A run that ends on a whole number of 20 ps
* steps can stop on a last step of 1e-23 s, so each ends 13 ps later.
let supply_high = vdd_nominal + 0.06
set supply_high_text = "$&supply_high"

* preload from the main run's currents, running and at its operating point
let idle_current = 0
meas tran idle_current find i(vreg_meter) at=0.5n
let preload_ohm = 1e9
if current_ma / 1000 > idle_current + 10u
  let preload_ohm = vreg_075 / (current_ma / 1000 - idle_current)
end
alter rpreload resistance = $&preload_ohm
alter @vpreload_source[pwl] = [ 0 $&vdd_nominal 1n $&vdd_nominal 1.05n 0 ]

* back to the 0.75 GHz codes
let rest = range_075
let level = floor(rest / 4) * vdd_nominal
alter vrange2 dc = $&level
let rest = rest - 4 * floor(rest / 4)
let level = floor(rest / 2) * vdd_nominal
alter vrange1 dc = $&level
let level = (rest - 2 * floor(rest / 2)) * vdd_nominal
alter vrange0 dc = $&level
let rest = band_075
let level = floor(rest / 8) * vdd_nominal
alter vband3 dc = $&level
let rest = rest - 8 * floor(rest / 8)
let level = floor(rest / 4) * vdd_nominal
alter vband2 dc = $&level
let rest = rest - 4 * floor(rest / 4)
let level = floor(rest / 2) * vdd_nominal
alter vband1 dc = $&level
let level = (rest - 2 * floor(rest / 2)) * vdd_nominal
alter vband0 dc = $&level
let rest = fine_075
let level = floor(rest / 128) * vdd_nominal
alter vfine7 dc = $&level
let rest = rest - 128 * floor(rest / 128)
let level = floor(rest / 64) * vdd_nominal
alter vfine6 dc = $&level
let rest = rest - 64 * floor(rest / 64)
let level = floor(rest / 32) * vdd_nominal
alter vfine5 dc = $&level
let rest = rest - 32 * floor(rest / 32)
let level = floor(rest / 16) * vdd_nominal
alter vfine4 dc = $&level
let rest = rest - 16 * floor(rest / 16)
let level = floor(rest / 8) * vdd_nominal
alter vfine3 dc = $&level
let rest = rest - 8 * floor(rest / 8)
let level = floor(rest / 4) * vdd_nominal
alter vfine2 dc = $&level
let rest = rest - 4 * floor(rest / 4)
let level = floor(rest / 2) * vdd_nominal
alter vfine1 dc = $&level
let level = (rest - 2 * floor(rest / 2)) * vdd_nominal
alter vfine0 dc = $&level

set f_075_text = "$&f_075"
save v(out) v(vreg_dco)
tran 20p 100.013n
let half = vdd_nominal / 2
let rise_first = -1
let rise_last = -1
meas tran rise_first when v(out)=$&half rise=1 td=80n
meas tran rise_last when v(out)=$&half rise=5 td=80n
meas tran reg_voltage avg v(vreg_dco) from=80n to=100n
if rise_first < 79.995n
  echo stop: the run at nominal vdd gave no edges
  quit 1
end
if rise_last <= rise_first
  echo stop: the run at nominal vdd gave no edges
  quit 1
end
let step_freq = 4e-9 / (rise_last - rise_first)
set step_freq_text = "$&step_freq"
set step_vreg_text = "$&reg_voltage"
echo f_075_fresh_ghz = $&step_freq

* A fresh run that is far off the main run at the same codes has not settled from
* the ring's start (at ss, -40 C it still reads 28% fast from 80 to 100 ns), so the
* vreg step and the temperature ends are not given from it.
set fresh_settled = 1
let fresh_error = abs(step_freq - $f_075_text) / $f_075_text
if fresh_error > 0.05
  echo stop: the fresh run is more than 5% off the main run at the 0.75 GHz codes, so no vreg_sens_mhz_per_v or temp_ratio
  set fresh_settled = 0
end

alter vsupply dc = $supply_high_text
tran 20p 100.013n
let supply_high = $supply_high_text
let half = supply_high / 2
let rise_first = -1
let rise_last = -1
meas tran rise_first when v(out)=$&half rise=1 td=80n
meas tran rise_last when v(out)=$&half rise=5 td=80n
meas tran reg_voltage avg v(vreg_dco) from=80n to=100n
if rise_first < 79.995n
  echo stop: the run with vdd 60 mV high gave no edges
  quit 1
end
if rise_last <= rise_first
  echo stop: the run with vdd 60 mV high gave no edges
  quit 1
end
let step_freq = 4e-9 / (rise_last - rise_first)
let freq_low = $step_freq_text
let vreg_low = $step_vreg_text
let vreg_sens_mhz_per_v = 1000 * (step_freq - freq_low) / (reg_voltage - vreg_low)
let vreg_step_mv = 1000 * (reg_voltage - vreg_low)
let step_settled = $fresh_settled
if abs(vreg_step_mv - 50) > 5
  echo stop: vreg moved $&vreg_step_mv mV for 60 mV on vdd instead of 50, so no vreg_sens_mhz_per_v
  let step_settled = 0
end
if step_settled > 0
  echo vreg_step_mv = $&vreg_step_mv
  echo vreg_sens_mhz_per_v = $&vreg_sens_mhz_per_v
end
alter vsupply dc = $&vdd_nominal

option temp=-40
tran 20p 100.013n
let half = vdd_nominal / 2
let rise_first = -1
let rise_last = -1
meas tran rise_first when v(out)=$&half rise=1 td=80n
meas tran rise_last when v(out)=$&half rise=5 td=80n
if rise_first < 79.995n
  echo stop: the run at -40 C gave no edges
  quit 1
end
if rise_last <= rise_first
  echo stop: the run at -40 C gave no edges
  quit 1
end
let end_freq = 4e-9 / (rise_last - rise_first)
set f_cold_text = "$&end_freq"

option temp=125
tran 20p 100.013n
let half = vdd_nominal / 2
let rise_first = -1
let rise_last = -1
meas tran rise_first when v(out)=$&half rise=1 td=80n
meas tran rise_last when v(out)=$&half rise=5 td=80n
if rise_first < 79.995n
  echo stop: the run at 125 C gave no edges
  quit 1
end
if rise_last <= rise_first
  echo stop: the run at 125 C gave no edges
  quit 1
end
let f_hot = 4e-9 / (rise_last - rise_first)
let f_cold = $f_cold_text
let temp_ratio = f_cold / f_hot
if f_hot > f_cold
  let temp_ratio = f_hot / f_cold
end
if $fresh_settled > 0
  echo f_cold_ghz = $&f_cold
  echo f_hot_ghz = $&f_hot
  echo temp_ratio = $&temp_ratio
end
.endc
.end
