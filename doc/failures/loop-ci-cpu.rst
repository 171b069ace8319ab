Loop bench over its CPU booking
===============================

What failed
-----------

The default mode of the loop bench is booked at 13 minutes of CPU a corner and takes about three
times that. The table gives the CPU of each part as the bench prints it (loop bench, default mode,
tt, schematic, one ngspice at a time on a machine shared with other runs, so each figure moves by
about 20% with the load).

======================  =====================  =====================
Part                    Before (min)           After (min)
======================  =====================  =====================
Fit set                 3.67                   3.87
Settling (272 cycles)   12.80                  7.61 (9.31)
Fraction step           12.86                  8.68 (13.77)
Model comparison        1.88                   1.90
Ten transistor cycles   8.56                   13.19
======================  =====================  =====================

The before column is a run at the commit before these changes, whose ten-cycle run failed on the
missing quadrature divider and was repeated alone once the divider was included. The after column
gives the settling deck run alone with KLU, and in brackets the whole bench run made later under a
heavier load. That later run took the drawn and extracted ``divq`` from the sign-off netlist, which
made its ten-cycle run dearer.

Cause
-----

The settling deck takes 156 accepted time points a reference cycle in lock and 193 after the
fraction step, with about four Newton iterations each and 28% of the steps rejected. The time
points fall at the reference and feedback edges (43), in the 1.2 ns after them (40), at the falling
edges (34) and after them (18), and only 21 in the rest of the cycle. The largest third derivatives
in the windows after the edges sit on the detector's late-sample chain (the delayed-edge RC, its
clock pair and flops) and its reset path, so the transistor detector sets the step. ``MAX_STEP``
never binds, since the longest step is about 0.5 ns. The breakpoint cuts at the edges of the
reference source and of the feedback bridge cost about 9 short steps a cycle (6%). Device
evaluation takes 70% of the CPU and the Sparse solver's factor and solve 20%.

The ten-cycle run finds both operating points directly. The search for the first feedback edge
takes 48 s (operating point and 8 ns), and the ten cycles themselves take the rest, at the 8.3 ps
step that the oscillator needs. In the fit set the whole-path point takes 148 s, the nine-point
tuning 34 s, the divider delays 33 s and the pump 16 s. Each operating point takes 1 to 3 s, so
reusing one would save little.

What was tried
--------------

Each option was run for 40 reference cycles of the settling deck from the 1 ns start at tt, and
compared with a reference at ``chgtol=3e-15``. The noise is the rms of the second difference of the
phase error from cycle to cycle.

=============================  =============  ==================  ============================
Option                         Iterations     Off the reference   Result
=============================  =============  ==================  ============================
none                           40855          2.2 ps              before
``klu``                        40832          2.2 ps              25% less CPU, kept
``chgtol=3e-14``               29187          2.1 ps              noise in lock 1.2 ps, not 0.5
``chgtol=1e-13``               19285          6.6 ps              rejected
``chgtol=3e-14 abstol=1e-10``  29136          2.0 ps              no gain over chgtol alone
``chgtol=3e-14 xmu=0.45``      28875          4.0 ps              no gain, rejected
``bypass=1``                   41821          135 ps              rejected
=============================  =============  ==================  ============================

The 40-cycle check hid the noise of ``chgtol=3e-14``, as it had hidden that of trtol 7. Only the
full run showed it, from cycle 100 on. Changing an option between a stop and a resume of the
pipe-mode run ended the transient with too many iterations.

Fix
---

The settling run uses the KLU solver, which gives the same time points and figures as Sparse (the
table below, tt). The transistor oscillator and whole-IP decks stay on Sparse, because with KLU the
band search stopped on a time step too small at a varactor node, band 7 read 240 ppm faster, and
the ten-cycle run stopped at the detector's up output.

======================  ==========  ==========
Figure                  Before      After
======================  ==========  ==========
``settle_cycles``       272         272
``lock_err_ps``         6.305       6.532
``freq_err_ppm``        0.550       0.557
``step_peak_avg_ps``    246.0       245.9
``step_final_ps``       25.21       25.16
``step_settle_us``      1.87        1.87
``cmp_peak_pct``        2.925       2.898
``cmp_settle_pct``      29.95       29.95
======================  ==========  ==========

The bench stays at about 30 minutes a corner. The settling criterion, the 1 ns start and the step
need about 530 reference cycles, and no tolerance tried shortens a cycle without adding noise in
lock.
