Loop bench over its CPU booking
===============================

What failed
-----------

The default mode of the loop bench is booked at 13 minutes of CPU a corner. At tt it took about
1.5 to 2.4 minutes for the fit set, about 8 minutes for the settling run to settle (288 reference
cycles) and about 6 minutes for the first 192 cycles after the fraction step. A ten-cycle run with
separate lead and lag runs took 8.2 minutes. All of these were measured on a machine shared with
other ngspice runs (loop bench, tt, schematic).

Cause
-----

The fitted oscillator leaves the time step to the pump's edges, as planned, but the transistor
detector, pump, bias and receiver still cost about 1.9 s of CPU a reference cycle, because every
reference and feedback edge, rising and falling, takes 30 to 40 time points of about four Newton
iterations. The loop needs about 290 cycles from a 1 ns error to meet the settling criterion,
because the tail of the filter zero (Rz C1 = 0.46 us) sets it, and the averaged comparison needs at
least 192 more. The whole IP on transistors costs about 2.7 s of CPU a nanosecond on this machine.

Fix
---

Two cuts are in the bench: the lead and lag now share one run of two cycles, and the run that
finds the first feedback edge stops at that edge. Neither is measured yet. The settling criterion,
the 1 ns start and the 64-cycle average are not shortened, so the bench stays over its booking
until the plan books the measured time.
