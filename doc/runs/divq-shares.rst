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
``SAMPLES=N`` takes only the first N samples. Three ngspice processes run at a time, each on one
thread, and the whole run takes about 45 minutes at ss.

Run
---

The figures below come from the extracted layout at commit ``29d8ec7``, corner
ss, on 16 of 16 mismatch samples. The run ended on ``Wed Dec 23 22:44:40 UTC 2026`` after
53.1 minutes and 157.1 minutes of CPU. With no mismatch the bench reads
``iq_mean_deg`` = -0.0552148 deg, ``iq_split_deg`` = -0.00107999 deg and
``iq_err_deg`` = 0.0583195 deg.

With every group on, the worst sample is sample 6 at ``iq_err_deg`` = 3.0391 deg.

============================================  =======  ==========  ====================  =========  =====================  ===============  ====================
Group                                         Devices  Area (um2)  Mean shift rms (deg)  Share (%)  Split shift rms (deg)  Split share (%)  iq_err_deg rms (deg)
============================================  =======  ==========  ====================  =========  =====================  ===============  ====================
master clock pair                             12       3.6         0.7353                42.9       0.0199                 0.1              0.7672
slave clock pair                              12       3.6         0.5554                24.5       0.0152                 0.1              0.5954
buffer first stage inverters                  36       16.2        0.4417                15.5       0.2896                 30.8             0.6614
buffer second stage                           24       10.8        0.3669                10.7       0.3096                 35.2             0.6285
latch tails and bias diode                    122      122.0       0.1543                1.9        0.0036                 0.0              0.1693
buffer third stage                            24       10.8        0.1449                1.7        0.2249                 18.6             0.3552
latch load resistors                          4        25.7        0.1182                1.1        0.0505                 0.9              0.1902
buffer output driver                          24       10.8        0.1163                1.1        0.1246                 5.7              0.2147
buffer keepers                                16       4.5         0.0574                0.3        0.1415                 7.4              0.2155
slave data pair                               16       4.8         0.0465                0.2        0.0034                 0.0              0.0712
master data pair                              16       4.8         0.0407                0.1        0.0236                 0.2              0.0944
slave hold pair                               20       6.0         0.0314                0.1        0.0291                 0.3              0.0821
master hold pair                              20       6.0         0.0310                0.1        0.0399                 0.6              0.0961
load buffers (fbclk and dummy)                46       773.1       0.0232                0.0        0.0024                 0.0              0.0543
buffer first stage feedback resistors         16       140.0       0.0065                0.0        0.0012                 0.0              0.0606
clock coupling capacitors and bias resistors  8        266.5       0.0020                0.0        0.0012                 0.0              0.0598
buffer coupling capacitors and bias diodes    8        580.0       0.0007                0.0        0.0005                 0.0              0.0597
all on                                        424      1989.2      1.1751                           0.5766                                  1.6147
============================================  =======  ==========  ====================  =========  =====================  ===============  ====================

The devices are the extracted fingers and resistor segments, and the area is their W*L summed
(gate area for transistors, body area for resistors and capacitors). The load buffers are two
instances of the schematic. The last row has every device at ``mm=1``.

Checks
------

- With every device at ``mm=1``, 16 of 16 samples gave exactly the sign-off run's figures.
- With every device at ``mm=0``, 16 of 16 samples gave exactly the figures with no mismatch.
- For ``iq_mean_deg``, the group variances add up to 1.2608 deg2 against 1.3808 deg2 with every
  group on. Per sample, the all-on shift differs from the sum of the group shifts by 0.0169 deg rms.
- For ``iq_split_deg``, the group variances add up to 0.2720 deg2 against 0.3325 deg2 with every
  group on. Per sample, the all-on shift differs from the sum of the group shifts by 0.0551 deg rms.

The all-on variance also holds the cross terms between groups, which average out only over
many samples, so the per-sample difference is the closer test of how well the groups add.

Failures
--------

No run failed.
