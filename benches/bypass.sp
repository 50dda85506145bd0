* bypass bench: glitch-free switch and output buffer into 200 fF

.include $ROOT/netlist/drivers.spice

.param ref_duty=0.5
.param ref_period=10n dco_period=1.25n dco_duty=0.485 edge=50p
.param t_begin=40n t_rst=25.3n t_sel_up=63.7n t_sel_down=143.1n
.param t_sel_up2=223.9n t_dco_stop=300.2n t_force=310.4n t_duty=88.7n
.csparam t_begin={t_begin}
.csparam t_sel_up={t_sel_up}
.csparam t_sel_down={t_sel_down}
.csparam t_force={t_force}
.csparam t_duty={t_duty}

* supplies
vdd vdd 0 {vdd}
vss vss 0 0

* DCO stand-in, temporary: an ideal 0.8 GHz clock at the worst budgeted DCO duty
* through a logic driver, held high from t_dco_stop to stand for a stopped DCO
vdco_clock dco_clock 0 pulse(0 {vdd} 0.137n {edge} {edge} {dco_duty*dco_period-edge} {dco_period})
bdco_stop dco_source 0 v = time < t_dco_stop ? v(dco_clock) : {vdd}
xdrive_dco dco_source dco vdd vss logic_drv

* reference
vref_clock ref_source 0 pulse(0 {vdd} 1.31n {edge} {edge} {ref_duty*ref_period-edge} {ref_period})
xdrive_ref ref_source ref vdd vss logic_drv

* controls
vsel sel_source 0 pwl(0 0 t_sel_up 0 {t_sel_up+edge} {vdd} t_sel_down {vdd} {t_sel_down+edge} 0
+ t_sel_up2 0 {t_sel_up2+edge} {vdd})
xdrive_sel sel_source sel vdd vss logic_drv
vrst rst_source 0 pwl(0 0 t_rst 0 {t_rst+edge} {vdd})
xdrive_rst rst_source rst_n vdd vss logic_drv
vforce force_source 0 pwl(0 0 t_force 0 {t_force+edge} {vdd})
xdrive_force force_source force_ref vdd vss logic_drv

* switch, buffer and load
xswitch vdd vss dco ref sel rst_n force_ref switch_out clk_switch
xbuffer vdd vss switch_out clk_out clk_buf
cload clk_out vss 200f

.options method=trap
.save v(clk_out) v(dco) v(sel) v(force_ref) v(vdd)

.control
tran 2p 360n 0 5p

meas tran supply avg v(vdd) from=1n to=2n > /dev/null
let half = supply/2
let low20 = 0.2*supply
let high80 = 0.8*supply
let failures = 0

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

* shortest phase
let min_phase = 1
let i = 1
while i lt count
  let phase = cross_time[i] - cross_time[i-1]
  if phase lt min_phase
    let min_phase = phase
  end
  let i = i + 1
end

* crossing i rises when the output starts low and i is even
let sel_up_early = t_sel_up - 1n
let sel_down_early = t_sel_down - 1n
let force_early = t_force - 1n
meas tran sel_up_time when v(sel)=$&half rise=1 td=$&sel_up_early > /dev/null
meas tran sel_down_time when v(sel)=$&half fall=1 td=$&sel_down_early > /dev/null
meas tran force_time when v(force_ref)=$&half rise=1 td=$&force_early > /dev/null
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
  else
    let duty_out = duty_k
  end
  let node = node + 1
end

* a missing measure or switch event spoils every figure
if to_dco lt 0
  let failures = failures + 1
end
if to_ref lt 0
  let failures = failures + 1
end
if failures gt 0
  let min_phase = 0
  let worst_edge = 1
  let duty_in = 0
  let force_ok = 0
end

let min_phase_ps = min_phase*1e12
let edge_ps = worst_edge*1e12
let duty_shift_pct = (duty_out - duty_in)*100
let switch_ns_to_dco = to_dco*1e9
let switch_ns_to_ref = to_ref*1e9
let force_ref_ok = force_ok
echo "min_phase_ps = $&min_phase_ps"
echo "edge_ps = $&edge_ps"
echo "duty_shift_pct = $&duty_shift_pct"
echo "switch_ns_to_dco = $&switch_ns_to_dco"
echo "switch_ns_to_ref = $&switch_ns_to_ref"
echo "force_ref_ok = $&force_ref_ok"
echo "output_crossings = $&count"
echo "measure_failures = $&failures"
.endc

.end
