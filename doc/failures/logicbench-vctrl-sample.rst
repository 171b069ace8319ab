Control voltage read from one sample in fractional mode
=======================================================

What failed
-----------

In the logic testbench at ff (loop model, committed parameters), the fraction steps from 12.0
to 11.94 failed their check that the lock point lies within 0.5 to 1.2 V, with ``vctrl`` read
as 0.451 V. The loop was locked at the right ratio (CK within 46 ppm over 1024 reference
cycles), and the band decision had rightly kept the band.

Cause
-----

The testbench read ``vctrl`` once, at a reference edge. In fractional mode every pump pulse
steps the control node by a few tenths of a volt. A copy of the testbench that sampled the
node every 0.1 ns saw it swing from 0.351 to 0.771 V within 64 reference cycles at ff and
N = 11.94, so one sample reads the ripple rather than the lock point. The model also updates ``vctrl`` only at its own events, so a read between events
returns an older value.

Fix
---

The testbench now takes the mean of ``vctrl`` over 64 reference cycles at 20 samples a cycle,
advancing the model before each sample. The same case then reads 0.581 V, which agrees with
the band's tuning fit at 2388 MHz.
