Control voltage runs past the rails with the reference stopped
==============================================================

What failed
-----------

In the logic testbench at the tt parameters fitted from the hand-made block summary, the case
that stops the reference for 5 us in lock drove ``vctrl`` from 1.00 V to -6.6 V within 1 us and
to -46.7 V within 4 us (loop model, read from the testbench's heartbeat). The run then slowed
to about 25 CPU seconds for each microsecond of loop time, and a whole pass of the testbench
could not finish within 20 CPU minutes.

Cause
-----

With no reference edge the detector holds DN, and the model's pump keeps sinking its full
current below the lowest control voltage of its measured table, because the table's end value
is held beyond it. Nothing limits the node at the ground rail, so ``vctrl`` falls without bound
and the tuning fit is extrapolated far outside the measured range. The same happens at the top
rail when the band is overridden four codes fast and UP stays on.

Fix
---

The pump current must fall to zero as ``vctrl`` reaches either rail (0 V and the supply), as the
transistor pump's does, so that a stopped reference parks the control voltage at the ground rail.
Until the model carries that limit, the cases that hold the pump on are listed as failures.
