Varactor transition moved out of the control window at ss
==========================================================

What failed
-----------

With five cap_var_lvt groups 0.22 V apart (5, 3, 2, 3 and 5 cells), the band 8 tuning curve at ss
(schematic, 21 points from 0.35 to 1.35 V) gave a Kvco of 49, 44 and 21 MHz/V at 0.40, 0.85 and
1.30 V. Judged as the calibration uses it, the local Kvco at a lock point over the secant of the
taps chosen for that point (0.55 and 1.00 V up to 0.85 V, 0.70 and 1.15 V above) ran from 0.903
to 1.061 at ss, from 0.947 to 1.092 at tt and from 0.953 to 1.034 at ff over lock points 0.56 to
1.15 V.

Cause
-----

The kit moves both transition voltages of cap_var_lvt by 0.112 V at the ss and ff corners, and
temperature moves them by only 0.02 V. A fit of the measured slopes put the centre of each
group's slope at its bias minus 0.155, 0.275 and 0.395 V at ff, tt and ss, so the top group was
centred at 1.10 V at ss and the slope fell away inside the window. The group bias cannot follow,
because the top group already sits 0.2 V below vdd cold at 1.71 V. The 5, 3, 2, 3, 5 weighting
also left a ripple of about 7% in Kvco at tt.

Fix
---

The groups are now cap_var_hvt, whose transition moves by 0.074 V at the corners, in five groups
0.25 V apart with 7, 3, 5, 3 and 6 cells from the bottom up, each behind a coupling capacitor of
three times its largest capacitance. The weights come from a fit of the group slopes with a
Gaussian width of about 0.2 V, checked against corner shifts of 0.03 V. The fixed capacitor is
1.59 pF to keep the band set in place. In a 21-point sweep of band 8 (schematic, the bench
``vco`` circuit and timing), the ratio runs from 0.977 to 1.019 at tt, 0.961 to 1.047 at ss and
0.979 to 1.024 at ff. The hvt varactor has a smaller capacitance ratio, so the groups hold 24
cells a side against 18 before.

The lvt varactor's transition also rose by about 0.2 mV/C, which the old string slope had
counted on. With the hvt groups on the old foot (about -0.25 mV/C, hot side only), the drift
bench gave drift_max_v = 0.100 V at tt, 0.115 V at ss and 0.116 V at ff (schematic), inside the
budget by 4 mV at worst. The PNPs of the foot now draw their share from var_bias1 through
36.5 kOhm, so the groups fall by about 0.4 mV/C over the whole range (bench ``bias_temp``, tt),
and drift_max_v is 0.052 V at tt, 0.066 V at ss and 0.066 V at ff.
