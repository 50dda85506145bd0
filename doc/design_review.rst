Design review
=============

The plan was reviewed twice before design work: first by three reviewers who worked concrete
cases through it at the worst corners, then by a second reading of the plan and the
specification. Each row below is a case that broke the plan as written, how bad it was, what
we changed, and which test or run covers it. Where the covering part is not built yet, the row
names it and the case stands on the pending list that CI prints until it is.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 28 12 32 28

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - A plain inverter delay cell spreads about 2.5:1 over PVT, so a 6-bit PVT_CAP bank of
       1% codes cannot span it and the trim runs into cal_fail. The slow and fast ends are
       ss at -40 C and ff at 125 C, not the other way round.
     - Breaks tdc_step
     - The TDC cells are starved from the bias block to keep their own spread near 1.5:1,
       and the search also stops where the count sum steps across 50. A 2-bit coarse trim
       of the starving current is set before the PVT_CAP search.
     - tdc_step at -40 and 125 C at every corner (191 to 200 ps on the schematic), and the
       tdc_cal logic test with a code wider than the window. tdc_step_mismatch is pending,
       because the tdc bench with the coarse trim has not been run under mismatch.
   * - Trimming on the high phase alone lands the step at the edge of 188 to 206 ps once
       the duty cycle and the rise-fall skew of the buffers are counted.
     - Breaks tdc_step
     - tdc_cal measures the high and the low phase in turn and steers their sum to 50, so
       the duty cycle and the skew drop out.
     - tdc_step at ref_duty 0.49 and 0.51.
   * - A four-trial band search can end one band step away from the target, beyond the
       reach of a narrow fine bank, so lock never comes for about 30% of targets.
     - Breaks lock_from_cold
     - A fifth trial counts the neighbouring band, and the fine span is at least three
       band steps.
     - The band search logic test (tests/rtl/tb_band_search.sv), and the logic bench's cold
       starts at N = 5.0, 7.5 and 8.0 and its band_edge case. The model bench locks from
       cold at tt at the same three values of N. dco_fine_span is pending, because it is
       1.53 band steps at ss and -40 C and the dco bench stops at ss and 125 C.
   * - Supply or temperature drift after lock walks the fine code out of its range,
       because bands are searched only from cold.
     - Lock lost in service
     - Band tracking in the loop filter, using the band step measured in the search.
     - The logic bench's drift cases, which slow the DCO model by 10% in lock through two
       band steps at N = 5.0 and 7.5 (drift_n5p0, drift_n7p5). A supply ramp in the model
       bench is not built yet (pending).
   * - A reference lost before the first lock relocks from half-searched codes.
     - Breaks relock
     - Held codes are used only after a first lock, otherwise the interrupted step
       restarts.
     - The logic bench's cases with the reference lost during tdc_cal and during a band
       trial (lor_in_tdc_cal, lor_in_band_trial), and the lor_detect logic test. The lor
       bench on transistors is not built yet (pending).
   * - At 0.8 GHz the bypass budget left the switch 2.5 ps.
     - Breaks bypass_pulse
     - The DCO's output stage follows vreg/2, its duty is held to 48.5 to 51.5%, and the
       switch and the buffer get one point each.
     - bypass_pulse at both duty cycles, and dco_duty at 0.8 GHz.
   * - A sign-magnitude TDC reading has a dead zone two steps wide, which raises the
       in-band noise about 1.7 times.
     - May break jitter
     - Mid-rise arithmetic, e = sign x (code + 1/2) in half-LSB units.
     - The loop_filter logic test (tests/rtl/tb_loop_filter.sv). The jitter row waits on
       the noise budget, which is not built yet (pending).
   * - The DCO's range and current were set on the bare schematic and do not survive
       extraction.
     - Breaks output_high once drawn
     - The schematic carries estimated wire loads and keeps room above 0.8 GHz, the DCO is
       budgeted at 3 mA, and the regulator is stable from 0 to 4 mA.
     - dco_current (1.15 to 1.38 mA at tt and ff) and the ldo bench at 0 and 4 mA, with a
       wire load on every net of the DCO schematic. The output rows on the extracted DCO
       are pending, because the DCO is not drawn yet.
   * - The DCO rows ran at the wrong temperature ends.
     - Hides a range failure
     - output_low, output_high and band_overlap run at -40 and 125 C at every corner.
     - Those rows, met at tt and ff at both temperature ends. At ss the dco bench stops at
       125 C, so the rows are pending there.
   * - Smaller cases: an unmatched reference delay adds supply jitter, N = 8.0 with dither
       needs ratio 10, the TDC noise term was computed with the wrong noise bandwidth, and
       loss of reference near N = 8 has little margin.
     - Minor
     - Matched delays on both PFD inputs, dither only for a non-zero fraction, the budget
       recomputed, lor rows at three values of N.
     - pfd_delay_match, the mash11 logic test at N = 8.0, and the lor rows from the model
       bench at tt at N = 5.0, 7.5 and 8.0 (lor flagged in 3.9 to 5.0 periods). The lor
       rows at ss and ff and supply_jitter are pending.

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 28 12 32 28

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - After a holdover with the supply moved end to end, or after a write of N from 7.5
       to 5.0, relock starts from held codes whose band is too far from the target. Band
       tracking acts only in lock and nothing reruns the band search, so the fine code
       pins and lock never returns.
     - Breaks relock
     - Outside lock, the band steps whenever the fine code reaches an end and acquisition
       goes on. A write of N starts a new band search.
     - The logic bench's relock after a loss in lock (lor_after_lock, lor_after_lock_n8p0),
       where the model bench also relocks at every corner in 2.9 us. The band step outside
       lock is covered by the logic bench's holdover cases with the DCO drifting 12% slower
       and faster (holdover_drift, holdover_drift_rising), and the new band search on a
       write of N by write_n5p0 and write_n8p0; each of the four fails on the logic without
       the fix.
   * - With bypass low, clk_out could follow the DCO while the band search tries bands
       far from the target.
     - Wrong clock to the cores
     - The sequencer drives sel: the DCO only once lock is reached and bypass is low, and
       back to the reference before any band search. force_ref is kept for a stopped DCO.
     - tests/rtl/tb_caddis_logic.sv, and the logic bench, which checks in each of its 18
       cases that sel rises only after lock and never while bypass is high, and in
       write_n5p0 and write_n8p0 that sel returns to the reference before the new band
       search and to the DCO only after the new lock.
   * - The band step is counted at ratio 8 over 64 cycles, about 47 fine codes a count at
       N = 5, so band tracking can jump the integrator by half a band and trip loss of lock.
     - Lock lost on a band change
     - The band search measures the band step with the loop closed before lock is
       asserted. In lock the band and the integrator then move on the same edge, and the
       integrator's settled change is taken as the next step.
     - The band search logic test, and the logic bench's drift cases at N = 5.0 and 7.5.
   * - tdc_cal ran while the regulator was starting, so the divider gave the
       loss-of-reference detector no clock, and a reference lost mid-search could leave a
       wrong trim with no flag.
     - Wrong TDC step, silently
     - The DCO starts when fast_start ends, so the divider clocks the loss-of-reference
       detector, and tdc_cal runs beside the rest of the regulator's wait.
     - The start-up order in tests/rtl/tb_caddis_logic.sv, and the logic bench's cases with
       the reference lost during tdc_cal (lor_in_tdc_cal) and with supply_good dropped
       during it (reset_in_cal).

Review of the first transistor cut and of the changed plan
----------------------------------------------------------

The first transistor cut of every block, the logic and the loop runner was read against the
plan, and the plan as changed after that cut was read once more. The smaller faults of the
first reading take one row each.

.. list-table::
   :header-rows: 1
   :widths: 28 12 32 28

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - At band 8 and fine 128 the ring runs from 0.347 GHz (ss, -40 C) to 0.945 GHz (ff,
       125 C), a spread of 2.72:1, while a 4-bit band bank whose fine span is three of its
       largest steps absorbs only about 1.27:1. At tt alone the two temperature ends differ
       by 1.50:1, because ibias_dco rises 1.5 times from -40 to 125 C.
     - Breaks output_low, output_high and band_overlap
     - A 3-bit range trim of the DCO's starving current is searched before the band, and
       ibias_dco is made flat over temperature, so that a lock made cold is held through
       heating by band tracking.
     - output_low, output_high, band_overlap, dco_range_overlap and dco_temp_ratio from the
       dco bench, which runs the logic's range search. They are met at tt and ff at both
       temperature ends and are pending at ss, where no band of the searched range holds
       0.75 GHz within fine codes 16 to 239 at 125 C. bias_dco_flat (drift 1.1 to 2.2%),
       and the logic bench's cold starts at N = 5.0, 7.5 and 8.0.
   * - The TDC cell spreads further over the corners than the PVT_CAP bank can span, so the
       compensation search ends at an end of the bank at ss and ff. At ff and -40 C the tdc
       bench does not finish, because it walks one transient a code.
     - Breaks tdc_step
     - The 2-bit coarse trim of the starving current is set before the PVT_CAP search, and
       the bench finds the held code by bisection.
     - tdc_step at every corner, both temperature ends and both duties (191 to 202 ps), and
       tdc_code_size (0.87 to 1.33%) once the PVT_CAP drivers were sized with their bits
       (doc/failures/tdc-code-size-carry.md). A run with a coarse step now takes 5 to 7
       CPU-minutes.
   * - The path from the sampled TDC word through popcount, the cancellation product and the
       PI arithmetic to fine takes about 10.8 ns at tt and 21 ns at the slow corner on the
       unplaced netlist. Only about 2 ns are left once the TDC has settled in acquisition.
     - Breaks the setup rows, and in silicon fine comes from a half-settled word
     - The TDC word and sign are registered on the sampling edge and the filter is
       pipelined. The model carries the added latency.
     - The loop_filter logic test (a word sampled on edge k reaches fine on edge k+3), and
       the loop bench, whose filter gains are chosen for the four cycles of latency.
       setup_slack_estimate (+0.96 ns at ss and 100 C, with carry-select sums and the
       integrator's clamp ahead of its add), and the OpenROAD flow that brings
       setup_slack_slow and setup_slack_fast is not built yet (pending).
   * - No operating point is found for the whole IP. Holding one ring node low at the start
       throws vreg 83 mV high, enabling the DCO after an operating point with it off throws
       vreg 111 mV low, and either takes 0.6 to 0.8 us to come within 20 mV. The whole IP
       costs about 800 CPU-seconds for each microsecond of run.
     - The lock rows on transistors cannot be met
     - Every transistor run starts from a node snapshot of a short run of the DCO,
       regulator, bias and divider (caddis/snapshot.py, caddis/loop.py), and the phase step
       is applied from there. Where one run would exceed 30 CPU-minutes, the two-run form is
       used.
     - lock_transistors_count and lock_transistors_correction (0 and 0 at tt, ss and ff),
       from the loop bench's step run, and lock_transistors from its settling run. At ss the
       snapshot's operating point is solved with the bias block on, because with it off
       gmin stepping ends on a false solution (doc/failures/loop-snapshot-operating-point.md).
   * - The bias bench times its currents into small diodes (0.17 us), while a replica of the
       TDC's starving tail needs 1.86 us to come within 1%. The divider checker counts a
       start-up runt as an edge and reports 66 wrong periods at ss and -40 C for a divider
       that divides correctly. The regulator's rejection is measured into an ideal current
       load instead of the DCO. The bypass and dco benches fall back to the fastest setting
       when none reaches 0.8 GHz, so 0.717 GHz would pass the 560 ps row.
     - A row passes or fails for the wrong reason
     - The bias bench times a replica of the TDC's tail, the divider checker numbers edges
       from a settled edge, and the regulator is loaded with the DCO. The bypass and dco
       benches fail when no setting lies within 10 MHz below 0.8 GHz.
     - bias_settle (0.24 us at tt, 0.51 us at ss and ff), divider_ratios, ldo_psrr (40.8,
       40.5 and 39.5 dB at tt, ss and ff, from two transient runs with the tone's sign
       flipped), bypass_pulse and dco_duty.
   * - The bias block's start-up load (pfet, W 0.42 um, L 20 um) sits in a model bin whose
       channel-length modulation term is negative at ss. A plain deck stops on it, but
       signoff's own initialisation lets it pass.
     - The start-up leg cannot be trusted at ss
     - The device is resized into a valid bin, and a make target runs the operating point of
       every cell at every corner with the model check on.
     - The device is now W 0.42 um, L 15 um. ``make modelcheck`` runs the operating point
       of every cell at tt, ss and ff in both kit libraries with the model check on, and CI
       runs it.
   * - Seven of the nine cells and the levels above them carry no estimated wire load,
       although the TDC's stop line and PVT_CAP lines run along 28 cells. The switch's
       synchroniser latches are transmission gates into static gates with no feedback, so a
       sample taken on an edge of sel never regenerates. The switch has no release on loss
       of reference either, so a dead reference can hold it.
     - Risks the window rows, bypass_pulse and output_edge
     - Every net between devices carries an estimated wire load, and the long lines are
       loaded by their length. The latches are made regenerative, and a lor input releases
       the reference side of the switch.
     - tdc_window_early and tdc_window_late (2.19 ns at ff, 3.16 ns at tt), and the bypass
       bench, with its case with the reference stopped and its latch-resolution case, for
       bypass_pulse and output_edge. The long lines carry 56 fF each (a 20 um pitch) and
       dco_out 10 fF. Loads from an extracted layout are pending, as nothing is drawn yet.
   * - The loop runner judged settling on a 16-cycle average of the divider offsets, which
       keeps the modulator's pattern (125 ps at N = 5.013). It stopped at 2.2 us and printed
       a lock figure whichever blocks had run.
     - Minor
     - Settling is judged on the output's time error against the ideal 0.75 GHz grid,
       averaged over each reference cycle, which carries no modulator pattern. A lock figure
       is printed only from the run named as the settling run, and only when that run leaves
       a whole microsecond after settling.
     - lock_transistors_typical.
   * - tdc_cal steps one code every three cycles, where the specification gives two.
     - Minor
     - tdc_cal steps a code every two cycles and keeps the sum of each code.
     - The tdc_cal logic test (tests/rtl/tb_tdc_cal.sv), which checks the two-cycle rhythm
       and the 64-cycle wait after a coarse step.
   * - supply_good resets every flop with no synchroniser.
     - Minor
     - Each clock domain has its own reset synchroniser.
     - The reset test in tests/rtl/tb_caddis_logic.sv, which finds no unknown output after
       reset and times the first step from the synchroniser's release, and the logic
       bench's reset_in_cal case.
   * - A whole CI run takes over an hour.
     - Minor
     - Every bench has a CPU limit at one corner.
     - The CPU limit of each bench. The tdc bench now bisects, but its runs that include a
       coarse step take 9 to 12 minutes, and a whole CI run is still expected to exceed an
       hour, so this row is pending.
   * - The band step from the search is the difference of two counts of 12.5 MHz each, so it
       can be one count off, which is 2.5% of 0.5 GHz. A tracking step that moves the
       integrator by it leaves a frequency error whose phase error peaks near 19 LSB at
       N = 5.0, and loss of lock fires at the first step of an ordinary temperature drift.
       Moving the band a few cycles before the integrator adds 2 to 2.7 ns on its own.
     - Lock lost in service
     - The band and the integrator move on the same edge. Each tracking step runs under the
       acquisition gains with loss of lock held off for 1 us, and the integrator's settled
       change is taken as the next step.
     - The logic bench's drift cases through two band steps in lock at N = 5.0 and 7.5
       (drift_n5p0, drift_n7p5), with the lock_detect logic test.
   * - A coarse step moves the starving current of all 28 cells through ibias_tdc, about
       23 pF of gate, with a time constant of 40 to 100 ns. A sum read 20 ns later, with the
       current still 10% low, holds a code whose settled step is about 176 ps, below the
       188 ps floor. A bench that bisects on settled sums cannot see this.
     - Risks tdc_step where the coarse code moves
     - tdc_cal waits 64 reference cycles after each coarse step. The tdc bench runs one
       coarse step and the first codes of the walk at the logic's rhythm.
     - tdc_step at every corner, from the tdc bench's run of the coarse step and the first
       codes at the logic's rhythm with the 64-cycle wait. The tdc_cal logic test checks
       the wait, and the logic fault logic_tdc_cal_direction is caught by the logic bench.
   * - From an operating point the ring starts on numerical noise after an unknown delay.
       From a snapshot of the DCO alone the divider's first edge may fall anywhere in its
       10 ns period. Either way the phase error at the first reference edge can be anything
       within 5 ns instead of the chosen step, and the ten-cycle run cannot start in lock.
     - Risks the lock rows and model_agreement at every corner
     - The snapshot holds the divider at its ratio together with the DCO, regulator and
       bias, and the reference is placed from the divider's next edge, so that the phase
       step at the first reference edge is the one chosen.
     - lock_transistors_count and lock_transistors_correction (0 and 0 at tt, ss and ff),
       from the loop bench's step run, and lock_transistors from its settling run. At ss the
       snapshot's operating point is solved with the bias block on, because with it off
       gmin stepping ends on a false solution (doc/failures/loop-snapshot-operating-point.md). model_agreement, the model
       against the transistors on a phase step, is not built yet (pending).
   * - A reference lost in the first range trial and then returned still leaves the checks,
       eight trials, acquisition and lock detection to run, 10.6 us in all, and 13.2 us if
       the loss came in the regulator's wait.
     - The 9.1 us relock budget was wrong, and relock fails if it counts start-up losses
     - relock is measured after a first lock. A loss before the first lock must still end
       in lock within 20 us of supply-good plus the outage.
     - The logic bench's cases with the reference lost during tdc_cal and during a band
       trial (lor_in_tdc_cal, lor_in_band_trial), and relock from the model bench, met at tt
       (2.9 us). relock is pending at ss and ff, where the model bench was not run.
   * - Settling plus 1 us of hold from an exact 1 ns step is about 2.2 us on transistors, or
       32 CPU-minutes on one thread, and 39 CPU-minutes from a 5 ns error, before the block
       benches that the fit needs.
     - CI misses its 30-minute aim
     - The loop bench uses the two-run form. The settling run has the DCO and divider
       behavioural, fitted to the dco bench at that corner, and every other block on
       transistors. The 1.2 us step run has every block on transistors and starts in lock.
       The two run side by side as one-thread processes, and the bench prints the CPU
       minutes of each. The single long run is ``make loop-long``.
     - The CPU time of each run, printed by the loop bench.
   * - A reference that returns within about 25 cycles of the end of a range or band trial's
       window leaves the outage's divider edges in the count, because the search kept
       counting through the reference check. At N = 7.5 the search ended at range 1, band 15
       and never locked.
     - Breaks lock_time after an outage before lock
     - The search holds from the first cycle of lor_ref to the end of the check, and the
       trial in hand starts its window again after it.
     - The logic bench's lor_range_trial_end and lor_band_trial_end, each with the window's
       last 20 or 12 cycles after the return.
   * - During the regulator's wait and tdc_cal the modulator dithered the ratio from 4 to 7,
       so at N = 5.05 a DCO above 0.8 GHz at its reset codes raised false lor flags (0.874 GHz
       in the ff model).
     - Breaks lock_time and no_lor at ff
     - Ratio 8 is held from en_dco through calibration and the search, and through a check
       that resumes one of them, which moves the detector's limit to 1.6 GHz.
     - The logic bench's fast_dco_n5p05, fast_dco_n5p05_fast_line and
       fast_dco_n5p05_slower (0.83 GHz).
   * - When the range trials at 4, 2 and 1 all count above 8 N, range 0 was kept without a
       trial, and at N = 5.0 with a fast DCO the loop could not reach 0.5 GHz from it.
     - Breaks lock_time at ff
     - Range 0 is counted whenever no range below 8 N has been seen, and the nearer of
       ranges 0 and 1 is kept.
     - The logic bench's range_zero_n5p0_f352, f357 and f363, and tb_band_search.
   * - lock rose for up to a reference period as the reference returned, because lor fell
       before the frozen lock_q was cleared.
     - Breaks the lock output's meaning for the power manager
     - lor holds until the reference domain acknowledges it with lock low, through two
       flops. The status word reads lor_ref, and the sampler has a second flop.
     - The logic bench's lor_return_sweep (14 outages from 2000 to 2039 ns) and every case
       with an outage after lock, which fail on any lock pulse, and tb_lor_detect.
   * - The band step from the search's count difference could only be a multiple of 23 fine
       codes (46 where the loop measured 30 at N = 6.37), and band tracking could step in the
       first cycle of lock, so the output moved 1.39% with lock high.
     - Breaks frequency at lock after a band step
     - At the first lock on a new band the loop steps to the neighbouring band and back,
       each step measured over 1 us, before lock is asserted. Tracking waits 1 us in lock.
     - The logic bench's band_step_at_lock and its frequency_excursion check on every case
       (at most 0.5% over each reference period for 3 us after lock).
   * - The logic had 907 flops at tt, with the TDC word registered twice and the band step
       multiplied out in the search.
     - Risks the logic's share of the power row
     - One register for the TDC word, the trim's count corrected for the sign instead, and
       the search's band-step product removed. 817 flops and 4,845 cells.
     - The logic bench's synthesis at tt and its setup slack estimate (0.78 ns).
   * - At ss, -40 C phase cut the compensation windows, so the trim held 183.5 ps or ended
       in cal_fail.
     - Breaks tdc_step and lock
     - A latch passes phase to the window select only between windows.
     - tdc_step and tdc_phase_margin at every corner.

Clean-clone CI run and the crossings
------------------------------------

A clean clone ran the whole CI on a second machine of the same kind, and the cells and benches
were read again with single cases simulated at the crossings of the ranges. These rows cover
what that turned up.

.. list-table::
   :header-rows: 1
   :widths: 28 12 32 28

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - CI took 98 minutes on the machine that landed it and over 200 on another of the same
       kind, where 15 of 31 tdc runs passed their 20-minute limit and the loop bench started
       113 minutes in. signoff starts runs in row order, and the sum of CPU minutes, not the
       longest bench, sets CI's time on a machine with fewer cores.
     - CI fails on a slower machine
     - The locked rows put the loop bench first. The tdc bench restarts from the operating
       point at each coarse step instead of simulating the 64-cycle wait, and lets its
       time-step guard rest while the line is idle (1.7 to 3.4 CPU-minutes a run where
       timed, against 10.3 for one run before). The pfd bench steps at up to 15 ps
       instead of 5 ps. The project's own
       tdc and bias rows share the runs of the locked rows. Every time-out of these benches
       is at least three times its run's CPU, and .ci/run prints the wall time of each step
       and the CPU minutes of every run and bench.
     - The CPU table that .ci/run prints, and doc/failures/tdc-bench-cost.md. The whole CI
       has not been rerun after these changes, so ci_time stays pending.
   * - The clean-clone CI run took 65 minutes, 23 of them in the faults, most of it the
       fine-bits fault. signoff reruns a fault's row two runs at a time, and lock_from_cold
       has nine runs, each of 6 to 9 CPU-minutes on a copy that does not lock.
     - CI misses 60 minutes
     - The fault is judged on lock_from_cold_typical, lock_from_cold's run at tt and N 5.0,
       which the spec check shares with lock_from_cold. On a copy with the fault that run
       gave 22 us, no lock, in 8.7 CPU-minutes.
     - The fault check of the clean-clone CI run, and the CPU table that .ci/run prints.
   * - While ratio3_held is low the third divider cell gets no clock, its div_eval is
       precharged high and clk3 floats. At ff, 1.71 V and 125 C it leaked past mid-rail in
       about 150 ns and the first period of 8 after ratio 7 counted 4. In the loop at N just
       above 6 the cell can stay gated for microseconds.
     - Breaks divider_ratios and divider_fmax at ff hot, and the lock rows with them
     - A minimum nfet keeper holds clk3 low while the cell is gated, driven by its own
       inverter of ratio3_held.
     - divider_hold, a divider bench run at 0.3 GHz that holds one ratio below 8 for 2.2 us
       and then asks for 8, at every corner and at the crossings
       (doc/failures/crossings-divider.md).
   * - The PFD's reset NOR fires as soon as the later output starts to rise. For a 1 ns
       offset at ff, 1.71 V and 125 C that output stays above mid-rail for only 175 ps, the
       stop pulse peaks at 0.73 V and the TDC gets no stop in that cycle.
     - Loses TDC words during acquisition and relock
     - Two inverters with 0.3 um channels delay the reset, so both outputs overlap for
       456 ps at tt instead of 287 ps. The TDC line runs for longer in each normal-mode
       cycle, and tdc_power rises from 0.33 to 0.47 mW to 0.49 to 0.66 mW.
     - pfd_stop_edges, one stop reaching 80% of the supply in each of the ten cycles that
       need one, at every corner and at the crossings (doc/failures/crossings-pfd.md).
   * - The dco bench stopped at ss, 125 C although the DCO reaches 0.75 GHz there. A
       ``meas ... td=from`` returned a rise about 1 ps before ``from``, and the strict test
       after it set the failure flag.
     - Leaves every dco row without a figure at ss, 125 C
     - The first rise is held to its window with a 5 ps tolerance, a slow setting gets up
       to two more segments, and every stop prints the check that failed
       (doc/failures/dco-bench-crossing-before-td.md).
     - The dco bench at ss, 125 C, which now runs to its end and gives every dco row's
       figure there.
   * - The fine span at ss, -40 C was 1.53 band steps against 3, because the varactor fine
       units switch little capacitance on 1.43 V at a high threshold while the MIM band
       units switch the same charge at every corner.
     - Breaks band tracking and acquisition at ss, -40 C
     - Fine units of 0.6 um (from 0.42) and band units of 2.3 um (from 2.8), resized
       together so that the fine step at tt stays under 0.6 MHz at both temperature ends
       (doc/failures/dco-fine-span-slow-cold.md).
     - dco_fine_span and dco_fine_step from the dco bench at tt, ss and ff at -40 and
       125 C.
   * - The output stage's comparator sent its rising and falling edges through different
       paths, so the duty spread from 44.1% (ff, 125 C) to 53.4% (ss, -40 C).
     - Breaks dco_duty, and narrows bypass_pulse
     - Two comparators with swapped inputs, each with an nmos and a pmos pair, set and reset
       a NAND latch with matched edges and need no settling. The ring's own crossings still
       move from 47 to 53% between -40 and 125 C (doc/failures/dco-output-duty.md).
     - dco_duty from the dco bench at every corner and both temperature ends, and
       bypass_pulse and output_edge from the bypass bench.
   * - The ring moves 1% for 1 mV on its bias gate, and nothing filtered ibias_dco.
     - Any disturbance on the bias reaches the DCO's frequency outside the loop
     - 560 kOhm of res_high_po and 10.9 pF of MIM on the mirror gate (near 26 kHz), shorted
       while fast_start is high and while en is low, so the sequence keeps its lock time
       (doc/failures/dco-bias-filter.md).
     - A deck of the bias block and the DCO's bias input through the start sequence at four
       corners, run outside CI: the gate is within 120 uV at the release and within 10 uV
       4 to 7 us later.
   * - The loop's snapshot core carries a one-finger diode on ibias_tdc in place of the
       TDC line's 28 tails (about 23 pF of gate), and the step run's drift of ibias_dco was
       put down to the TDC's activity.
     - Misleads the search for model_agreement's cause
     - A run of the bias block with the real 28-cell line measuring every 10 ns moved
       ibias_dco by under 0.1 uV on average, and 49 mV pulled off ibias_tdc moved it by
       0.12 uV, so the bias block is not the path
       (doc/failures/loop-tdc-activity-moves-dco.md).
     - That deck, run outside CI. The snapshot core now carries the line's tails on
       ibias_tdc as well (see the closed-loop rows below).
   * - The regulator's vreg falls with the DCO's range code, and the ldo bench's dropout row
       used only its own ideal load.
     - Could hide a dropout with the DCO's largest current
     - The ldo bench runs the DCO at its top setting (range 7, band 15, fine 255), takes its
       mean current, and gives the dropout with that current as the load
       (doc/failures/dco-regulator-load.md).
     - ldo_dropout_dco from the ldo bench at every corner (313.0 mV at tt and 297.1 mV at
       ss, against 285).

Closed-loop comparison, gear and gains
--------------------------------------

The loop runner, the model and the loop filter were read together once the first comparison of
the model with the transistors read 148 to 290% against 20%, with a cycle model of the filter's
arithmetic beside them. Each row is a case found there.

.. list-table::
   :header-rows: 1
   :widths: 28 12 32 28

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - The model was fitted to the frequency of the snapshot's core, which lacks the output
       switch. Its load moves the ring by about ten fine codes at tt, and a 2.8 MHz start
       offset moves the response by about 70% of the step.
     - Breaks model_agreement
     - A probe of the restarted IP without a reference gives the DCO's own frequency at the
       lock code, and the model's DCO is scaled to run there.
     - The loop bench's IP probe (probe_ghz) and its model step run, which checks that the
       model runs within 0.02% of it.
   * - The snapshot may sit three fine codes (1.7 MHz) from 0.75 GHz, which turns the phase
       step into a phase and frequency step.
     - Breaks model_agreement and the designed response
     - The model runs at the probe's frequency, so it sees the same offset, and the designed
       response takes it as a ramp of the reference's lead.
     - The loop bench's comparison, which prints the offset it used.
   * - The transistor TDC reads (\|error\| - offset) / step, and the model's line fit never saw
       the offset, about one step.
     - About 25% of model_agreement
     - The line deck adds three windows in normal mode at errors a third of a step apart and
       fits the offset from their words. The model's TDC rests its ramp at minus the offset in
       normal mode.
     - fit_tdc_offset_ps of the model bench (142 ps at tt), and the unit tests of the fit.
   * - The loop bench's behavioural DCO was a trapezoid-integrated quadrature oscillator, which
       runs slow by (omega h)^2 / 12 and shifts with the events around it, while the model
       integrates phase.
     - Breaks model_agreement and the settling run's frequency
     - Every loop run uses the phase-integrating DCO of the model. Its ring starts 0.5 ns in,
       because a ring running at the operating point drives its phase node away.
     - The loop bench's settling and model step runs.
   * - The divider's first cycle runs at the preset ratio 8, so the loop sees 1 ns at edge 0
       and 1.667 ns from edge 1, while the figure divided by 1 ns.
     - Overstates model_agreement by two thirds
     - Every difference is divided by the step that the loop sees from edge 1 on, which the
       bench prints as step_seen_ns.
     - The loop bench's comparison.
   * - No response was given for what the loop was designed to do, so neither run could be
       judged on its own.
     - Hides a circuit cause behind a model error
     - The designed response (the register gains, the measured DCO gain, the trimmed step, four
       cycles of latency and the IP's offset) is printed beside both runs, with
       design_error_pct for each and a third trace in the plot.
     - The loop bench's comparison, and the unit tests of the designed response, whose
       undershoot at tt is near -0.4 ns at cycle 75.
   * - The snapshot's core carried a one-finger diode on ibias_tdc, where the line has about
       27 pF of tail gates.
     - Moves the bias lines at the restart
     - The core carries the TDC's diode, all 6720 tail fingers of the line lumped into one
       device, and the line's wire, all read from the TDC's netlists.
     - The loop bench's snapshot, and the model's tuning and start decks, which carry the same
       load.
   * - The gear multiplied kp and ki by four, which keeps the PI zero, and on its release the
       integrator took half of the geared proportional term where three quarters was needed,
       a cycle late: the 400 ps rise after the release at tt.
     - Slows settling to 3.6 us
     - The gear doubles kp and quadruples ki, and the integrator takes the released half on the
       edge where the gear drops, through a carry-save step. The filter takes the gear a cycle
       late from a flop of its own to keep the sequencer's decode off that path.
     - The loop filter's testbench, the cycle model's tests, the logic bench's gear_release
       case and the loop bench's settling run.
   * - At ss and N 6.37 the model bench set the gains for range 4, band 6 while the logic's
       search picked range 3, band 9, a 12% loop-gain error.
     - Wrong loop gain in the model
     - The model bench reads the range, band and trim held at lock back from its run and,
       where they differ from the prediction, repeats the run with the gains set there.
     - model_runs and the gains line of the model bench.
   * - kc followed the predicted trim (PVT_CAP 10, 199.7 ps at ss, N 5.013), not the code that
       tdc_cal held (9, 196.7 ps).
     - Leaves part of the modulator's pattern in the error
     - kc and the gains are set from the step at the held code, read back as above.
     - The same model bench runs, and the unit test of the held trim.
   * - The DCO's vreg sensitivity reads 22.5, 66, 113 and 743 MHz/V in different places: the
       model's fit at ss and tt from a supply step, the dco bench from a vreg step, and older
       notes.
     - The model's supply path is not the circuit's
     - Not built yet: the model still takes its own supply step (22.5 MHz/V at ss, 86.6 at tt
       in the runs of this change), and the dco bench its vreg step.
     - Nothing yet. The README names the source of each figure.
   * - A model bench run cost 7.6 to 8.6 CPU-minutes at ss, most of it in the block decks
       that it fits, against 5.
     - CI time
     - The logic's search is mirrored on the law's counts, so the gains are set at the range
       and band it picks without a second run. The second run remains where tdc_cal holds
       another PVT_CAP code than predicted.
     - model_bench_cpu in the pending list: 4.7 CPU-minutes at tt and 7.0 at ss with the final
       DCO.
   * - With the final DCO the loop bench stopped at ss in its snapshot: the core ran at
       571 MHz at the code that the tuning law gives for 0.75 GHz, because fast_start fell
       1.5 us after en_bias while the bias block was still settling, and the DCO's bias
       filter kept that level.
     - Leaves every loop row without a figure at ss
     - The core releases fast_start 2.3 us after en_bias, as the sequencer does
       (doc/failures/loop-snapshot-final-dco-ss.md).
     - The loop bench at ss (tie_pp_ps 77.1 ps, snapshot at 749.9 MHz after two retakes).
   * - A model bench run took 4.9 to 5.4 CPU-minutes at tt and ss and 6.5 to 6.6 at ff in
       the clean-clone CI run, most of it in the block decks that it fits, and the whole run
       was repeated where tdc_cal held another PVT_CAP code than predicted (42 predicted and
       39 held at ff, N 5.0).
     - CI time
     - Every fit deck runs on KLU, the tuning deck takes a band or fine point 15 ns after
       its step and holds its pins through the buffer's output stage alone, and the line
       deck's normal-mode windows are 12 ns. The trim is predicted on the model TDC's
       whole-tap counts, and a run is cut where compensation mode or the band search ends
       if they give other registers, then built again for what it held
       (doc/failures/model-second-run.md). Still open: 3.3 to 5.0 CPU-minutes a run, but
       5.5 and 5.6 at ff, N 8.0 and 7.5 on a loaded machine, and 5.4 at ff, N 8.0 with a
       cut run.
     - The model bench at tt, ss and ff, N 5.0 and 8.0, the unit tests of the trim, the
       search and the run loop, and the comparison of the fits before and after at tt and
       ff in tests/test_fits.py.
   * - At tt and N 5.0 the search was predicted at range 0, band 15, where the logic picked
       range 1: ranges 4, 2 and 1 all count above 8 N, and the logic then also counts range
       0, a trial that design.band_search leaves out.
     - Gains 22% off, or a second run
     - fits.logic_setting makes the trial of range 0 and searches the bands again in
       range 1 where that lies nearer.
     - The unit test of the search at tt, N 5.0, and the model bench there.
   * - The ldo bench's run at 3 mA with the DCO took 7.8 CPU-minutes at ff against 6.
     - CI time
     - The rejection runs start the setting search at 0.2 us, give a band trial 42 ns,
       fit the tone from 0.8 to 1.8 us and run on a 35 ps step. KLU stops the second
       rejection run at its first step, so the bench keeps the default solver. Still open:
       psrr_db moved from 40.79 to 40.66 dB at tt and from 38.10 to 37.54 dB at ss against
       the longer runs, and vreg drifts 17.9 mV over the window at ss, where the bench
       allows 20.
     - The ldo bench at tt, ss and ff at 3 mA (3.6, 4.0 and 5.8 CPU-minutes, against 5.3,
       5.4 and 7.8 before).
   * - The bypass bench took 4.3 to 5.7 CPU-minutes a run, and its code search at ff swung
       between fine codes 127 and 128 either side of 0.8 GHz, trying 127 a second time.
     - CI time
     - The search stops where its next setting is one it has tried. Still open: 5.5
       CPU-minutes at ff against an aim of 3.5.
     - The bypass bench at ff, ref_duty 0.49, with every figure as before.

DCO layout
----------

.. list-table::
   :header-rows: 1
   :widths: 28 12 32 28

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - The drawn ring runs at 0.67 to 0.69 of the schematic without wire loads, because each
       ring node carries 212 to 243 fF of extracted wiring against the 20 fF estimate. At its
       fastest codes it gives 0.674 GHz at ss, -40 C.
     - Breaks dco_reach and output_high at ss on the drawn DCO, where the duty also reads
       60.4% at tt, -40 C
     - Not built yet: the ring and banks need a re-tune in the schematic and the drawing
       together, or a floorplan with each node's banks beside its stage. Five re-tunes of
       the range segments with the latch's pull-ups reached 0.810 to 0.825 GHz, but moved the
       duty, the range search or the vreg step of the dco bench on the schematic out of
       their bounds. The IP's configuration stays on the schematic DCO until then
       (doc/failures/dco-layout-reach.md).
     - dco_alone at every corner and both temperature ends in caddis_dco.toml, and
       caddis_dco:spec:dco_reach in the pending list.
   * - The output stage's latch and drivers were sized against 2 fF estimates. With its
       inner nets running between rows (40 to 48 fF) the stage stopped toggling at 0.83 GHz.
     - Loses the output on the drawn DCO
     - The stage keeps the floorplan in which only set_b and reset_b cross rows
       (doc/failures/dco-layout-output-stage.md).
     - dco_alone, which fails when out has no edges.
   * - Magic extracts every finger as its own transistor, 1,297 in all, and a dco_alone run
       then costs 5.2 CPU-minutes for 400 ns.
     - CI time
     - Parallel fingers are merged into one card with m before simulation
       (caddis/extracted.py), within 0.01% of the flat netlist's frequency.
     - tests/test_extracted.py, and the lvs check, which holds the merged netlist to the
       schematic.
   * - A band bank drawn on the wrong ring node still gives a working ring, with one node
       slower than the others.
     - Unequal loads on the ring nodes
     - LVS of the drawn DCO against its schematic.
     - The layout_band_plate_node fault in caddis_dco.toml, caught by lvs.
   * - The fine bank was drawn in fingers of 0.6 um, 255 of them on each ring node, and its
       rows were the widest of the DCO, so each ring node carried about 66 fF of gate straps
       and track in them.
     - Slows the drawn ring by about 10% at every corner
     - The fine units are drawn as fingers of up to 4.8 um with the schematic's gate area
       (doc/failures/dco-layout-reach.md).
     - dco_alone at every corner and both temperature ends, and the lvs check.
   * - With the faster drawn ring, the output stage stopped at 0.83 GHz at ss, 125 C, because
       drive_b could not rise through its 35 fF of wiring.
     - Loses the output on the drawn DCO
     - The latch's pull-downs and the output drivers are doubled in the schematic and the
       drawing (doc/failures/dco-layout-output-stage.md).
     - dco_alone at ss, 125 C (0.8333 GHz), and the dco bench on the schematic at tt, ss and
       ff with every row met as before.
   * - The dco bench's search for the setting nearest 0.8 GHz gave a band of any other range
       a distance of over 1000 codes and started its best at 1000, so it never left the
       0.75 GHz range, and the other ranges had only bands 0 and 15 mapped on both edges.
     - Voids every dco figure of a run where the 0.75 GHz range tops out below 0.8 GHz (the
       drawn DCO at ff)
     - The search starts above that distance, and when no mapped band holds 0.8 GHz, the
       bench maps the rest of the lowest range that spans it and searches again. Its last
       stop line counts the failed checks and names the phase.
     - The dco bench on the drawn DCO at ff, run outside CI.
   * - The drawn latch nets carry 27 to 33 fF, which delays out's falling edge through both
       latch sides (56.2% duty and 540.6 ps at tt).
     - Breaks bypass_pulse_drawn
     - A reset pull-up of 2.75 um against 2 um (doc/failures/dco-layout-output-duty.md).
     - bypass_pulse_drawn in caddis_drawn.toml.

Noise budget and supply paths
-----------------------------

.. list-table::
   :header-rows: 1
   :widths: 28 12 32 28

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - The noise budget at tt gives 42.39 ps rms from 10 kHz to 50 MHz, 39.5 ps of it from
       the DCO's own bias mirror (MN17, MP5, MP6, MN18), which sits behind the bias filter and
       feeds the sink at about 20 to 1, so its noise reaches the ring unfiltered (-83.6 dBc/Hz
       at 1 MHz against -99.3 for the ring's flicker).
     - Breaks jitter and jitter_stretch
     - Not built yet. The mirror needs a larger share of the sink's current and a quiet filter
       on nbias. A second filter alone, tried on a copy of the netlist, gave 18.0 ps
       (doc/failures/noise-bias-mirror.md).
     - The model bench's noise budget at N 7.5, at every corner (estimate, DCO decks on the
       schematic).
   * - 10 mVpp at 1 MHz on vdd moves the DCO by 970 kHz pp at tt, 240 ps pp through the loop,
       because the supply reaches the ring around the regulator: through the DCO's own mirror
       on vdd (62%) and the logic's pins (35%), while the plan counted the regulator alone.
     - Breaks supply_jitter
     - Not built yet: the mirror and the enable and range switches want the regulated rail or a
       filter on nbias (doc/failures/noise-supply-paths.md).
     - The model bench's kick and tone run at N 7.5, at every corner, and the shares runs at tt
       outside CI.
   * - The model holds the DCO's frequency over each reference period, so its locked run has
       no line at 100 MHz, and coupling at the reference rate is not modelled.
     - Leaves reference_spur without a real estimate
     - None yet. The bench prints the line of its fine code's record, and the README says that
       it is the floor of that record.
     - ref_spur_dbc of the model bench.

Logic through the routed flow
-----------------------------

The logic was taken through OpenROAD-flow-scripts to a routed design and timed one corner at a
time, and its power in lock was estimated from the routed netlist. Each row is a case found in
those runs.

.. list-table::
   :header-rows: 1
   :widths: 28 12 32 28

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - The first routed logic missed setup at the slow corner by 2.16 ns, where the unplaced
       estimate had read +0.78 ns. The flow built the count of the TDC word from the kit's
       adder cells, and the trims were read back in the half period after their falling edge.
     - Breaks setup_slack_slow
     - Adders are left to ABC, the word is counted in groups of four taps ahead of its flops,
       the read port takes the trims from the rising edge, and each output is constrained for
       its receiver (doc/failures/flow-phase-error-slow-corner.md).
     - setup_slack_slow from the flow bench (+0.084 ns).
   * - Detailed routing stopped with 20 met3 spacing violations between the pins at the die's
       edge and VDD.
     - Breaks route_violations
     - A 4 um core margin (doc/failures/flow-edge-pin-spacing.md).
     - route_violations from the flow bench (0).
   * - The flow cost 20.7 to 23.7 CPU-minutes against the bench's 20, three quarters of it
       in detailed routing, which ran pin access and routing twice because one or two antenna
       violations were left after the first pass.
     - CI time
     - A site of padding on each side of every cell, which halved pin access and brought the
       flow to 15.5 CPU-minutes. A diode margin at global routing did not stop the second
       pass and was dropped (doc/failures/flow-bench-cpu.md).
     - The flow bench's own CPU (16.0 CPU-minutes).
   * - The routed logic took 8.94 mW in lock at tt, mostly its clock tree of clkbuf_16 and
       flops clocked every cycle, which with the analog blocks' 7.08 mW reaches the 16 mW
       limit.
     - Breaks power
     - A tree of clkbuf_4 and clkbuf_8, and the clocks of tdc_cal and band_search gated while
       they idle (6.97 mW).
     - flow/logic_power.txt from make logic-power, which the loop bench adds to its step
       run. The loop bench has not been run with it, so the power row stays pending.
   * - With smaller clock buffers the tree grew to 2.1 ns, and the ratio, launched on the
       falling edge from a set flop behind a clock inverter, missed its 1.5 ns ahead of the
       divider's load window by 47 ps at the slow corner.
     - Breaks setup_slack_slow
     - The ratio's top bit is held inverted, so every ratio flop is a falling-edge reset flop.
     - setup_slack_slow from the flow bench.

Loop bench at ff and its cost
-----------------------------

The loop bench's settling run at ff was studied from the waveforms of the clean-clone CI run and
of reruns from its snapshot, and the bench's cost was read run by run. Each row is a case found
there.

.. list-table::
   :header-rows: 1
   :widths: 28 12 32 28

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - At ff the settling run's averaged time error wandered between -40 and +158 ps to the
       end of its 2.4 us, so it never settled by the 100 ps test. The DCO model's law ran
       backwards from fine code 139 to 140 beside the lock code, because the tuning fit gave
       bit 0 four times the step measured for it alone.
     - Leaves every loop row without a figure at ff
     - The settling run's DCO model takes the law's mean code step on every fine bit
       (doc/failures/loop-settling-ff-fine-law.md). The model bench keeps the bit weights.
     - The loop bench at tt, ss and ff (settled 1.24, 1.28 and 1.25 us, tie_pp_ps 125.0,
       183.3 and 146.2 ps).
   * - With the linear fine law, the settling run at ss, which started 16 codes above its
       target, reached acquisition with 0.64 ns of phase error, because the hold worked
       against the first divider edge's own lag of about 1.4 ns.
     - Leaves every loop row without a figure at ss
     - The start is 16 codes below the target at every corner.
     - The loop bench at ss (2.95 ns at the start of acquisition).
   * - A settling run that did not settle made the bench exit with an error, which voided the
       step and lor figures at that corner as well.
     - Hides met rows
     - Where the run is measured but not settled, the bench prints tie_pp_ps over the whole
       run from the start of acquisition, so the lock rows fail on a measured figure and the
       others count. A run that stops or cannot be measured still fails the bench.
     - The unit tests of settling_analysis with a settled and a wandering record.
   * - At ff the snapshot took four tries to come within three fine codes of 0.75 GHz: the
       core's DCO wanders by about 3 MHz over some 60 ns, and its frequency was read over
       20 ns.
     - CI time
     - The frequency is read over 120 ns, and from the second try on the code is moved by the
       core's own gain between its last two tries.
     - snapshot_tries in the loop bench (two at ff).
   * - The probe, step and lor runs each solved the whole IP's operating point from the
       snapshot's card, one to two CPU-minutes each at ff, because dynamic gmin stepping fails
       there.
     - CI time
     - The operating point is solved once and the three runs hold every node of the IP at it.
     - operating_point_cpu_min and the runs' own CPU in the loop bench (1.2, and 1.0, 13.4 and
       1.9 at ff).
   * - The loop bench took 50.0 CPU-minutes at ff in the clean-clone CI run against 40.
     - CI time
     - The two rows above. The settling run and the step run are still 17.2 and 13.4
       CPU-minutes at ff.
     - loop_bench_cpu in the pending list.
