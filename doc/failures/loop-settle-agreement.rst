Settling time of the model after the fraction step
==================================================

What failed
-----------

After the 0.5% fraction step, the model's settling time differs from the transistor detector,
pump and filter by more than 20%, while the peaks agree. The figures are from the loop bench's
comparison part, rerun on the settling records of the tt and ff sign-off runs that were stopped at
their booking, with the detector table from -1 to 1 ns (schematic blocks, loop model).

=======================  ==========  =======  ==========  =======
Figure                   tt, trans.  tt, mod  ff, trans.  ff, mod
=======================  ==========  =======  ==========  =======
Averaged peak (ps)       245.9       238.7    224.0       211.0
Final offset (ps)        25.2        -3.5     37.2        -20.0
Settling time (us)       1.87        2.43     1.41        2.46
``cmp_peak_pct``         2.9                  5.8
``cmp_settle_pct``       30.0                 74.5
=======================  ==========  =======  ==========  =======

With the earlier table from -50 to 50 ps, tt gave 1.7% and 26.8%. The comparison was not run at ss
in this form.

Cause
-----

The miss is in the model. The settling time counts until the 64-cycle average stays within
20 ps of its final value, so it depends on where the record ends. On transistors the average
ends 25 ps (tt) and 37 ps (ff) from its level in integer mode, and in the model
it ends at -3.5 ps and -20 ps. The model reads a static table of charge against phase, and the wider table moved its final offset only
from 8.5 to -3.5 ps. The likely cause, not yet tested by its own run, is that the pump carries part
of each wide step into the next cycle, as the detector runs show after steps of 0.5 ns and more,
while the model's charge has no memory from one cycle to the next.

Fix
---

None yet. The model needs the pump's charge to depend on the previous cycle's phase as well as
the present one, fitted from a detector run that steps between pairs of phases.

Later result
------------

In the CI run of 00a17c5, after the modulator was pipelined for the stock flow (its output is the
old sequence three feedback cycles later, in the RTL that both the model and the settling run
use), the comparison run gave 2.5, 8.5 and 9.3% on the peak and 2.3, 1.1 and 2.7% on the settling
time at tt, ss and ff, and both rows are met. Why the delay brought the two into agreement was not
analysed, and the memory of the pump charge described above was not added to the model.
