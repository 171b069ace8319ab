Divider fails with a weak clock at the low band edge
====================================================

What failed
-----------

The divider worked at 2.4 GHz but failed at 1.8 GHz with a 0.3 V peak clock, which is the
weakest tank swing. At ss the differential output fell to 0.11 V with no division. At ff the
output ran at 1.6 GHz instead of 0.9 GHz. At 0.75 V peak both corners divided correctly.

Cause
-----

The 8 um clock pair needed about 0.96 V of gate drive at its own bias point, so it stayed near
triode and steered the tail current poorly when the clock was small. During the long crossing of
a slow sine both pairs of a latch conducted together. The hold pair was then too weak to keep the
latch state, and the two latches behaved as a linear ring instead of a divider.

Fix
---

The clock pair was widened to 12 um, which keeps the tail at 0.3 V at tt, and the hold pair was
made stronger than the data pair (20 um against 16 um). The divider now divides from 1.8 to 3.6 GHz
with a 0.2 V peak clock at ss and ff. The input load rose from 20 fF to 26 fF a side at tt.
