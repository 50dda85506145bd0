TDC bench: coarse trim, PVT_CAP compensation, step and power

.include $ROOT/netlist/drivers.spice
.include $ROOT/netlist/tdc.spice

.param ref_duty=0.5
.param ref_period=10n
.param ref_high={ref_duty*ref_period}
.param comp_on=1

.param code=32
.param coarse=1

* the high time, for the control block
vduty duty 0 dc {ref_high}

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
cw_ref ref 0 15f
xpfd vdd 0 ref div up dn pfd

* comp, phase, PVT_CAP and coarse bits from the logic
* These are DC sources that the control block alters between stops, each through the final
* inverter of a standard-cell output, so every source holds the inverse of its bit.
.func bit_b(c, n) {vdd*(1 - floor(c/2**n) + 2*floor(c/2**(n+1)))}
vcomp comp_src 0 dc {vdd*(1 - comp_on)}
vphase phase_src 0 dc {vdd}
vc5 c5_src 0 dc {bit_b(code,5)}
vc4 c4_src 0 dc {bit_b(code,4)}
vc3 c3_src 0 dc {bit_b(code,3)}
vc2 c2_src 0 dc {bit_b(code,2)}
vc1 c1_src 0 dc {bit_b(code,1)}
vc0 c0_src 0 dc {bit_b(code,0)}
vk1 k1_src 0 dc {bit_b(coarse,1)}
vk0 k0_src 0 dc {bit_b(coarse,0)}
xcomp comp_src comp vdd 0 logic_out_stage
xphase phase_src phase vdd 0 logic_out_stage
xc5 c5_src pvt_cap5 vdd 0 logic_out_stage
xc4 c4_src pvt_cap4 vdd 0 logic_out_stage
xc3 c3_src pvt_cap3 vdd 0 logic_out_stage
xc2 c2_src pvt_cap2 vdd 0 logic_out_stage
xc1 c1_src pvt_cap1 vdd 0 logic_out_stage
xc0 c0_src pvt_cap0 vdd 0 logic_out_stage
xk1 k1_src tdc_coarse1 vdd 0 logic_out_stage
xk0 k0_src tdc_coarse0 vdd 0 logic_out_stage

xtdc vdd_tdc 0 ibias up dn ref comp phase pvt_cap5 pvt_cap4 pvt_cap3 pvt_cap2 pvt_cap1 pvt_cap0 tdc_coarse1 tdc_coarse0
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

* time-step guard, tied to nothing else
* The tap times need steps of about 20 ps (a 1 ns limit reads the step 2% long), but the rest of a
* slot only needs the counts, and at that pace it would cost twice as much. The run therefore has
* a 1 ns step limit, and this source's own truncation error holds the step near 18 ps while it
* swings. It rests at the operating point, and the control block lets it swing only while the
* line is busy, from just before each rising edge to 1.5 ns after the high phase's stop, and from
* just before the low phase's start to 1.5 ns after its stop. A guard that rested over the whole
* low phase lost counts there. Its frequency is kept off the simple fractions of the step so that
* no sampling of it looks flat.
vguard guard 0 sin(0 0 6.7g)
cguard guard 0 1p

* KLU takes about a fifth less CPU than Sparse on this deck
.options method=trap klu

.control
* The whole calibration runs in one transient that stops at the logic's edges, where the control
* block reads the line and alters the sources. A code slot starts at a rising edge r. The high phase
* is measured from r, phase rises 0.1 ns after the falling edge, the low phase ends through the
* delayed reference, and phase falls 0.1 ns after the following falling edge. Those are the launch
* times of the top level's logic bridges. The high word is read at r + 10 ns and the low word at
* r + 20 ns, the rising edges where tdc_cal takes them.
* The logic launches the next code with the falling phase and decides on each sum a slot later.
* The bench decides at once instead, so it needs the low word before it launches the next code.
* It therefore waits one more cycle and launches the code 0.1 ns after the falling edge that
* follows r + 20 ns, which gives the code the same 5 ns before the next high window. The walk
* follows tdc_cal's rule on the same sums. A code change inside the low window, which the logic makes at the slow
* corners, is left out, and it moves the line by at most one PVT_CAP code for the last nanosecond.
*
* The run goes through these phases:
* - PVT_CAP 32 at coarse code 1 from the operating point, for the untrimmed step and sum.
* - The coarse search by tdc_cal's rule. Every coarse step restarts from the operating point at the
*   new code, which stands for the logic's 64-cycle wait, because ibias_tdc (about 23 pF of mirror
*   gates) settles within it. At ss and -40 C a read of PVT_CAP 32 after the simulated wait gave the
*   same sum as the restarted one.
*   The read of PVT_CAP 32 at the last coarse code counts for the walk.
* - The first two codes of the walk, then the far end of the bank.
* - A bracket search between them (the count sum falls as the code rises), then the walk over the
*   last codes, which reuses the bracket's reads.
* - The held code and its neighbour, where not read before, for the figures.
* - One cycle in normal mode at the held code, for the power.
*
* Scalars live in the const plot, and results of the tran plot cross over as shell variables. A
* measure that fails keeps its old value, so each one is preset to -1 and counted if it stays there.
* Every stop at a time has a twin that fires on the first step past it, because a timepoint can
* land just short of the stop, and the equality then never holds.

* only the nodes that the figures need, which keeps the long run light
save vdd xtdc.xline.tap2 xtdc.xline.tap7 xtdc.xline.tap12 xtdc.xline.tap22 vtdc#branch
save xtdc.start xtdc.stop xtdc.xfront.select
save q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13
save q14 q15 q16 q17 q18 q19 q20 q21 q22 q23 q24 q25 q26 q27
setplot const
let failures = 0
let target = 50
let reach = 3
let high_time = @vduty[dc]
let vdd_value = @vdd[dc]
let extra_slots = 0
let sums = vector(64)*0 - 1
let steps = vector(64)*0 - 1
let slots = 0

* stage 0 coarse search at PVT_CAP 32, 1 first walk codes, 2 end of the bank, 3 bisection,
* 4 walk over the last codes, 5 extra codes for the figures, 6 power, 7 done
let stage = 0
let coarse = 1
let coarse_moves = 0
let coarse_was_up = 0
let code = 32
let direction = 1
let walk_count = 0
let previous_sum = -1
let low_code = 32
let high_code = 32
let held = -1
let cal_fail = 0
let untrimmed_sum = -1
let untrimmed_step = -1
let restart = 1
let high_read = 9.9e-9
let low_guard = -1
let low_end = -1
let stop_high = -1
let stop_low = -1
let high_margin = -1
let low_margin = -1
let gating = 0
let timed = 0
let creep = 0
let r = 11e-9

while stage < 7

  * a coarse step restarts from the operating point
  if restart = 1
    set coarse_text = $&coarse
    set code_text = $&code
    alterparam coarse = $coarse_text
    alterparam code = $code_text
    reset
    let r = 11e-9
  end

  * A walk code that the bracket search has already read at this coarse code is taken from it.
  let known = 0
  if stage = 4
    if sums[code] >= 0
      let known = 1
    end
  end

  if known = 0

    * the guard swings from just before the rising edge
    let t_event = r - 0.5e-9
    set t_text = $&t_event
    delete all
    stop when time = $t_text
    stop when time > $t_text
    if restart = 1
      tran 20p 3u 0 1n
      set tran_plot = $curplot
    else
      resume
    end
    setplot const
    let restart = 0
    alter @vguard[sin] = [ 0 1 6.7g ]

    * phase rises after the falling edge
    let t_event = r + high_time + 0.1e-9
    set t_text = $&t_event
    delete all
    stop when time = $t_text
    stop when time > $t_text
    resume
    setplot const
    alter vphase dc = 0

    * taps of the high phase
    let t_event = r + high_read
    let tap_from = r
    let tap_to = r + high_time
    set t_text = $&t_event
    set tap_from_text = $&tap_from
    set tap_to_text = $&tap_to
    delete all
    stop when time = $t_text
    stop when time > $t_text
    resume
    setplot $tran_plot
    let half = v(vdd)[0]/2
    let n = length(time)
    * Tap crossings are found on the vectors, not by measure, because a slow code may not reach
    * tap 22 or even tap 12 before the high phase ends, and a failed measure is an error. The step
    * comes from the longest of the three spans that the high phase covers.
    let before = time[0,n-2]
    let after = time[1,n-1]
    let window = (before ge $tap_from_text) and (after le $tap_to_text)
    let v_before = v(xtdc.xline.tap2)[0,n-2]
    let v_after = v(xtdc.xline.tap2)[1,n-1]
    let crossing = (v_before lt half) and (v_after ge half) and window
    let t_cross = before + (half - v_before)/(v_after - v_before + 1e-12)*(after - before)
    let t_tap2 = vecmin(t_cross*crossing + (1 - crossing))
    let v_before = v(xtdc.xline.tap12)[0,n-2]
    let v_after = v(xtdc.xline.tap12)[1,n-1]
    let crossing = (v_before lt half) and (v_after ge half) and window
    let t_cross = before + (half - v_before)/(v_after - v_before + 1e-12)*(after - before)
    let t_tap12 = vecmin(t_cross*crossing + (1 - crossing))
    let v_before = v(xtdc.xline.tap7)[0,n-2]
    let v_after = v(xtdc.xline.tap7)[1,n-1]
    let crossing = (v_before lt half) and (v_after ge half) and window
    let t_cross = before + (half - v_before)/(v_after - v_before + 1e-12)*(after - before)
    let t_tap7 = vecmin(t_cross*crossing + (1 - crossing))
    let v_before = v(xtdc.xline.tap22)[0,n-2]
    let v_after = v(xtdc.xline.tap22)[1,n-1]
    let crossing = (v_before lt half) and (v_after ge half) and window
    let t_cross = before + (half - v_before)/(v_after - v_before + 1e-12)*(after - before)
    let t_tap22 = vecmin(t_cross*crossing + (1 - crossing))
    let step_value = -1
    if t_tap2 < 0.5 & t_tap7 < 0.5
      let step_value = (t_tap7 - t_tap2)/5*1e12
    end
    if t_tap2 < 0.5 & t_tap12 < 0.5
      let step_value = (t_tap12 - t_tap2)/10*1e12
    end
    if t_tap2 < 0.5 & t_tap22 < 0.5
      let step_value = (t_tap22 - t_tap2)/20*1e12
    end
    set step_text = $&step_value

    * the guard rests between the high phase's stop and the low phase's start
    setplot const
    if gating = 1
      alter @vguard[sin] = [ 0 0 6.7g ]
      let t_event = r + low_guard
      set t_text = $&t_event
      delete all
      stop when time = $t_text
      stop when time > $t_text
      resume
      setplot const
      alter @vguard[sin] = [ 0 1 6.7g ]
    end

    * phase falls after the next falling edge
    let t_event = r + 10e-9 + high_time + 0.1e-9
    set t_text = $&t_event
    delete all
    stop when time = $t_text
    stop when time > $t_text
    resume
    setplot const
    alter vphase dc = $&vdd_value

    * the guard rests once the low phase's stop has passed
    if gating = 1 & low_end > 10e-9 + high_time + 0.2e-9
      let t_event = r + low_end
      set t_text = $&t_event
      delete all
      stop when time = $t_text
      stop when time > $t_text
      resume
      setplot const
    end
    alter @vguard[sin] = [ 0 0 6.7g ]

    * both words at the rising edges where the logic takes them
    let t_event = r + 20e-9
    let t_high_word = r + 10e-9
    set t_text = $&t_event
    set high_word_text = $&t_high_word
    delete all
    stop when time = $t_text
    stop when time > $t_text
    resume
    setplot $tran_plot
    let n = length(time)
    let at_high_word = floor(mean(time le $high_word_text)*n + 0.5) - 1
    let count = 0
    let k = 0
    while k < 28
      if v(q$&k)[at_high_word] > half
        let count = count + 1
      end
      let k = k + 1
    end
    set high_text = $&count
    let count = 0
    let k = 0
    while k < 28
      if v(q$&k)[n-1] > half
        let count = count + 1
      end
      let k = k + 1
    end
    set low_text = $&count

    * front-end timing from the first slot, which ran with the guard throughout
    if const.timed = 0
      let before = time[0,n-2]
      let after = time[1,n-1]
      let r_now = const.r
      let window = (before ge r_now) and (after le r_now + 10e-9)
      let v_before = v(xtdc.stop)[0,n-2]
      let v_after = v(xtdc.stop)[1,n-1]
      let crossing = (v_before lt half) and (v_after ge half) and window
      let t_cross = before + (half - v_before)/(v_after - v_before + 1e-12)*(after - before)
      let stop_high = vecmin(t_cross*crossing + (1 - crossing)) - r_now
      let window = (before ge r_now + stop_high) and (after le r_now + 20e-9)
      let v_before = v(xtdc.start)[0,n-2]
      let v_after = v(xtdc.start)[1,n-1]
      let crossing = (v_before lt half) and (v_after ge half) and window
      let t_cross = before + (half - v_before)/(v_after - v_before + 1e-12)*(after - before)
      let start_low = vecmin(t_cross*crossing + (1 - crossing)) - r_now
      let window = (before ge r_now + start_low) and (after le r_now + 20e-9)
      let v_before = v(xtdc.stop)[0,n-2]
      let v_after = v(xtdc.stop)[1,n-1]
      let crossing = (v_before lt half) and (v_after ge half) and window
      let t_cross = before + (half - v_before)/(v_after - v_before + 1e-12)*(after - before)
      let stop_low = vecmin(t_cross*crossing + (1 - crossing)) - r_now
      let window = (before ge r_now) and (after le r_now + 10e-9)
      let v_before = v(xtdc.xfront.select)[0,n-2]
      let v_after = v(xtdc.xfront.select)[1,n-1]
      let crossing = (v_before lt half) and (v_after ge half) and window
      let t_cross = before + (half - v_before)/(v_after - v_before + 1e-12)*(after - before)
      let select_rise = vecmin(t_cross*crossing + (1 - crossing)) - r_now
      let window = (before ge r_now + 10e-9) and (after le r_now + 20e-9)
      let crossing = (v_before gt half) and (v_after le half) and window
      let t_cross = before + (half - v_before)/(v_after - v_before - 1e-12)*(after - before)
      let select_fall = vecmin(t_cross*crossing + (1 - crossing)) - r_now
      set stop_high_text = $&stop_high
      set start_low_text = $&start_low
      set stop_low_text = $&stop_low
      set select_rise_text = $&select_rise
      set select_fall_text = $&select_fall
      setplot const
      let timed = 1
      let stop_high = $stop_high_text
      let start_low = $start_low_text
      let stop_low = $stop_low_text
      let select_rise = $select_rise_text
      let select_fall = $select_fall_text
      echo "front end: high stop $&stop_high, low start $&start_low, low stop $&stop_low, select rise $&select_rise, select fall $&select_fall after the edge"
      if stop_high < 0.5e-6 & start_low < 0.5e-6 & stop_low < 0.5e-6
        let high_read = stop_high + 1.5e-9
        let low_guard = start_low - 0.5e-9
        let low_end = stop_low + 1.5e-9
        if low_guard - high_read > 1e-9
          let gating = 1
        end
      end
      if stop_high < 0.5e-6 & select_rise < 0.5e-6
        let high_margin = select_rise - stop_high
      end
      if stop_low < 0.5e-6 & select_fall < 0.5e-6
        let low_margin = select_fall - stop_low
      end
    end

    * the next code after the following falling edge
    let t_event = r + 20e-9 + high_time + 0.1e-9
    set t_text = $&t_event
    delete all
    stop when time = $t_text
    stop when time > $t_text
    resume
    setplot const
    let sum = $high_text + $low_text
    let slots = slots + 1
    echo "slot $&slots at $&r coarse $&coarse code $&code high $high_text low $low_text sum $&sum step $step_text"
    let next_r = r + 30e-9

  else
    let sum = sums[code]
    let step_value = steps[code]
    set step_text = $&step_value
    let next_r = r
    echo "code $&code read before, sum $&sum step $step_text"
  end
  let next_stage = stage
  let slot_code = code

  * coarse search, by tdc_cal's rule: a sum within 3 of 50, an end, or a reversal stops it
  if stage = 0
    if untrimmed_sum < 0
      let untrimmed_sum = sum
      let untrimmed_step = $step_text
    end
    let go_up = 0
    if sum < target
      let go_up = 1
    end
    let stop = 0
    if abs(sum - target) <= reach
      let stop = 1
    end
    if (go_up = 1 & coarse = 3) | (go_up = 0 & coarse = 0)
      let stop = 1
    end
    if coarse_moves > 0 & coarse_was_up ne go_up
      let stop = 1
    end
    if stop = 1
      let sums = vector(64)*0 - 1
      let steps = vector(64)*0 - 1
      let sums[32] = sum
      let steps[32] = $step_text
      if sum < target
        let direction = -1
      end
      let next_stage = 1
      if sum = target
        let held = 32
        let next_stage = 5
      end
    else
      let coarse_moves = coarse_moves + 1
      let coarse_was_up = go_up
      let coarse = coarse + 2*go_up - 1
      let restart = 1
    end
  end
  if stage > 0
    let sums[code] = sum
    let steps[code] = $step_text
  end

  * first codes of the walk, then the bank's end, as tdc_cal would meet them
  if stage = 1 | stage = 4
    let crossed = 0
    if (previous_sum > target & sum < target) | (previous_sum < target & sum > target)
      let crossed = 1
    end
    if sum = target
      let held = code
      let next_stage = 5
    else
      if crossed = 1
        let held = code
        if abs(previous_sum - target) < abs(sum - target)
          let held = code - direction
        end
        let next_stage = 5
      end
    end
    let walk_count = walk_count + 1
    let previous_sum = sum
    if stage = 1 & next_stage = 1 & walk_count >= 2
      let next_stage = 2
      let low_code = code
    end
  end
  if stage = 2
    if (direction > 0 & sum > target) | (direction < 0 & sum < target)
      let held = code
      let cal_fail = 1
      let next_stage = 5
    else
      let high_code = code
      let next_stage = 3
    end
  end
  if stage = 3
    if (direction > 0 & sum > target) | (direction < 0 & sum < target)
      let low_code = code
    else
      let high_code = code
    end
  end

  * next code
  if next_stage = 0
    let code = 32
  end
  if next_stage = 1
    if stage = 0
      let previous_sum = sum
    end
    let code = code + direction
  end
  if next_stage = 2
    let code = 32 + 31*direction + (direction - 1)/2
  end
  * The bracket search aims each read at the code where the sum would cross from the walk's side
  * to 50, taking the product of sum and step at the bracket's nearer end as fixed and the step as
  * linear in the code, and keeps it strictly inside the bracket. Several codes often share a sum,
  * so when a second read in a row lands next to the one just taken, it goes one code further,
  * which stops the search from creeping along them. It halves the bracket when a step is missing.
  if next_stage = 3
    if abs(high_code - low_code) > 2
      let code = floor((low_code + high_code)/2)
      if steps[low_code] > 0 & steps[high_code] > 0 & steps[high_code] ne steps[low_code]
        let nearer = low_code
        if abs(sums[high_code] - target) < abs(sums[low_code] - target)
          let nearer = high_code
        end
        let aim = sums[nearer]*steps[nearer]/(target + 0.5*direction)
        let guess = low_code + (aim - steps[low_code])/(steps[high_code] - steps[low_code])*(high_code - low_code)
        let code = floor(guess + 0.5)
        let inner_low = low_code + 1
        let inner_high = high_code - 1
        if high_code < low_code
          let inner_low = high_code + 1
          let inner_high = low_code - 1
        end
        if code < inner_low
          let code = inner_low
        end
        if code > inner_high
          let code = inner_high
        end
        if abs(code - slot_code) = 1
          let creep = creep + 1
        else
          let creep = 0
        end
        if creep >= 2
          let further = 2*code - slot_code
          if further >= inner_low & further <= inner_high
            let code = further
          end
        end
      end
    else
      let next_stage = 4
      let previous_sum = sums[low_code]
      let code = low_code + direction
    end
  end
  if next_stage = 4 & stage = 4
    let code = code + direction
  end

  * A code whose step cannot be read would be asked for again, so the extras stop after four slots.
  if stage = 5
    let extra_slots = extra_slots + 1
  end
  if next_stage = 5 & extra_slots >= 4
    let failures = failures + 1
    let next_stage = 6
  end
  if next_stage = 5
    let want = -1
    let neighbour = held + 1
    if held = 63
      let neighbour = held - 1
    end
    if sums[held] < 0
      let want = held
    end
    if want < 0 & steps[neighbour] < 0
      let want = neighbour
    end
    if want < 0
      let next_stage = 6
    else
      let code = want
    end
  end
  if next_stage = 6
    let code = held
  end

  * power in normal mode at the held code, after the loop
  if next_stage = 6
    let next_stage = 7
    alter vcomp dc = $&vdd_value
  end

  * inverted, for the output stages
  let bit5 = vdd_value*(1 - floor(code/32) + 2*floor(code/64))
  let bit4 = vdd_value*(1 - floor(code/16) + 2*floor(code/32))
  let bit3 = vdd_value*(1 - floor(code/8) + 2*floor(code/16))
  let bit2 = vdd_value*(1 - floor(code/4) + 2*floor(code/8))
  let bit1 = vdd_value*(1 - floor(code/2) + 2*floor(code/4))
  let bit0 = vdd_value*(1 - code + 2*floor(code/2))
  let coarse_bit1 = vdd_value*(1 - floor(coarse/2) + 2*floor(coarse/4))
  let coarse_bit0 = vdd_value*(1 - coarse + 2*floor(coarse/2))
  alter vc5 dc = $&bit5
  alter vc4 dc = $&bit4
  alter vc3 dc = $&bit3
  alter vc2 dc = $&bit2
  alter vc1 dc = $&bit1
  alter vc0 dc = $&bit0
  alter vk1 dc = $&coarse_bit1
  alter vk0 dc = $&coarse_bit0
  let r = next_r
  let stage = next_stage
end

* power, averaged over the second cycle after comp falls
let t_from = r + 10e-9
let t_event = r + 20e-9
set t_from_text = $&t_from
set t_text = $&t_event
delete all
stop when time = $t_text
stop when time > $t_text
resume
setplot $tran_plot
let tdc_current = 1
meas tran tdc_current avg i(vtdc) from=$t_from_text to=$t_text
set current_text = $&tdc_current
setplot const
let tdc_current = $current_text
if tdc_current > 0
  let failures = failures + 1
end
let power_mw = -tdc_current*vdd_value*1e3

* figures
let neighbour = held + 1
if held = 63
  let neighbour = held - 1
end
if held < 0 | held > 63
  let failures = failures + 1
  let held = 0
  let neighbour = 1
end
let step_ps = steps[held]
let code_pct = abs(steps[neighbour] - steps[held])/steps[held]*100
let untrimmed_step_ps = untrimmed_step
if step_ps < 0 | steps[neighbour] < 0 | untrimmed_step < 0
  let failures = failures + 1
end

* time from each window's stop to the change of the window select
if high_margin = -1 | low_margin = -1
  let failures = failures + 1
end
let high_margin_ns = high_margin*1e9
let low_margin_ns = low_margin*1e9
let phase_margin_ns = high_margin_ns
if low_margin_ns < high_margin_ns
  let phase_margin_ns = low_margin_ns
end

* line delay that a count sum of 50 stands for, less one period, per phase
let offset_ps = (50*step_ps - 10000)/2

if failures > 0
  echo "tdc bench: $&failures measures failed, no figures"
else
  echo "step_ps = $&step_ps"
  echo "untrimmed_step_ps = $&untrimmed_step_ps"
  echo "cal_code = $&held"
  echo "coarse_code = $&coarse"
  echo "cal_fail = $&cal_fail"
  echo "code_pct = $&code_pct"
  echo "power_mw = $&power_mw"
  echo "offset_ps = $&offset_ps"
  echo "untrimmed_sum = $&untrimmed_sum"
  echo "slots = $&slots"
  echo "high_margin_ns = $&high_margin_ns"
  echo "low_margin_ns = $&low_margin_ns"
  echo "phase_margin_ns = $&phase_margin_ns"
end
rusage
.endc

.end
