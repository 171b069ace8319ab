Logic testbench measured the old word after a burst of writes
=============================================================

What failed
-----------

After the logic began to commit N only once the register bus had been quiet for 32 reference
cycles, most write cases of the logic testbench failed at tt, ss and ff (loop model, committed
parameters). A typical case read lock 0.00 us after its last write, because lock was still high
on the old word, and then counted CK during the relock, far from the new ratio.

Cause
-----

The testbench waited 200 ns after its last NINT, FRAC or CTRL write before it looked at the lock
pin and the late window. The word is committed 0.32 us after the last write, so every check in
that wait saw the previous word.

Fix
---

The step, leave and mode_switch cases now wait 500 ns after the last write, past the 0.32 us
quiet count. With that change the whole logic bench (loop model, committed parameters) passes
every write case at tt, ss and ff.
