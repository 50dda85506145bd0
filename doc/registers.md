# Registers

The register block sits in the reference domain of caddis_logic. A write is taken on the rising reference edge while `reg_write` is high, and `reg_rdata` follows `reg_addr` without a clock. Every register resets while supply_good is low, and for two reference edges after it rises, to the value of the caddis_logic parameter named in the table. A write in those two edges is lost, so software waits at least three reference cycles after supply_good before it writes.

Because the reset values are parameters, a simulation can start the IP in lock from preset codes without any register traffic. The d_cosim wrapper ties the port off and passes the same parameters through.

| Address | Name | Bits | Reset | Function |
|---|---|---|---|---|
| 0x00 | N_INTEGER | [3:0] | N_WORD[19:16] (7) | Integer part of N, 5 to 8 in use |
| 0x01 | N_FRACTION | [15:0] | N_WORD[15:0] (0x8000) | Fraction of N |
| 0x02 | KP | [7:0] | KP (17) | Proportional gain in 1/32 fine code per half TDC LSB |
| 0x03 | KI | [7:0] | KI (15) | Integral gain in 1/2048 fine code per half TDC LSB |
| 0x04 | KC | [15:0] | KC (1741) | Cancellation gain, the DCO period over the trimmed TDC step in 8.8 fixed point (51/N after a good trim). The loop filter uses it rounded to 1/16 |
| 0x05 | WINDOWS | [3:0] | LOCK_WINDOW (2) | Lock window in TDC LSB |
| | | [7:4] | LOSS_WINDOW (8) | Loss-of-lock window in TDC LSB |
| 0x06 | CONTROL | [0] | PRESET (0) | Preset start |
| | | [2:1] | Q_DELAY (2) | Reference cycles by which the modulator's error is delayed to meet its divider edge (0 acts as 1) |
| 0x07 | GEAR | [9:0] | GEAR_CYCLES (200) | Reference cycles of raised gains at the start of acquisition |
| 0x08 | HOLD | [9:0] | HOLD_CYCLES (0) | Reference cycles for which a preset start holds its codes before it acquires |
| 0x09 | FINE_PER_COUNT | [7:0] | FINE_PER_COUNT (23) | Fine codes worth one count of band search (12.5 MHz over the fine step), taken as the first guess of the band step |
| 0x0A | OVERRIDE | [4:0] | 0 | Override enables: bit 0 range, 1 band, 2 fine, 3 PVT_CAP, 4 tdc_coarse |
| 0x0B | RANGE | [2:0] | RANGE_OVR (4) | Range code for an override or a preset start |
| 0x0C | BAND | [3:0] | BAND_OVR (8) | Band code for an override, or the first band of a preset start |
| 0x0D | FINE | [7:0] | FINE_OVR (128) | Fine code for an override, or the first fine code of a preset start |
| 0x0E | PVT_CAP | [5:0] | PVT_OVR (32) | PVT_CAP code for an override or a preset start |
| 0x0F | TDC_COARSE | [1:0] | COARSE_OVR (1) | Coarse TDC trim for an override or a preset start |
| 0x10 | STATUS | [0] | read only | lock |
| | | [1] | | lol |
| | | [2] | | lor, as synchronised to the reference |
| | | [3] | | cal_fail |
| | | [4] | | A first lock has been seen since reset |
| | | [11:8] | | Sequencer state (table below) |
| 0x11 | CODES | [7:0] | read only | Fine code at the DCO |
| | | [11:8] | | Band |
| | | [14:12] | | Range |
| 0x12 | TRIMS | [5:0] | read only | PVT_CAP at the TDC, one reference cycle after it changes |
| | | [9:8] | | tdc_coarse, one reference cycle after it changes |
| 0x13 | BAND_STEP | [7:0] | read only | Band step in fine codes used by band tracking, as last measured |

Other addresses read as zero, and bits not listed read as zero.

## Overrides and the preset start

An override bit puts the matching code register on the output in place of the value the logic found. An overridden range or band skips that part of band search, and an overridden tdc_coarse or PVT_CAP skips that part of the trim, so with both trim bits set the TDC keeps the register codes and calibration ends at once. An overridden fine code opens the loop at that code. Band tracking stops while the band or the fine code is overridden.

With PRESET set, every enable is high from reset and sel selects the DCO unless bypass is high. The range, PVT_CAP and tdc_coarse registers drive their outputs for the whole run, and the band and fine registers give the starting codes. The codes are held for HOLD reference cycles, and then acquisition starts with the gear raised for GEAR cycles. Calibration and band search never run. For example, a deck that builds the logic with `PRESET=1 BAND_OVR=14 FINE_OVR=78` sees band 14 and fine code 78 at its operating point, and the loop runs from the first reference edge after the reset synchroniser releases.

The preset bit is read by the sequencer only as it leaves reset. Writing it later changes the enables, sel and codes at once, but not the sequence.

## Writing N

A write of N_INTEGER or N_FRACTION asks for a new band search, because the band found for the old N can be out of the fine bank's reach at the new one (7.5 to 5.0, for example, moves the output by a third). Once the loop is closed (acquisition, lock detection or lock), the sequencer holds the codes, drops sel so that clk_out returns to the reference, waits four more reference cycles for the switch, and then runs the range and band search and a new acquisition. lock falls during the search, lol does not rise, and sel returns to the DCO with the new lock. A write before the first search only changes the target of that search, and a write during a search restarts it. With PRESET set a write of N changes the modulator alone.

Software writes N_INTEGER, N_FRACTION and KC (51/N) together. The search starts six cycles after the first write, and a later write of N restarts it, so a search always counts against the whole new N. KC is only used once the loop closes again. The modulator's accumulators are cleared while the ratio is held at 8, so an integer N runs at its own ratio alone after the search.

## Band tracking

The band step is measured before the first lock after every band search. When the lock detector first sees lock on the new band, the sequencer enters MEASURE instead of LOCKED and the band steps to its neighbour on the side of the integrator's code, with the integrator moved by FINE_PER_COUNT as a first guess. After 100 cycles of raised gains the integrator's change is stored as BAND_STEP, and the band steps back with that step and is measured once more. Lock detection then starts again, and lock and sel follow only from it. A preset start, or a run with the band or the fine code overridden, skips the measurement. The measurement adds 2.6 to 3.4 us to a cold start in the logic bench (behavioural model in Icarus), and the fine code comes to lock near where the search left it.

Band tracking in lock starts 100 cycles after LOCKED is reached. In lock the band steps when the fine code leaves its middle half (below 64 or above 191), as the architecture describes. While the loop acquires (ACQUIRE and LOCKING) the band steps when the integrator reaches either end of the fine bank (integer part 0 or 255), so that a lock can be found from a band that drifted out of reach during a holdover. The integrator is watched there rather than the fine code, because the raised proportional gain takes the fine code to an end for a few cycles at the start of almost every acquisition. Each step moves the integrator by BAND_STEP and is followed by 100 cycles of raised gains before the next one. A step taken in lock measures a new BAND_STEP, unless a loss of reference comes during its 100 cycles.

## Sequencer states

| Code | State | What happens |
|---|---|---|
| 0 | START | First edge after reset |
| 1 | BIAS_WAIT | Bias on, 130 cycles |
| 2 | REGULATOR_WAIT | Regulator on with fast_start for 100 cycles, then the DCO and tdc_cal start, 260 cycles in all |
| 3 | CALIBRATE | Waiting for tdc_cal after the regulator's wait |
| 4 | SEARCH | Range and band search at ratio 8, which is held from REGULATOR_WAIT on |
| 5 | HOLD | Preset codes held with the loop open |
| 6 | ACQUIRE | Loop closed with the gear raised |
| 7 | LOCKING | Loop closed, lock detector counting |
| 8 | LOCKED | Lock, band tracking on, sel on the DCO unless bypass is high |
| 9 | REF_CHECK | Reference back after a loss, checked for 20 cycles |
| 10 | FAILED | cal_fail, DCO off and force_ref high |
| 11 | RETURN | N written with the loop closed: codes held and sel low for four cycles before the new search |
| 12 | MEASURE | First lock on a new band: a step to the neighbouring band and back, each measured over 100 cycles |
