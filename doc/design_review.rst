Design review
=============

The plan was reviewed twice before design work: first by three reviewers who worked concrete
cases through it at the worst corners, then by a second reading of the plan and the
specification. Each row below is a case that broke the plan as written, how bad it was, what
we changed, and which test or run covers it. Where the covering part is not built yet, the row
names it and the case stands on the pending list (signoff/pending) until it is.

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
       of the starving current is kept in reserve.
     - tdc_step at -40 and 125 C at every corner, tdc_step_mismatch; the tdc_cal logic test
       with a code wider than the window.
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
     - The dco bench's fine_span_bands row now. Band search is not built yet (pending),
       nor the model's cold-start runs at band edges.
   * - Supply or temperature drift after lock walks the fine code out of its range,
       because bands are searched only from cold.
     - Lock lost in service
     - Band tracking in the loop filter, using the band step measured in the search.
     - Not built yet (pending): the logic-bench ramp case and the model's supply ramp.
   * - A reference lost before the first lock relocks from half-searched codes.
     - Breaks relock
     - Held codes are used only after a first lock, otherwise the interrupted step
       restarts.
     - Not built yet (pending): the full sequencer and loss-of-reference detector.
   * - At 0.8 GHz the bypass budget left the switch 2.5 ps.
     - Breaks bypass_pulse
     - The DCO's output stage follows vreg/2, its duty is held to 48.5 to 51.5%, and the
       switch and the buffer get one point each.
     - bypass_pulse at both duty cycles; the dco bench's duty row at 0.8 GHz.
   * - A sign-magnitude TDC reading has a dead zone two steps wide, which raises the
       in-band noise about 1.7 times.
     - May break jitter
     - Mid-rise arithmetic, e = sign x (code + 1/2) in half-LSB units.
     - The loop_filter logic test (tests/rtl/tb_loop_filter.sv), and the jitter row once
       the noise budget exists.
   * - The DCO's range and current were set on the bare schematic and do not survive
       extraction.
     - Breaks output_high once drawn
     - The schematic carries estimated wire loads and keeps room above 0.8 GHz, the DCO is
       budgeted at 3 mA, and the regulator is stable from 0 to 4 mA.
     - The dco bench's current row, the ldo bench at 0 and 4 mA, and the output rows on
       the extracted DCO once it is drawn (pending).
   * - The DCO rows ran at the wrong temperature ends.
     - Hides a range failure
     - output_low, output_high and band_overlap run at -40 and 125 C at every corner.
     - Those rows.
   * - Smaller cases: an unmatched reference delay adds supply jitter, N = 8.0 with dither
       needs ratio 10, the TDC noise term was computed with the wrong noise bandwidth, and
       loss of reference near N = 8 has little margin.
     - Minor
     - Matched delays on both PFD inputs, dither only for a non-zero fraction, the budget
       recomputed, lor rows at three values of N.
     - The pfd bench's delay-match row; the mash11 logic test at N = 8.0; lor rows pending.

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
     - Not built yet (pending): band tracking, band search and the sequencer.
   * - With bypass low, clk_out could follow the DCO while the band search tries bands
       far from the target.
     - Wrong clock to the cores
     - The sequencer drives sel: the DCO only once lock is reached and bypass is low, and
       back to the reference before any band search. force_ref is kept for a stopped DCO.
     - sel is driven this way now (tests/rtl/tb_caddis_logic.sv). Lock detection and the
       return before a band search are not built yet (pending).
   * - The band step is counted at ratio 8 over 64 cycles, about 47 fine codes a count at
       N = 5, so band tracking can jump the integrator by half a band and trip loss of lock.
     - Lock lost on a band change
     - Measure the band step with the loop closed: change band before asserting lock, let
       it settle, and store the integrator's change.
     - Not built yet (pending): band search and band tracking.
   * - tdc_cal ran while the regulator was starting, so the divider gave the
       loss-of-reference detector no clock, and a reference lost mid-search could leave a
       wrong trim with no flag.
     - Wrong TDC step, silently
     - tdc_cal now runs after the regulator has settled and the DCO and divider are
       running (about 1 us more to lock).
     - The start-up order in tests/rtl/tb_caddis_logic.sv. The restart on a loss needs the
       loss-of-reference detector (pending).
