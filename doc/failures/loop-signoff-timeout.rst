Loop bench stopped at its time booking
======================================

What failed
-----------

The loop bench at tt and at ff, started together under the sign-off tool, was stopped by the
tool's 40-minute limit during the ten-cycle run. Neither run printed its figures. Three whole-loop
transients of another bench were running on the machine at the same time.

Cause
-----

The CPU of each part, as the bench printed it before the stop, is in the table (loop bench,
default mode, schematic). The settling run and the fraction step take the same number of reference
cycles as in the second round (272 and 256 at tt), but used 28.1 CPU minutes at tt against 18.7
before, so the shared machine slowed every part by about half. The ten-cycle part, run after the
stop with the same cells and records, took 10.9 CPU minutes at tt and 12.0 at ff.

==================  ==========  ==========
Part                tt (min)    ff (min)
==================  ==========  ==========
Fit set             3.14        4.16
Settling            12.56       11.35
Fraction step       15.51       12.26
Model comparison    1.57        2.18
Ten cycles          10.91       12.00
Total               43.69       41.95
==================  ==========  ==========

Fix
---

The ten-cycle run now finds its operating points directly and has a two-cycle pre-roll, which
brought its CPU at tt from 16.3 to 10.9 minutes on a busier machine. The settling run and the
fraction step are unchanged and take two thirds of the total. Until they are shortened, the bench
needs a booking of about 75 minutes a corner, and a corner should not share the machine with the
whole-loop runs.
