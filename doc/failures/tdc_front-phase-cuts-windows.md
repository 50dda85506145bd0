# Phase cut the compensation windows at ss, -40 C

In compensation mode the front end measures the high phase on the reference and the low phase on its delayed copy (ref_late), and the level of phase chose between the two paths directly. tdc_cal launches phase on the falling reference edge, and through the top level's logic bridges it reaches the front end about 0.2 ns later. At ss, -40 C the delayed copy is slower than half a period. ref_late rises about 5.8 ns after the rising edge and falls about 6.0 ns after the falling edge, so the low window's stop comes 1.5 to 1.7 ns after the falling edge that launches the next code, and the high window's stop comes about 0.8 ns after its own falling edge. Phase arrived before both stops, and its change ended the window itself. When phase rose, the high window ran on to the delayed rising edge, and when it fell, the low window closed early. The trim then held a step under 188 ps or ended at PVT_CAP 0 with cal_fail.

The tdc bench did not see it, because it read the low word 0.5 ns after the falling edge, before that word's stop, and changed phase at the same moment. It counted the high word twice. The logic takes the low word on the next rising edge, by which time the window had been cut.

## Showing it

The bench now launches phase 0.1 ns after each falling edge through the final inverter of a standard-cell output, puts 15 fF of wire on the reference, and reads each word on the rising edge where tdc_cal takes it. A new row, tdc_phase_margin, holds the time from each window's stop to the change of the window select (at least 0.5 ns). With the earlier front end, at ss, 1.71 V, -40 C on the schematic, it gave:

| ref duty | step held | PVT_CAP | coarse | cal_fail | high margin | low margin |
|---|---|---|---|---|---|---|
| 0.49 | 185.31 ps | 1 | 3 | 0 | -1.54 ns | -0.69 ns |
| 0.51 | 183.53 ps | 0 | 3 | 1 | -1.31 ns | -0.68 ns |

## Fix

The front end now holds phase in a latch (select), which is transparent only while the reference is low, ref_late is high and stop has been high for the delay of two long inverters. In that interval both windows are over and the next has not started, and the two pass gates on start and on stop carry the same level, so the select can change without an edge on either output. The latch closes on the falling ref_late that starts the low window and on the rising reference that starts the high window. In normal mode the latch is open and follows phase, which the logic holds low there, so every compensation starts with the select low. Phase therefore has no minimum delay, but it must reach the front end before ref_late falls, about 3 ns after the falling edge at ff, -40 C.

The logic is unchanged. PVT_CAP and tdc_coarse still move on the falling edge, so at the slow corners the last nanosecond or so of the low window runs on the next code. During the walk that code is one step away, about 1% of the step for under a fifth of the window, and the bench, which decides at once and launches its next code a cycle later, does not include it.

A short deck of the TDC alone, with phase launched 0.1 ns after the falling edges and PVT_CAP 32 at coarse 3, put the select's rise 1.8 ns ahead of the low window's start at ff, -40 C, the tightest case on that side.

The first cut of the latch stayed closed in normal mode. Its operating point could then settle either way, and the model bench's line deck, which starts in compensation mode from its operating point, found the select high, so the start edge at 1 ns did not run the line and the model bench at tt, N 7.5 stopped in its fit. The latch now opens whenever comp is low, and the line deck raises comp 0.5 ns into its run.

## Results

The tdc bench on the mended schematic, both temperature ends at both duties at each corner, in signoff sim outside CI:

| Corner | Step held | PVT_CAP | Coarse | cal_fail | Window stop to select change |
|---|---|---|---|---|---|
| tt | 192.3 to 196.6 ps | 26 and 35 | 2 and 3 | 0 | 1.00 to 1.16 ns |
| ss | 188.9 to 191.8 ps | 3 to 5 | 3 | 0 | 1.33 to 1.57 ns |
| ff | 197.5 to 198.0 ps | 36 and 40 | 0 | 0 | 0.77 to 0.91 ns |

The ten mismatch samples at tt held 190.8 to 197.4 ps. The step at ss now sits 0.9 ps above the row's floor, where the earlier bench, which counted the high word twice, put it at 192.6 ps. The model bench at tt and N 7.5 held PVT_CAP 31 at coarse 2 and locked in 15.23 us.

## The stop that was missed

The first run of the mended front end at ss, -40 C and ref duty 0.49 never met the bench's `stop when time = 40.5 ns`. A timepoint landed just short of it, and the run went on towards the end of its 3 us transient until it was stopped. Each stop now has a twin, `stop when time >`, which fires on the first step past it.
