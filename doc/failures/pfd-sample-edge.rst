Late sample taken on the wrong edge
===================================

What failed
-----------

In the first version of ``pfd`` (bench ``pfd``, tt, schematic) the sample clock of the
late flop rose 3.9 ns before the reference edge of the same cycle, so late was taken
half a period away from the pulse it was meant to test.

Cause
-----

The window delay line had three inverters around its RC, so the sample clock was the
inverse of the reference and the flop sampled on the falling edge.

Fix
---

Each RC stage now has one inverter on either side, so the delayed clock keeps the
polarity of its input. The sample now falls 829 ps after the reference edge with win low
and 1834 ps after it with win high (tt).
