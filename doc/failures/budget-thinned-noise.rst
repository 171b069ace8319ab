Pump noise table thinned past its peak
======================================

What failed
-----------

The block measurement kept 16 of the 31 points of each 5-a-decade noise sweep, because the loop
model's tables hold 16 points. The pump's output noise peaks near the 3.2 MHz corner of its source
legs' gate filter, and at tt its largest point (3.8e-20 A²/Hz at 6.31 MHz) was one of the points
dropped. The budget then drew a straight log-log line past it, and the pump term read 1.357 ps at
tt where the whole sweep gives 1.442 ps.

Cause
-----

The thinning served the loop model, which never reads the noise tables. The parameter reader of
the model takes up to 32 values a line, so the whole sweep to 1 GHz fits in the parameter file.

Fix
---

The block measurement now keeps every simulated point of the tank, pump and varactor bias sweeps
up to 1 GHz, the fit accepts up to 32 points for a noise table, and ``model/budget.py`` integrates
on a grid that holds every simulated point inside 10 kHz to 50 MHz. The unit test
``tests/test_budget.py::test_whole_sweep_keeps_narrow_peak`` puts a peak 30 times up on one point
between two kept points of the old thinning and checks that the pump term counts it. Bench
``model`` on 0a39bb2 (``signoff sim``, schematic, before the varactor bias filter) then read the pump term at
1.431, 1.907 and 1.068 ps at tt, ss and ff.
