Loop model too slow for the logic bench
=======================================

What failed
-----------

The logic testbench runs about 4.6 ms of loop time at each corner. The loop model ran at about
3 us of loop time per CPU second (``model/sim.py --case cold_12`` at the tt fit from the block
bench, 60 us in 19.7 s), so a single corner needed about half an hour of CPU.

Cause
-----

The oscillator was a tank signal that toggled every half period, 4.8 G events a second of loop
time, and each toggle solved the filter and looked up the tuning curve again. The divider and
the calibration counter counted those toggles as events, and while a pump leg conducted the
filter was stepped every 20 ps. In Icarus every real operation costs several hundred machine
instructions, so the event count set the run time.

Fix
---

The oscillator is now a phase state. It is advanced between events by the exact solution of
the filter, taken in its two decaying modes, with the phase integrated by Simpson's rule over
sub-steps of at most one reference period. The divider is a count of CK cycles whose next edge
is solved where the phase reaches the next boundary. The calibration counter emits only its q[3]
edges and takes the final count from the phase. The CK pins run in bursts that restart from the
phase at each feedback edge, and ``+no_ck`` turns them off where no check counts them.

After the change the same case took 2.1 s (loop model, tt), and the whole logic testbench at tt
took 118 s of CPU with the CK pins running, against the earlier estimate of 30 minutes. A copy
of the testbench that counts CK with ``ck_count()`` under ``+no_ck`` took 89, 92 and 90 s at tt,
ss and ff, with the same checks missed as the committed testbench.
