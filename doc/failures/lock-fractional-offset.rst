Fractional lock held open by the detector and pump charge
=========================================================

What failed
-----------

In fractional mode the loop model settled with a 64-cycle mean phase error of 18 to 24 ps against
the 20 ps limit, so ``model.lock_us`` read 59.9 us at tt and ``model.relock_us`` 28.2 us at tt and ff
(model, fitted from schematic blocks). The excess charge of the detector and pump, the charge that
does not scale with phase, was -4.2 to -4.7 fC with the feedback 15 to 50 ps early and -0.6 to
-1.1 fC with it late at tt.

Cause
-----

The early side lost its charge on the pump's up leg. With a probe in each output switch (detector
and pump charge bench, tt, schematic), the up leg gave 8.6 fC less than its pulse width called for
in a cycle that followed an early one, against 5.4 fC in lock, while the down leg stayed within
0.5 fC. The servo output ``vbp`` was 3.4 mV higher at the start of such a cycle and had not
recovered 10 ns after the pulse. Holding ``vbp`` or the legs' gates on 1 nF made the table flat, and
holding the dump node on out changed nothing.

The loop model also shows that a flat excess is not enough. On the committed tt parameters with the
excess set to -1.7 fC at every phase, ``relock_step`` still ended at 19.3 ps and took 28.2 us.
The excess must sit near zero or above, about 3 ps of offset for each fC.

Fix
---

The source legs now take their gates from ``vbpf``, an RC of about 100 kOhm and 5 pF behind the
servo, and the first inverter of the reference flop's reset delay is 1.5 times minimum instead of
twice, which lengthens the up pulse. The excess is in fC at -50, -15, 0, 15 and 50 ps.

=================  ======  ==================================  ==========  ==========  ===========
Attempt            Corner  Excess charge (fC)                  Offset, ps  lock_us     relock_us
=================  ======  ==================================  ==========  ==========  ===========
Committed cells    tt      -4.23 -4.65 -1.69 -0.56 -1.07       18.0/22.1   59.9        28.2
Committed cells    ff      -3.81 -2.96 -1.64 -1.75 -2.31       18.2/24.0   59.9        28.2
1, gate RC only    tt      -1.40 -2.43 -2.49 -2.43 -3.00       17.2/20.9   51.0        28.2
1, gate RC only    ff      -1.69 -2.36 -2.73 -2.79 -3.51       17.3/23.1   59.9        28.2
2, RC and skew     tt      1.84 1.14 1.10 1.28 0.65            9.4/14.3    33.56       5.53
2, RC and skew     ff      1.04 0.66 0.56 0.57 -0.32           9.4/15.2    33.58       5.52
2, RC and skew     ss      7.57 5.25 4.36 3.22 0.77            -11.5/-7.2  34.02       5.65
=================  ======  ==================================  ==========  ==========  ===========

The offsets are those of ``cold_12p3`` and ``relock_step``. The row of attempt 2 at tt comes from
bench model at tt (schematic blocks, loop model). Every other row with new cells is the detector
part of the block set at that corner (schematic), with its excess put into the committed
parameters of the corner and the model cases run on them, so it carries none of the other blocks'
changes. A first inverter of minimum width gave +6.9 fC at tt and the committed twice-minimum one
-2.5 fC, so the skew is steep in this width.

Bench model was not run at ff or ss with attempt 2, and the parameters were not refitted. At tt the
fresh fit moved ``cp_up_shape`` by 35.5% from the committed parameters, which fails the fit shift
row. The up leg's sweep over vctrl runs as an 11 us ramp, and the 0.5 us gate RC may lag it near
the rails. This must be checked with bench ``cp`` before the parameters are refitted.

The cells were returned to the committed design after these runs, because attempt 2 fails the fit
shift row and the pump and detector benches were not rerun on it.

Attempt 3
---------

Attempt 2 was put back and bench model was run at tt, ss and ff. Cold starts and relock then met
their rows at every corner, but the pump's share of the integer jitter doubled, and
``jitter_int`` read 2.92 ps at ss against its 2 ps limit. Within the loop bandwidth the resistor's
noise reaches the legs' gates in full, whatever the capacitor, so the fix is a smaller resistor.
Every variant keeps the reset inverter at 1.5 times minimum. The figures are those of bench model
(schematic blocks, loop model) at tt, ss and ff, and those of the committed cells come from the CI
run of commit 61d3b60.

=========================  =================  =================  =================
Gate line                  lock_us            relock_us          jitter_int, ps
=========================  =================  =================  =================
Committed cells            59.9, 34.1, 59.9   28.2, 5.57, 28.2   0.97, 1.56, 0.75
No filter                  33.6, 41.5, 33.6   5.53, 24.7, 5.52   0.95, 1.54, 0.73
1 MOhm and 5 pF            59.9, 60.0, 59.9   28.2, 28.2, 5.52   2.11, 3.19, 1.63
100 kOhm and 5 pF          33.6, 34.1, 33.6   5.52, 5.64, 5.52   2.00, 2.92, 1.52
20 kOhm and 10 pF          33.6, 34.1, 33.6   5.53, 5.65, 5.52   1.80, 2.64, 1.35
10 kOhm and 5 pF (kept)    33.6, 34.1, 33.6   5.53, 5.65, 5.52   1.36, 1.95, 1.05
=========================  =================  =================  =================

Without the filter the slow corner still holds the offset after the fraction step, and with
1 MOhm the 5 us filter lags the servo so far that no fractional start locks. The kept filter has
a 50 ns time constant. The committed parameters were refitted from its bench model runs. The
integer jitter at ss keeps only 2.5% margin to its limit.
