VCO start-up margin short at the low band codes at ss
=====================================================

What failed
-----------

Bench ``vco`` measures the small-signal start-up margin gm·Rp/2 at every band code and at both
ends of the control range (0.40 and 1.30 V). Each point takes the pair's gm from an operating
point and the tank's parallel resistance Rp from an AC run of the differential impedance with the
tail switched off. The tank is loaded as in ``pll_top``, by the extracted divq with the fbclk and
dummy buffers and 8 fF of wire on each tank node. Project row ``startup_margin`` holds the worst
point at 2 or more at every corner.

On the cells of a7ee158 the start-up deck of the bench, run alone on the same netlists, read the
figures below (schematic VCO, extracted divq). The earlier bench read 1.91 at ss at code 8 and
0.85 V only.

=======  ===================  ===================  ===================  =================
Corner   code 0, 1.30 V       code 8, 0.40 V       code 15, 0.40 V      worst, hot coil
=======  ===================  ===================  ===================  =================
tt       3.57                 2.74                 2.43                 2.43
ss       2.52                 1.85                 1.61                 1.27
ff       4.83                 3.82                 3.44                 4.28
=======  ===================  ===================  ===================  =================

At ss every code from 5 upwards missed 2 at 0.40 V, and the worst point was code 15 at 0.40 V.

Cause
-----

The pair's gm is the same at every code (16.3 mS at ss), so the margin follows Rp. The coil's
series loss sets most of Rp, and Rp falls with the square of the frequency, from 308 ohm at code 0
and 1.30 V to 197 ohm at code 15 and 0.40 V at ss. The ss corner also has the least gm, because
the tail follows the reference over a high resistor (3.0 mA) and the lvt pair is slow and hot at
125 C. The bank switches add a smaller share of the loss: halving their on-resistance raises Rp
at code 15 by 6%.

What was tried
--------------

Each change was run at ss with the start-up deck of bench ``vco`` on a copy of the cell. The
figure is the worst margin over the codes, always at code 15 and 0.40 V.

=============================================  ==========  =====================================
Change                                         Worst       Note
=============================================  ==========  =====================================
none                                           1.61
bank switches twice as wide                    1.70        off-state capacitance lowers the tank
pair 120 um                                    1.85
pair 160 um                                    1.99
pair 200 um                                    2.09        tank 2.3% lower with the tail off
tail 85 fingers (+21%)                         1.79        gm rises as the current to the 0.57
pair 160 um, tail 77 fingers                   2.14
pair 200 um, tail 74 fingers                   2.18
=============================================  ==========  =====================================

Wider switches add junction capacitance to every open bit, which shrinks the bank step and
raises the lowest band at ff, where row ``range_low`` has little room. A tail that rises when hot
was not tried, because the tail was moved off the beta multiplier for exactly that behaviour
(``doc/failures/vco-tail-drift.rst``), and the tank amplitude would again drift a frozen band.

Fix
---

The pair is 160 um wide in 32 fingers (was 80 um in 16), and the tail has 76 fingers (was 70),
about 9% more current. The wider pair adds gate and junction capacitance, so the fixed capacitor
went from 28.03 um to 27.45 um a side (1.59 to 1.53 pF) to hold the band set in place.

Bench ``vco`` on the merged tree (``signoff sim signoff/pll.toml vco --corner tt,ss,ff``,
schematic VCO and bias, extracted divq) reads:

===========================  ==========  ==========  ==========
Figure                       tt          ss          ff
===========================  ==========  ==========  ==========
startup_margin_min           3.32        2.14        4.75
startup_margin_hot_coil      3.32        1.69        5.91
f_min_ghz                    2.190       2.085       2.305
f_max_ghz                    2.605       2.489       2.718
overlap_min_pct              49.8        40.0        54.4
drive_margin_db              13.03       9.41        15.26
power_mw                     7.03        5.73        8.54
===========================  ==========  ==========  ==========

The worst point stays code 15 at 0.40 V at every corner. Row ``range_high`` keeps 1.2% at ss
(2.4888 GHz). The VCO takes 7.03 mW at tt, inside the plan's 7.2 mW line.

With the coil's metal at +0.35%/K about 27 C, the margin at ss (125 C) is 1.69. The hot coil is
printed for information and no row holds it. Reaching 2 with it would take about 18% more gm
again, which the power line and the tank capacitance do not leave room for.

The start-up deck adds 60 to 67 s of CPU a corner to bench ``vco`` (the runs above). Every point
needs an operating point with gmin stepping, and the deck starts the bank nodes at mid-supply,
because from zero the operating point at ff fell back to source stepping and took about five
times as long. The frozen band drift (``make drift``) and the crossings were not rerun with the new cell.
