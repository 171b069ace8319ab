Reference watchdog trips with the reference running
===================================================

What failed
-----------

In the logic testbench at the tt parameters fitted from the hand-made block summary, a
fractional cold start near a band edge (N = 12.0256) never locked within 50 us. Every Kvco window
was cut short because ``ref_lost`` rose while the reference ran at 100 MHz, and the sequencer went
from the Kvco step to the reference wait and back to the band search each time. The same false
trip was seen during the cold start at N = 11.7, which still locked at 32.7 us.

Cause
-----

The watchdog's toggle flips on every reference edge, so it is a square wave at half the
reference rate, and the feedback clock samples it at nearly the reference rate. When feedback
edges sit close to reference edges, as they do near lock and whenever the modulator moves them
across the reference edge, the samples alias to a constant value. At N = 11.7 the synchronized
toggle held 1 for six feedback cycles from 30.18 us and ``ref_lost`` rose at 30.26 us.

Fix
---

The watchdog now samples a Gray count of reference edges in the feedback domain, whose value
changes within a few feedback cycles whenever the reference runs, while eight quiet cycles still
mark a stopped reference. With that change the 200 us fractional hold at N = 11.7 kept lock with
no drop in the same testbench (loop model, tt, hand-made parameters).
