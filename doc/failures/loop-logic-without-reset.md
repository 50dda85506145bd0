# Closed loop: the logic started without a reset

The first step run from a snapshot held supply_good high from the first instant, as the earlier preset runs had done. The logic then never saw a reset, and Verilator started its registers at zero instead of their reset values. At the first evaluation the modulator's ratio register read 0, so the divider's first cycle after the snapshot counted 4 DCO edges instead of 8. The TDC saw the divider 5.3 ns early, the filter pulled the fine code from 87 down to 57, and the loop spent the ten cycles moving away from the phase step (count_errors 1, correction_sign_errors 9).

The closed-loop decks now hold supply_good low for the first nanosecond. The reset gives every register its reset value, which for a preset start is the preset code that the operating point already saw, and the first reference edge comes after the release.

Seen on the loop bench's step run, schematic, at tt.
