TDC bench: PVT_CAP compensation search, step and power

.include $ROOT/netlist/drivers.spice
.include $ROOT/netlist/tdc.spice

.param ref_duty=0.5
.param ref_period=10n
.param ref_high={ref_duty*ref_period}
.param code=32
.param comp_on=1
.param phase_switch=24.5n

* supplies, the TDC on its own source for power
vdd vdd 0 {vdd}
vtdc vdd_tdc 0 {vdd}

* bias
ven en_src 0 {vdd}
xen en_src en vdd 0 logic_drv
xbias vdd 0 en ibias_ldo ibias_dco ibias bias

* reference and divider, aligned
vref ref_src 0 pulse(0 {vdd} 1n 40p 40p {ref_high-40p} {ref_period})
vdiv div_src 0 pulse(0 {vdd} 1n 40p 40p {ref_high-40p} {ref_period})
xref ref_src ref vdd 0 logic_drv
xdiv div_src div vdd 0 logic_drv
xpfd vdd 0 ref div up dn pfd

* comp and phase from the logic
vcomp comp_src 0 {vdd*comp_on}
vphase phase_src 0 pwl(0 0 {phase_switch} 0 {phase_switch+50p} {vdd})
xcomp comp_src comp vdd 0 logic_drv
xphase phase_src phase vdd 0 logic_drv

* PVT_CAP bits
.func bit(n) {floor(code/2**n) - 2*floor(code/2**(n+1))}
vc5 c5_src 0 {vdd*bit(5)}
vc4 c4_src 0 {vdd*bit(4)}
vc3 c3_src 0 {vdd*bit(3)}
vc2 c2_src 0 {vdd*bit(2)}
vc1 c1_src 0 {vdd*bit(1)}
vc0 c0_src 0 {vdd*bit(0)}
xc5 c5_src pvt_cap5 vdd 0 logic_drv
xc4 c4_src pvt_cap4 vdd 0 logic_drv
xc3 c3_src pvt_cap3 vdd 0 logic_drv
xc2 c2_src pvt_cap2 vdd 0 logic_drv
xc1 c1_src pvt_cap1 vdd 0 logic_drv
xc0 c0_src pvt_cap0 vdd 0 logic_drv

xtdc vdd_tdc 0 ibias up dn ref comp phase pvt_cap5 pvt_cap4 pvt_cap3 pvt_cap2 pvt_cap1 pvt_cap0
+ q27 q26 q25 q24 q23 q22 q21 q20 q19 q18 q17 q16 q15 q14 q13 q12 q11 q10 q9 q8 q7 q6 q5 q4 q3 q2 q1 q0 sign tdc

* logic inputs on every output
xl0 q0 0 logic_load
xl1 q1 0 logic_load
xl2 q2 0 logic_load
xl3 q3 0 logic_load
xl4 q4 0 logic_load
xl5 q5 0 logic_load
xl6 q6 0 logic_load
xl7 q7 0 logic_load
xl8 q8 0 logic_load
xl9 q9 0 logic_load
xl10 q10 0 logic_load
xl11 q11 0 logic_load
xl12 q12 0 logic_load
xl13 q13 0 logic_load
xl14 q14 0 logic_load
xl15 q15 0 logic_load
xl16 q16 0 logic_load
xl17 q17 0 logic_load
xl18 q18 0 logic_load
xl19 q19 0 logic_load
xl20 q20 0 logic_load
xl21 q21 0 logic_load
xl22 q22 0 logic_load
xl23 q23 0 logic_load
xl24 q24 0 logic_load
xl25 q25 0 logic_load
xl26 q26 0 logic_load
xl27 q27 0 logic_load
xlsign sign 0 logic_load

.options method=trap

.control
* Scalars live in the const plot, because every tran opens a new plot and drops the
* vectors made in the previous one. Results cross over as shell variables.

* Phase starts low. The high phase is read from the second reference pulse (stop near 18.5 ns,
* read at 22 ns), because the first one leaves the front end's RC from 0 V rather than from its
* periodic level and arrives about 0.5 ns late. Phase rises at 24.5 ns while the delayed reference
* is high, which resets the line, and the low phase is stopped near 33.5 ns and read at 40 ns.
setplot const
let code = 32
let previous_code = -1
let previous_sum = -1
let held = -1
let cal_fail = 0
let trials = 0
let steps = vector(5)
let codes = vector(5)

while trials < 64
  alterparam code = $&code
  reset
  tran 20p 40n
  let half = v(vdd)[0]/2

  * high phase
  let high_count = 0
  let k = 0
  while k < 28
    meas tran qk find v(q$&k) at=22n
    if qk > half
      let high_count = high_count + 1
    end
    let k = k + 1
  end

  * low phase
  let low_count = 0
  let k = 0
  while k < 28
    meas tran qk find v(q$&k) at=40n
    if qk > half
      let low_count = low_count + 1
    end
    let k = k + 1
  end
  set high_text = $&high_count
  set low_text = $&low_count
  set half_text = $&half

  setplot const
  let sum = $high_text + $low_text
  echo "trial code $&code high $high_text low $low_text sum $&sum"
  let trials = trials + 1

  if sum = 50
    let held = code
    break
  end
  if previous_sum >= 0
    if (previous_sum - 50)*(sum - 50) < 0
      if abs(previous_sum - 50) < abs(sum - 50)
        let held = previous_code
      else
        let held = code
      end
      break
    end
  end
  if code = 0 | code = 63
    let cal_fail = 1
    let held = code
    break
  end

  let previous_code = code
  let previous_sum = sum
  if sum > 50
    let code = code + 1
  else
    let code = code - 1
  end
end
if held < 0
  let cal_fail = 1
  let held = code
end

* power in normal mode at the held code, zero phase offset
alterparam code = $&held
alterparam comp_on = 0
reset
tran 20p 30n
meas tran tdc_current avg i(vtdc) from=20n to=30n
let power_value = -tdc_current*v(vdd)[0]*1e3
set power_text = $&power_value
setplot const

* Step runs keep phase low and stretch the reference high time to 20 ns, so the start
* edge runs the whole line from a reset line even at the slowest code.
alterparam comp_on = 1
alterparam phase_switch = 1u
alterparam ref_period = 40n
alterparam ref_high = 20n

let codes[0] = held
if held < 63
  let codes[1] = held + 1
else
  let codes[1] = held - 1
end
let codes[2] = 32
let codes[3] = 0
let codes[4] = 63
let n = 0
while n < 5
  let c = codes[n]
  alterparam code = $&c
  reset
  tran 20p 20n
  let t_first = -1
  let t_last = -1
  meas tran t_first when v(xtdc.xline.tap2)=$half_text rise=1 from=2n
  meas tran t_last when v(xtdc.xline.tap27)=$half_text rise=1 from=2n
  let step_value = -1
  if t_first > 0 & t_last > t_first
    let step_value = (t_last - t_first)/25*1e12
  end
  set step_text = $&step_value
  setplot const
  let steps[n] = $step_text
  let n = n + 1
end

let step_ps = steps[0]
let untrimmed_step_ps = steps[2]
let step_code0_ps = steps[3]
let step_code63_ps = steps[4]
let code_pct = abs(steps[1] - steps[0])/steps[0]*100

* line delay that a count sum of 50 stands for, less one period, per phase
let offset_ps = (50*step_ps - 10000)/2

echo "step_ps = $&step_ps"
echo "untrimmed_step_ps = $&untrimmed_step_ps"
echo "cal_code = $&held"
echo "cal_fail = $&cal_fail"
echo "code_pct = $&code_pct"
echo "offset_ps = $&offset_ps"
echo "step_code0_ps = $&step_code0_ps"
echo "step_code63_ps = $&step_code63_ps"
echo "power_mw = $power_text"
echo "search_trials = $&trials"
.endc

.end
