Model's fractional mean error on the wrong side of the circuit's
================================================================

What failed
-----------

After the 0.5% fraction step, bench loop's comparison run read a final mean phase error of 7.4,
7.3 and 6.1 ps on transistors against 13.9, -14.0 and 2.6 ps in the model at tt, ss and ff (CI
run of a7ee158). At ss the model's fractional lock judgement stood 21 ps from the circuit, with
the opposite sign. The agreement rows passed, because they compare only the peak of the averaged
error and the settling time. Bench loop at ss on a7ee158 repeated the figures (7.33 and -14.01 ps,
schematic detector, pump, filter, bias and receiver around the fitted oscillator and dividers).

Cause
-----

The model reads a static table of the detector and pump charge against phase. Bench loop read
its wide points in four runs of rising phase, each with a warm-up cycle at its first phase, so
every wide point followed a wide point of the same sign. The pump then gives up to 17% less
charge than in a cycle that follows lock or the other sign. At ss the warm-up cycle at -1 ns gave
-241.4 fC and the next one at -1 ns -201.6 fC. The table read this way at ss is below.

The modulator does not order the phases like that. Of the 186 cycles beyond 0.4 ns in the
settling run's sequence at N = 12.06, none follows a cycle beyond 0.4 ns on the same side. The
charge of each transistor cycle after the step, taken from vctrl and the fitted Rz, C1 and C2,
lies on a straight line of 0.244 fC/ps out to 0.8 ns either way. Cycles near -685 ps gave -166.8 fC where the old table gave -125.2 fC. With its early side
short, the model balanced the charge by moving its mean early. The mean charge over the
modulator's sequence, worked out from the old table alone, puts the fractional mean 19.9 ps
earlier than the integer one, close to the model's own -14.0 ps.

These were checked and are not the cause. Each row is the loop model refitted from the block set
of bench loop's run at ss on a7ee158 with one part changed, and the detector tables were read
by the block set's detector run on that run's schematic cells. The figures are the final mean as
bench loop reads it and the model's mean before the step.

=====================================================  ===============  ===================
Change                                                 Final mean (ps)  Mean before step
=====================================================  ===============  ===================
Table of the fix, read at the lock voltage (0.747 V)   2.50             6.63
Table read at 0.90 V, the lock voltage after the step  2.71             5.04
Feedback through the MMD's output stage copy           2.50             -0.43
Table's end segments extended instead of held          2.49             6.63
No vctrl_res leak to ground in the model               1.11             1.96
=====================================================  ===============  ===================

The pump's dependence on vctrl and the table's ends do not move the figure, and the feedback
edge's shape moves the whole table by about 3 fC, which the step's figure takes out with the
mean before the step. The model and the settling run use the same modulator RTL, and the table
alone accounts for the model's figure.

Fix
---

The block set now reads the detector in one run from the lock voltage. The small phases (-50,
-15, 0, 15 and 50 ps) come first in rising order, and then each wide phase of 0.25, 0.5, 0.75
and 1 ns late and at once early, so that every wide point follows the other sign, as in the
modulator's sequence. Bench model and bench loop read the same 13 points, and the fit refuses a
table that does not reach 0.833 ns either way. The small points read the same charge as the old
five-point run.

====================  =================================  ==================================
Phase (ps)            Old bench loop table, ss (fC)      Table of the fix, ss (fC)
====================  =================================  ==================================
-1000                 -201.6                             -249.8
-750                  -134.7                             -187.2
-500                  -95.4                              -124.4
-300 / -250           -75.8                              -62.5
-50                   -16.0                              -13.2
0                     -0.2                               -0.7
50                    12.5                               12.3
300 / 250             76.0                               62.8
500                   125.4                              125.0
750                   181.1                              187.3
1000                  217.4                              248.5
====================  =================================  ==================================

Bench loop at ss then read the figures below (schematic against the model). The charge of the
transistor cycles after the step lies within 2.4 fC of the new table in every bin of 0.2 to
0.3 ns inside 0.6 ns.

======================  ==========  ==========
Figure                  a7ee158     Fix
======================  ==========  ==========
step_final_mean_ps      7.33        7.33
model_final_mean_ps     -14.01      2.39
cmp_final_mean_ps       -21.34      -4.95
cmp_peak_pct            5.38        6.69
cmp_settle_pct          0.01        1.49
======================  ==========  ==========

Bench loop prints ``step_final_mean_ps``, ``model_final_mean_ps`` and their difference
``cmp_final_mean_ps`` beside the agreement rows. Bench model prints the model's final mean of
each fractional case (``frac_mean_11p7_ps``, ``frac_mean_12p3_ps`` and ``frac_mean_relock_ps``).

Bench model on the fix met every row it met before. The table below gives its lock and relock
times and the model's final mean of each fractional case, and beside them the same cases on the
committed fit, whose five-point table ends at 50 ps (loop model on schematic blocks).

=========================  ===================  ===================  ===================
Figure                     tt                   ss                   ff
=========================  ===================  ===================  ===================
lock_us, relock_us         33.62, 5.64          34.26, 5.74          33.50, 5.66
frac_mean_11p7_ps          4.94 (5.96)          2.83 (3.68)          8.56 (9.69)
frac_mean_12p3_ps          7.05 (7.97)          6.88 (7.83)          9.53 (10.90)
frac_mean_relock_ps        7.34 (8.13)          8.45 (8.86)          14.13 (14.88)
=========================  ===================  ===================  ===================

The committed fit's figures are in parentheses. The old five-point table held the excess charge
of its ends, so beyond 50 ps it followed the pump current in a straight line and stood nearer
the circuit than bench loop's four-run table.

The detector run of the block set now takes 63 to 76 s of CPU a corner against 31 to 43 s for the
five-point run, and bench loop's one run 49 s at ss against 102 s for its four runs. Each pair was
run side by side on a shared machine, so the figures carry its load.

What remains
------------

The 4.9 ps that remain at ss come from the shape of the step response, not from the table. At the
end of the record the transistors' averaged error is still falling (13.3, 8.0 and 5.9 ps at 2.9,
3.1 and 3.3 us after the step), and the model runs 3.7 to 5.8 ps below it there, after a peak
7% lower. The model also takes vctrl_res, the loss of the VCO's vctrl input read from its AC
run, as a leak to ground. It adds about 4.7 ps to the model's integer offset at ss and 1.4 ps to
the final mean. The settling run has no such leak. It was left in the model. Bench loop was run at
ss only, and tt and ff were not rerun.
