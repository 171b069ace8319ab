Detector and pump charge run stalled on a small time step
==========================================================

What failed
-----------

The first full block set at tt (``bench/blocks.py``, schematic) stopped in the detector and pump
charge run at 60 ns with "Timestep too small" on the body node of an input device of the pump's
replica amplifier. The run had spent over three minutes of CPU shrinking its step before it gave
up. The same deck with seven phase offsets and two warm-up cycles had run without trouble.

Cause
-----

At 60 ns the reference source's falling edge began while the feedback source's falling edge was
50 ps away, and the trap step stalled at the breakpoint. The circuit itself is not at fault. The
same deck ran to the end with a largest step of 9 ps instead of 10 ps, and also with the feedback
falling edges moved 3 ns after their rising edges.

Fix
---

Every block run that stops on a small time step is run once more, in a folder of its own, with
its print and largest steps 10% shorter. A second stall fails the block set. The retry is printed
in the bench log, so you can see which figures came from it.
