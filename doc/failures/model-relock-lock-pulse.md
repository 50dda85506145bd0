# Model bench: lock pulses as the reference returns

To save run time the model bench stops waiting for relock as soon as lock rises after the reference returns, and then runs on for 1 us. At tt it stopped 33 ns after the return: lock rose for about 1 ns there and fell again, and the loop's real relock came 2.9 us later. lock is lock_q && !lor, and lock_q is held through the outage because the reference clocks it, so when lor falls in the divider's domain, lock is high until the next reference edge clears lock_q.

The bench now counts a lock only once it has held for 100 ns, and keeps waiting otherwise. The pulse itself is in the logic and can last up to a reference period.
