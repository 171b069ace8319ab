Loop bench over its CPU booking
===============================

What failed
-----------

The default mode of the loop bench is booked at 13 minutes of CPU a corner. A complete run now
takes about twice that. The table gives the CPU of each part as the bench prints it (loop bench,
default mode, schematic, runs under the sign-off tool on a machine shared with other ngspice runs).

======================  ==========  ==========
Part                    tt (min)    ss (min)
======================  ==========  ==========
Fit set                 1.59        1.56
Settling (272, 304)     7.41        8.07
Fraction step           8.01        8.75
Model comparison        0.53        0.46
Ten transistor cycles   8.96        8.60
Total                   26.49       27.45
======================  ==========  ==========

The figures in brackets are the reference cycles that the settling criterion needed. The fraction
step ran 256 cycles at tt and 288 at ss before its settling time was decided. A later tt run with
the 70 ns fit point and the four-cycle pre-roll took 38.1 minutes (fit 2.45, settling 8.04, step
10.60, model 0.71, ten cycles 16.33), because the ten-cycle run's operating point fell back to gmin
and source stepping.

Cause
-----

The fitted oscillator leaves the time step to the pump's edges, as planned, but the transistor
detector, pump, bias and receiver still cost about 1.6 to 1.9 s of CPU a reference cycle, because
every reference and feedback edge, rising and falling, takes many time points. ngspice sets trtol
to 1 for any deck with XSPICE devices, and raising it again halves the CPU but adds about 1 ps of
cycle-to-cycle noise to the phase error in lock, which is as large as the 10 ppm limit over ten
cycles. The loop needs about 280 to 300 cycles from a 1 ns error to meet the settling criterion,
because the tail of the filter zero (Rz C1 = 0.46 us) sets it, and the fraction step needs 190 to
220 cycles to settle and 64 more to show it. The whole IP on transistors costs about 3 s of CPU a
nanosecond, and the ten-cycle run and the search for its first feedback edge cover about 180 ns.

Fix
---

The cuts in the bench are these. The settling criterion is checked every 8 cycles instead of 32,
and the fraction step from 128 cycles on, so that each run stops within 8 cycles of its decision.
The settling run saves only the four signals it reads. The ten-cycle run takes the lead and lag
in the same run as the ten cycles, instead of a second run from the start. The settling criterion,
the 1 ns start and the 64-cycle average are not shortened, so the bench stays at about twice its
booking until the plan books the measured time.
