Mismatch shares of the quadrature divider
=========================================

The quadrature divider (two CML latches and the CK and CK90 buffers) sets the I/Q phase of CK90
against CK. Row ``iq_phase_drawn`` limits its error to 3.0 deg on every mismatch sample of the
extracted layout, and almost all of the error at ss comes from mismatch. This page splits that
error into device groups of the extracted divider and of the bench's two schematic load buffers,
so that you can see where gate area pays. It is written by ``make divq-shares``
(``bench/divq_shares.py``) and is not edited by hand.

Method
------

Each sample of the sign-off mismatch run is one deck with its own seed. The script copies the
kit's FET, resistor and capacitor models to ``build/shares/models`` and gives every subcircuit
with a mismatch term an instance parameter ``mm`` (default 1) that scales ``MC_MM_SWITCH``. A
group is then run on every sample with ``mm=1`` on its own devices and ``mm=0`` on all others.
Every device still draws its random numbers in the same order, so it keeps the offset that it had
in the sign-off run. The kit's fixed-width resistors would not pass ``mm`` on, so the run copies
name the resistor model below them and its width directly.

The bench measures each of eight CK cycles on both edges. Its ``iq_mean_deg`` is the mean of the
rise and fall errors, and the run copies also print ``iq_split_deg``, half their difference. The
row's ``iq_err_deg`` is the worst single edge, so it is close to the sum of the magnitudes of the
two. Both figures add linearly over the groups for offsets this small, and a group's shift is its
figure minus the one with no mismatch. The variance is the mean square of the shift over the
samples, and a share is one group's variance against the sum over all groups. Doubling a group's
W*L at the same W/L halves its variance.

You run it with ``make divq-shares``, at ss unless you give ``CORNER``. With ``REUSE=1`` the
sign-off decks of an earlier run in ``build/shares/signoff-CORNER`` are used again, and
``SAMPLES=N`` takes only the first N samples. Three ngspice processes run at a time unless you
give ``JOBS``, each on one thread. This run used 5.

Run
---

The figures below come from the extracted layout at commit ``57895aa``, corner
ss, on 16 of 16 mismatch samples. The run ended on ``Wed Dec 23 23:17:54 UTC 2026`` after
30.2 minutes and 147.6 minutes of CPU. With no mismatch the bench reads
``iq_mean_deg`` = -0.0463047 deg, ``iq_split_deg`` = 0.0275398 deg and
``iq_err_deg`` = 0.0799194 deg.

With every group on, the worst sample is sample 16 at ``iq_err_deg`` = 1.93856 deg.

============================================  =======  ==========  ====================  =========  =====================  ===============  ====================
Group                                         Devices  Area (um2)  Mean shift rms (deg)  Share (%)  Split shift rms (deg)  Split share (%)  iq_err_deg rms (deg)
============================================  =======  ==========  ====================  =========  =====================  ===============  ====================
slave clock pair                              20       6.0         0.4852                37.5       0.0154                 0.1              0.5500
buffer first stage inverters                  36       16.2        0.4072                26.4       0.2544                 27.2             0.5791
master clock pair                             20       6.0         0.3123                15.5       0.0107                 0.0              0.3541
buffer second stage                           24       10.8        0.2224                7.9        0.3572                 53.7             0.6014
buffer third stage                            24       10.8        0.1792                5.1        0.1455                 8.9              0.3111
latch load resistors                          4        25.7        0.1290                2.6        0.0313                 0.4              0.1655
latch tails and bias diode                    122      122.0       0.1256                2.5        0.0032                 0.0              0.1587
buffer output driver                          24       10.8        0.0814                1.1        0.0951                 3.8              0.2119
buffer keepers                                16       4.5         0.0562                0.5        0.1028                 4.4              0.1744
slave data pair                               16       4.8         0.0531                0.4        0.0071                 0.0              0.0964
master data pair                              16       4.8         0.0372                0.2        0.0234                 0.2              0.0743
slave hold pair                               20       6.0         0.0253                0.1        0.0419                 0.7              0.1059
master hold pair                              20       6.0         0.0219                0.1        0.0317                 0.4              0.0782
load buffers (fbclk and dummy)                46       768.0       0.0183                0.1        0.0034                 0.0              0.0858
buffer first stage feedback resistors         16       140.0       0.0060                0.0        0.0010                 0.0              0.0792
clock coupling capacitors and bias resistors  8        426.5       0.0016                0.0        0.0005                 0.0              0.0813
buffer coupling capacitors and bias diodes    8        580.0       0.0008                0.0        0.0003                 0.0              0.0807
all on                                        440      2148.9      0.6823                           0.5282                                  1.1364
============================================  =======  ==========  ====================  =========  =====================  ===============  ====================

The devices are the extracted fingers and resistor segments, and the area is their W*L summed
(gate area for transistors, body area for resistors and capacitors). The load buffers are two
instances of the schematic. The last row has every device at ``mm=1``.

Checks
------

- With every device at ``mm=1``, 16 of 16 samples gave exactly the sign-off run's figures.
- With every device at ``mm=0``, 16 of 16 samples gave exactly the figures with no mismatch.
- For ``iq_mean_deg``, the group variances add up to 0.6282 deg2 against 0.4655 deg2 with every
  group on. Per sample, the all-on shift differs from the sum of the group shifts by 0.0148 deg rms.
- For ``iq_split_deg``, the group variances add up to 0.2378 deg2 against 0.2790 deg2 with every
  group on. Per sample, the all-on shift differs from the sum of the group shifts by 0.0532 deg rms.

The all-on variance also holds the cross terms between groups, which average out only over
many samples, so the per-sample difference is the closer test of how well the groups add.

Failures
--------

No run failed.
