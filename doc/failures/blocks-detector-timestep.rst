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

The run now holds the trap step by its truncation error (``trtol=1``) with a largest step of 50 ps,
which gives the edges steps of a few picoseconds and ran through at tt in 21 s of CPU, against
121 s for the 10 ps step with its stall. Its charges lie within 0.3 fC of the 9 ps run. As a guard,
every block run that still stops on a small time step is run once more, in a folder of its own,
with its print and largest steps 10% shorter, and a second stall fails the block set. The retry
is printed in the bench log, so you can see which figures came from it.
