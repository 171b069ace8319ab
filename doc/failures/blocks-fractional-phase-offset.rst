Fractional lock missed the phase limit on the new oscillator
============================================================

What failed
-----------

The model bench at tt on the cells with five hvt varactor groups (schematic blocks, loop model)
gave no lock time for the fractional cases. In ``cold_12p3`` the loop locked to the right ratio
and held 3.7 ppm, but the moving average of the phase error stayed at 18 to 20 ps and crossed the
20 ps limit every few microseconds, so the case never counted as locked. ``relock_step`` ended at
22 ps after the 0.5% fraction step. The integer cases locked in 32.7 and 33.6 us. With the
parameters fitted from the earlier oscillator, the same cases settled at 9 to 13 ps. At ff the
offsets were 16 to 24 ps, so ``cold_11p7`` and ``relock_step`` gave no time and ``cold_12p3``
locked in 50.8 us. At ss every case locked, with offsets of -4 to 2 ps.

Cause
-----

In fractional mode the modulator moves the feedback edge by up to a CK period each reference
cycle, so the detector and pump work far from zero phase, and any charge that does not scale with
the phase leaves a static phase offset. Two model runs on the fitted tt parameters separate the
parts. With the detector's excess charge set to zero, ``cold_12p3`` settled at 10.4 ps and locked
in 33.3 us, and ``relock_step`` at 14.2 ps with a relock of 5.5 us. With the pump legs held flat
against vctrl the offsets did not change (18.0 and 22.1 ps). About 8 ps of the offset therefore
comes from the excess charge, which is -4.2 to -4.6 fC with the feedback late and -0.6 to -1.1 fC
with it early (-50 to 50 ps).

The excess charge is measured only from -50 to 50 ps, and the model holds its end values beyond.
A detector run at tt (schematic) that stepped the feedback to 1 ns late gave 261 fC against the 329 fC that
the trim-16 current would give, and to 1 ns early -289 fC. The pump had not recovered two cycles
after such a step (12 fC against -1.7 fC at zero phase), so a table of charge against phase
cannot describe those steps, and the wide points were not added to the block set.

Fix
---

The block set keeps the table from -50 to 50 ps. Before the limit can be judged, the
charge of wide steps and its recovery need a model of their own, or the detector and pump need
to hold their charge for steps of a CK period.
