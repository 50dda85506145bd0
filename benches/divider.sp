Divider chain, ratio steps and per-cycle changes at 0.3, 0.75 and 1.8 GHz, and a held ratio at 0.3 GHz
.param fin=0.75e9
.param tin={1/fin}
.param hold_from=1
.param hold_to=2
.include $ROOT/netlist/drivers.spice
.include $ROOT/netlist/divider.spice

* supplies
* The divider has its own source so that power leaves out the drivers.
vcell vdd_cell 0 {vdd}
vlogic vdd 0 {vdd}

* input clock, as from the DCO output stage
vclk_source clk_source 0 pulse(0 {vdd} {0.5*tin} 30p 30p {0.5*tin-30p} {tin})
xclk_drive clk_source clk_in vdd 0 logic_drv
* dco_out wire: about 60 um of met2 at 0.17 fF/um to the divider and the switch
cw_dco_out clk_in 0 10f

* ratio word
* A ring of one-hot flops advances on each divider output edge and launches the
* next word 1.5 input cycles later, as the loop logic does half a reference
* period after the divider edge. The ring holds 39 words: five of 8 to settle,
* each ratio from 4 to 15 twice, then 7 8 7 8 6 9 4 9 5 8.
aout_bridge [out] [out_digital] out_adc
.model out_adc adc_bridge(in_low={0.45*vdd} in_high={0.55*vdd} rise_delay=1p fall_delay=1p)

* ring hold
* From hold_from to hold_to the ring stops on its word, as in a loop at N just above 6
* that asks for 8 only now and then. The request is taken on the falling output, so
* the gated ring clock never gets a runt.
vhold_request hold_request 0 pwl(0 0 {hold_from} 0 {hold_from+1n} {vdd} {hold_to} {vdd} {hold_to+1n} 0)
ahold_bridge [hold_request] [hold_digital] out_adc
.model ring_invert d_inverter(rise_delay=1p fall_delay=1p)
.model ring_gate d_and(rise_delay=1p fall_delay=1p)
.model advance_flop d_dff(clk_delay=1p set_delay=1p reset_delay=1p rise_delay=1p fall_delay=1p ic=1)
aadvance_request hold_digital advance_request ring_invert
aout_falling out_digital out_falling ring_invert
aadvance advance_request out_falling null null advance null advance_flop
aring_clock [out_digital advance] ring_clock ring_gate
.model ring_first d_dff(clk_delay={1.5*tin} set_delay=1p reset_delay=1p rise_delay=1p fall_delay=1p ic=1)
.model ring_stage d_dff(clk_delay={1.5*tin} set_delay=1p reset_delay=1p rise_delay=1p fall_delay=1p ic=0)
aring0 s38 ring_clock null null s0 null ring_first
aring1 s0 ring_clock null null s1 null ring_stage
aring2 s1 ring_clock null null s2 null ring_stage
aring3 s2 ring_clock null null s3 null ring_stage
aring4 s3 ring_clock null null s4 null ring_stage
aring5 s4 ring_clock null null s5 null ring_stage
aring6 s5 ring_clock null null s6 null ring_stage
aring7 s6 ring_clock null null s7 null ring_stage
aring8 s7 ring_clock null null s8 null ring_stage
aring9 s8 ring_clock null null s9 null ring_stage
aring10 s9 ring_clock null null s10 null ring_stage
aring11 s10 ring_clock null null s11 null ring_stage
aring12 s11 ring_clock null null s12 null ring_stage
aring13 s12 ring_clock null null s13 null ring_stage
aring14 s13 ring_clock null null s14 null ring_stage
aring15 s14 ring_clock null null s15 null ring_stage
aring16 s15 ring_clock null null s16 null ring_stage
aring17 s16 ring_clock null null s17 null ring_stage
aring18 s17 ring_clock null null s18 null ring_stage
aring19 s18 ring_clock null null s19 null ring_stage
aring20 s19 ring_clock null null s20 null ring_stage
aring21 s20 ring_clock null null s21 null ring_stage
aring22 s21 ring_clock null null s22 null ring_stage
aring23 s22 ring_clock null null s23 null ring_stage
aring24 s23 ring_clock null null s24 null ring_stage
aring25 s24 ring_clock null null s25 null ring_stage
aring26 s25 ring_clock null null s26 null ring_stage
aring27 s26 ring_clock null null s27 null ring_stage
aring28 s27 ring_clock null null s28 null ring_stage
aring29 s28 ring_clock null null s29 null ring_stage
aring30 s29 ring_clock null null s30 null ring_stage
aring31 s30 ring_clock null null s31 null ring_stage
aring32 s31 ring_clock null null s32 null ring_stage
aring33 s32 ring_clock null null s33 null ring_stage
aring34 s33 ring_clock null null s34 null ring_stage
aring35 s34 ring_clock null null s35 null ring_stage
aring36 s35 ring_clock null null s36 null ring_stage
aring37 s36 ring_clock null null s37 null ring_stage
aring38 s37 ring_clock null null s38 null ring_stage

* word bits from the ring
.model word_or d_or(rise_delay=1p fall_delay=1p)
abit3 [s0 s1 s2 s3 s4 s13 s14 s15 s16 s17 s18 s19 s20 s21 s22 s23 s24 s25 s26 s27 s28 s30 s32 s34 s36 s38] bit3 word_or
abit2 [s5 s6 s7 s8 s9 s10 s11 s12 s21 s22 s23 s24 s25 s26 s27 s28 s29 s31 s33 s35 s37] bit2 word_or
abit1 [s9 s10 s11 s12 s17 s18 s19 s20 s25 s26 s27 s28 s29 s31 s33] bit1 word_or
abit0 [s7 s8 s11 s12 s15 s16 s19 s20 s23 s24 s27 s28 s29 s31 s34 s36 s37] bit0 word_or
.model word_dac dac_bridge(out_low=0 out_high={vdd} out_undef={0.5*vdd} t_rise=50p t_fall=50p)
aword_dac [bit3 bit2 bit1 bit0] [ratio3_source ratio2_source ratio1_source ratio0_source] word_dac
xratio3_drive ratio3_source ratio3 vdd 0 logic_drv
xratio2_drive ratio2_source ratio2 vdd 0 logic_drv
xratio1_drive ratio1_source ratio1 vdd 0 logic_drv
xratio0_drive ratio0_source ratio0 vdd 0 logic_drv

* divider under test
xdivider vdd_cell 0 clk_in ratio3 ratio2 ratio1 ratio0 out divider

* load
* PFD div input: one flip-flop clock and the first gate of its 2 ns delay stage,
* and about 40 um of met1 at 0.15 fF/um to reach it.
cpfd_load out 0 5f
cw_out out 0 6f

.options klu method=trap
.control
compose words values 8 8 8 8 8 4 4 5 5 6 6 7 7 8 8 9 9 10 10 11 11 12 12 13 13 14 14 15 15 7 8 7 8 6 9 4 9 5 8
compose frequencies values 0.3e9 0.75e9 1.8e9 0.3e9
let first_checked_word = 5
let periods_per_run = 36
let ratio_errors = 0
let fmax_ok_ghz = 0
let power_mw = 0
let clk_to_out_ps = 0
let all_ok = 1
let checked_periods = 0
let run = 0
let hold_errors = 0
let hold_us = 0
let edge_limit = 400
let edge_time = vector(edge_limit)*0
let edge_word = vector(edge_limit)*0
let edges = 0
let settled = -1

* The last run holds one ratio below 8 for 2.2 us from 205 ns, inside the ring's
* ratios 4 to 7, and then lets the ring move on to 8.
let hold_run = 3
let hold_from = 205e-9
let hold_to = hold_from + 2.2e-6
while run lt 4
  let fin_now = frequencies[run]
  alterparam fin = $&fin_now
  if run eq hold_run
    alterparam hold_from = $&hold_from
    alterparam hold_to = $&hold_to
  end
  reset
  let tin_now = 1/fin_now
  let t_stop = 370*tin_now
  if run eq hold_run
    let t_stop = hold_to + 250e-9
  end
  let t_step = tin_now/25
  tran $&t_step $&t_stop 0 $&t_step

  * full-swing edges
  * An edge counts only when out rises through 80% after it last fell through 20%,
  * so a start-up runt or a dip on a high output is never numbered.
  let low20 = 0.2*v(vdd)[0]
  let high80 = 0.8*v(vdd)[0]
  let half = 0.5*v(vdd)[0]
  let n = length(time)
  let v_before = v(out)[0,n-2]
  let v_after = v(out)[1,n-1]
  let crossing_up = (v_before lt high80) * (v_after ge high80)
  let crossing_down = (v_before gt low20) * (v_after le low20)
  let ups = floor(mean(crossing_up)*length(crossing_up) + 0.5)
  let downs = floor(mean(crossing_down)*length(crossing_down) + 0.5)
  let edges = 0
  let up = 1
  let down = 1
  let t_down = -1
  if v(out)[0] lt low20
    let t_down = 0
  end
  while up le ups
    meas tran t_up when v(out)=$&high80 rise=$&up > /dev/null
    while down le downs
      meas tran t_next_down when v(out)=$&low20 fall=$&down > /dev/null
      if t_next_down gt t_up
        break
      end
      let t_down = t_next_down
      let down = down + 1
    end
    if t_down ge 0
      if edges lt edge_limit
        let edge_time[edges] = t_up
        meas tran pin3 find v(ratio3) at=$&t_up > /dev/null
        meas tran pin2 find v(ratio2) at=$&t_up > /dev/null
        meas tran pin1 find v(ratio1) at=$&t_up > /dev/null
        meas tran pin0 find v(ratio0) at=$&t_up > /dev/null
        let edge_word[edges] = 8*(pin3 gt half) + 4*(pin2 gt half) + 2*(pin1 gt half) + (pin0 gt half)
        let edges = edges + 1
      end
      let t_down = -1
    end
    let up = up + 1
  end

  * hold run
  * Every period must last the word that was on the pins at its first edge. The
  * longest stretch of words below 8 must last 2 us and end in a checked period of 8.
  if run eq hold_run
    let errors = 0
    let longest = 0
    let stretch_from = -1
    let hold_end = -1
    let j = 2
    while j lt edges - 1
      let cycles = floor((edge_time[j+1] - edge_time[j])*fin_now + 0.5)
      let word_seen = edge_word[j]
      if cycles ne word_seen
        let errors = errors + 1
        echo mismatch in the hold run, period $&j: $&cycles cycles for ratio $&word_seen
      end
      if word_seen lt 8
        if stretch_from lt 0
          let stretch_from = j
        end
      else
        if stretch_from ge 0
          let stretch = edge_time[j] - edge_time[stretch_from]
          if stretch gt longest
            let longest = stretch
            let hold_end = j
          end
        end
        let stretch_from = -1
      end
      let j = j + 1
    end
    let hold_us = longest*1e6
    if hold_us lt 2
      let errors = errors + 1
      echo the hold run held ratios below 8 for only $&hold_us us
    else
      let moved_to = edge_word[hold_end]
      if moved_to ne 8
        let errors = errors + 1
        echo the hold run moved on to $&moved_to rather than 8
      end
    end
    echo $&edges full-swing edges in the hold run
    let hold_errors = errors
    destroy $curplot
    let run = run + 1
    continue
  end

  * settled edge
  * The word at the ratio pins during an edge is the one that the period after it
  * runs on. Numbering starts at the first edge that carries the ring's first word
  * after the five settling words of 8, with two full periods before it.
  let settled = -1
  let j = 2
  while j lt edges
    if edge_word[j] eq words[first_checked_word]
      let settled = j
      break
    end
    let j = j + 1
  end

  let errors = 0
  let checked = 0
  if settled lt 0
    echo no settled edge at $&fin_now Hz: $&edges full-swing edges
  else
    let j = settled - 2
    let position = first_checked_word - 2
    while j lt edges - 1
      if checked ge periods_per_run
        break
      end
      let cycles = floor((edge_time[j+1] - edge_time[j])*fin_now + 0.5)
      let expected = words[position]
      let word_seen = edge_word[j]
      if word_seen ne expected
        let errors = errors + 1
        echo word out of step at $&fin_now Hz, period $&checked: $&word_seen on the pins for ring word $&expected
      else
        if cycles ne expected
          let errors = errors + 1
          echo mismatch at $&fin_now Hz, period $&checked: $&cycles cycles for ratio $&expected
        end
      end
      let checked = checked + 1
      let position = position + 1
      let j = j + 1
    end
  end
  let checked_periods = checked_periods + checked
  echo $&checked periods checked at $&fin_now Hz from full-swing edge $&settled of $&edges
  * Periods that never came count as wrong periods too.
  let errors = errors + (periods_per_run - checked)
  let ratio_errors = ratio_errors + errors
  if errors ne 0
    let all_ok = 0
  end
  if all_ok eq 1
    let fmax_ok_ghz = fin_now/1e9
  end

  * power over the two settled periods of ratio 8, and clk_in to out, at 0.75 GHz
  if run eq 1
    if settled ge 2
      let t_from = edge_time[settled-2]
      let t_to = edge_time[settled]
      meas tran cell_current avg i(vcell) from=$&t_from to=$&t_to > /dev/null
      let power_mw = -cell_current*v(vdd)[0]*1e3
      let t_launch_from = t_to - tin_now
      meas tran t_out when v(out)=$&half rise=1 td=$&t_launch_from > /dev/null
      meas tran t_clock when v(clk_in)=$&half rise=1 td=$&t_launch_from > /dev/null
      let clk_to_out_ps = (t_out - t_clock)*1e12
    end
  end
  destroy $curplot
  let run = run + 1
end

echo ratio_errors = $&ratio_errors
echo power_mw = $&power_mw
echo fmax_ok_ghz = $&fmax_ok_ghz
echo clk_to_out_ps = $&clk_to_out_ps
echo checked_periods = $&checked_periods
echo hold_errors = $&hold_errors
echo hold_us = $&hold_us
.endc
.end
