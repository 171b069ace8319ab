VCO fitted on a lighter load and an unconverged frequency reading
=================================================================

What failed
-----------

Bench ``loop`` compares its fitted tuning curve with one point of the whole feedback path (the VCO
on the extracted divq, the fbclk buffer, the MMD and the counter, all on transistors) at the lock
voltage. In the CI run of a7ee158 the whole path locked 0.12 to 0.14 V above the fitted curve at
every corner (tt band 7, 1.029 against 1.162 V; ss band 2, 0.747 against 0.891 V; ff band 12,
0.890 against 1.011 V). The model's lock points, local Kvco, bandwidth and calibration points
therefore sat about 0.13 V from where the IP locks.

A second error sat under both readings. The tuning decks read every point at 50 steps a cycle
with no check of the step, and at ss a 1% shorter step moved a point by 24 ppm.

Cause
-----

Bench ``vco`` and the block set loaded the tank with the schematic div2_cml and capacitor
estimates (20 fF of wire in bench ``vco``, 42 fF on each divider output in the block set), while
the IP drives the extracted divq, its four buffers and 8 fF of wire. The extracted block is
heavier. At ss the lighter load read 950 to 1720 ppm above the drawn divq at codes 0, 2 and 15.

Trapezoidal integration of an LC tank at a fixed step runs slow by about (2 pi f h)^2 / 12. At ss,
band 1 and 1.3 V read 2.242863, 2.244769 and 2.245246 GHz at 50, 100 and 200 steps a cycle. The
error falls as the step squared (ratio 4.01), so the reading at 50 steps is 1132 ppm slow. Both
benches had the same error, so it did not show in the comparison, but it moved every absolute
frequency of the fits and ranges.

Fix
---

Each tuning deck now carries the drawn divq's input admittance in place of the block. A short run
drives the extracted divq, with the fbclk and dummy buffers as pll_top places them, at 2.4 GHz and
0.3 V a side about vdd, and takes the fundamental of the input current over an even number of
periods. At ss this is 74 fF and 17 to 36 kOhm a side, within 1 fF from 2.1 to 2.6 GHz and from
0.15 to 0.45 V of swing, so one point serves the whole range. The admittance was chosen over the
block itself because it costs one 17 s run a corner, where the block in every tuning transient
would have tripled their CPU. Bench ``vco`` checks the choice once a corner by running the check
point on the drawn divq itself (row ``load_check_ppm``, -35 ppm at ss). The divider delay deck
holds the extracted divq itself, because it measures that block.

Every tuning transient keeps its fixed step of 1/(50 x 2.4 GHz), and one point (code 8 at 0.85 V)
runs again at half the step. Where the two readings differ by more than 50 ppm, every point is
corrected in the step squared with the coefficient measured there, which brings it to zero step
(Richardson extrapolation). At ss the half step moved the point by 853 ppm and the correction there
is 1135 ppm. The readings at 50 and 100 steps extrapolate to within 0.5 ppm of the readings at 100
and 200 steps. Bench ``loop`` corrects its whole-path point with the same coefficient and holds
the two lock voltages within 10 mV in row ``fit_whole_path``. The ten transistor cycles still run
at the same fixed step, so their preset comes from the uncorrected readings.

The load at the tank's swing
----------------------------

The first fix took the load at 0.3 V a side only. That held at ss, where the tank swings 0.2 to
0.3 V, but at ff the VCO with its wider pair swings 0.37 to 0.52 V a side, and bench ``loop`` at ff
on a695c2b put the whole path 12.8 mV below the fitted curve, against the row's 10 mV. The drawn
divq's clock pairs switch harder at a larger swing and load the tank with less capacitance. At ff
the load read 70.92, 68.50 and 66.35 fF a side at 0.2, 0.4 and 0.6 V (bench ``vco`` on 3828539),
and 5 fF a side moves the check point by 604 ppm, so the 0.3 V load read about 260 ppm low there.

The load is now measured at 0.2, 0.4 and 0.6 V, 24 cycles each. The tuning decks carry the load at
0.4 V, and each point is moved to the capacitance at its own swing, read straight between the
three runs. The check point runs once more with 5 fF added a side, which gives the tank's
sensitivity there, and a point at another frequency scales it by the frequency squared.

==========================================  =============  ============  =============
Bench ``vco`` at ff, check point on divq     0.3 V load     0.4 V load    At the swing
==========================================  =============  ============  =============
Admittance against the drawn divq            -264 ppm       -107 ppm      -72 ppm
==========================================  =============  ============  =============

The 0.3 V figure is from bench ``vco`` on the start-up branch before the merge, the others from
bench ``vco`` on 3828539 (swing 427 mV a side at the check point). Bench ``loop`` at ff on
3828539 puts the whole path 6.5 mV below the fitted curve. The three load runs cost about 20 s of
CPU a corner more than the one run did.

Bench ``vco`` on 3235201 at ss reads range_high 2.4834 GHz (2.4843 GHz before), and bench ``loop``
at ss reads 0.8299 V on the fitted curve and 0.8367 V on the whole path (6.8 mV).
