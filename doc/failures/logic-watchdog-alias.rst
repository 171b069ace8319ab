Reference watchdog firing in fractional mode
============================================

What failed
-----------

In the logic bench around the loop model (tt parameters fitted from the hand-made block
summary, model), fractional lock at N = 11.7 dropped 17 times in 200 us and at 11.94
10 times, with no late sample in any locked cycle. Each drop came from ref_lost, set
while the reference was running.

Cause
-----

The first watchdog toggled one flip-flop on every reference edge and sampled it on fb.
The modulator moves each fb edge by up to one fbclk period, so fb edges fell alternately
after and before their reference edges. Two reference edges then passed between some
pairs of fb samples, the samples kept the same level for eight fb cycles, and the
watchdog took that for a missing reference.

Fix
---

The watchdog now samples a two-bit Gray count of the reference, which can't return to
the same value in fewer than four reference edges. With the fix, frac_11p7 held lock
for 20000 cycles with no drop in the same bench. The sequence testbench in tb/ moves
its fb edges the same way in fractional mode and checks that lock holds for 50 us. The
first watchdog fails that check.
