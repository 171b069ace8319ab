Kvco spread over the corners
============================

What failed
-----------

The plan gives the VCO a gain of 40 MHz/V ±25% (30 to 50 MHz/V). Bench ``vco`` measures band 8
with the bias cell live, and with the 100 fF bank step of ``doc/failures/crossing-tuning-range.rst``
it reads the figures below (``signoff sim signoff/pll.toml vco --corner tt,ss,ff``, schematic). The
last column is the smallest and largest local slope of the 21-point band 8 sweep between 0.40 and
1.30 V, taken from the same run.

======  ==========  ==========  ==========  ====================
Corner  At 0.40 V   At 0.85 V   At 1.30 V   0.40 to 1.30 V
======  ==========  ==========  ==========  ====================
tt      57.9        55.2        48.3        48.3 to 58.5 MHz/V
ss      48.7        43.9        28.5        28.5 to 48.7 MHz/V
ff      58.5        65.9        62.4        58.5 to 67.1 MHz/V
======  ==========  ==========  ==========  ====================

Before the bank change the pending list gave 58.7 at tt, 66.2 at ff and 28.9 at ss at 1.30 V.
The largest figure is 2.35 times the smallest, and the plan's window allows 1.67.

Cause
-----

Three effects multiply, and each follows the corner of a part of the tank.

1. Band 8 sits at a different frequency at each corner: 2.242 GHz at ss, 2.356 GHz at tt and
   2.480 GHz at ff at 0.85 V. The MIM capacitance per area moves by ±11% in the kit, and the ss
   corner takes the high capacitors and ff the low ones. With the coil fixed, Kvco goes as f³
   times the varactor's dC/dV, so the same varactor slope gives 1.35 times the gain at ff that it
   gives at ss.
2. The varactor's own slope, seen through its coupling capacitor, is about 10% steeper at ff than
   at ss once the f³ term is taken out (65.9 against 43.9 MHz/V at 0.85 V, a ratio of 1.50).
3. The C-V step of every group moves along vctrl with the corner. In the sweep of attempt 2 the
   top group peaks near 1.10 V at ss, 1.20 V at tt and 1.25 V at ff. The hvt varactor's transition
   moves by 0.074 V each way at the ss and ff corners (``doc/failures/vco-varactor-corner-shift.rst``),
   and the string's -0.4 mV/C slope, which holds a frozen band over temperature, lowers every
   group at the hot ss corner and raises it at the cold ff corner. At ss the top group therefore
   sits inside the window and the slope falls away above 1.15 V. The top group can't be biased
   higher, because vbias_var already sits 0.2 V below vdd cold at 1.71 V.

A scale of the varactor alone moves every figure by the same factor, so it can't bring a spread of
2.35 inside 1.67. The ff-to-ss ratio at mid-range (1.50) leaves only 11% for the shape of every
curve, against 21% of ripple at tt and a 41% fall at ss at 1.30 V.

What was tried
--------------

Before this note, one change was made against the corner spread: the lvt groups were replaced by
hvt ones, whose transition moves 0.074 V at the corners against 0.112 V
(``doc/failures/vco-varactor-corner-shift.rst``). The notes on the varactor linearity and the
string headroom shaped the curve at tt and cold, not across the corners. The three attempts below
were run in ``build/scratch`` on copies of the cell with the 100 fF bank step, with the deck of
bench ``vco`` (21 points of band 8 from 0.35 to 1.35 V, schematic, bias cell live), and the fixed
capacitor was resized each time to hold band 8 at 2.356 GHz at tt and 0.85 V. Figures are the
smallest and largest local slope from 0.40 to 1.30 V, and the vctrl capacitance at tt. The fixed
capacitor came to 1.611, 1.587, 1.577, 1.555, 1.538 and 1.555 pF in attempts 1 to 3d.

========================================  ================  ================  ================  =====  ========  =============================
Attempt                                   tt (MHz/V)        ss (MHz/V)        ff (MHz/V)        Ratio  vctrl     Result
========================================  ================  ================  ================  =====  ========  =============================
none (the cell as it stands)              48.3 to 58.5      28.5 to 48.7      58.5 to 67.1      2.35   0.66 pF   pending
1. varactors and couplings 15% smaller    40.6 to 49.7      24.1 to 41.4      49.8 to 57.2      2.37   0.57 pF   dropped, ss falls below 30
2. as 1, top group 9 cells                48.9 to 59.3      35.0 to 50.8      49.9 to 68.3      1.95   0.68 pF   dropped, ff peaks at 1.25 V
3a. coupling capacitor 1x the group max   45.6 to 51.9      29.8 to 46.1      49.1 to 53.9      1.81   0.95 pF   step towards 3d
3b. coupling capacitor 0.7x               46.2 to 53.8      32.9 to 48.7      49.5 to 53.6      1.64   1.23 pF   step towards 3d
3c. coupling capacitor 0.5x               44.0 to 52.2      34.3 to 48.3      45.3 to 50.6      1.52   1.54 pF   step towards 3d
3d. as 3c, 8.5% less varactor             40.1 to 47.8      31.2 to 44.3      41.4 to 46.2      1.53   1.43 pF   meets, dropped for the loop
========================================  ================  ================  ================  =====  ========  =============================

Attempt 1 trades the tt figures against ss, as the cause predicts. Attempt 2 lifts ss at 1.30 V
from 24 to 35 MHz/V, but the same group peaks inside the window at tt and ff.

Attempt 3 puts each group behind a coupling capacitor smaller than its varactor, with more cells to
keep the gain. The tank then sees the varactor's change scaled by (Cc/(Cc+Cv))², which grows with
the coupling capacitor. That capacitor is a MIM, high at ss and low at ff, so it offsets part of
the f³ term, and the series capacitor also flattens each group's peak. At 0.5 times the group
maximum the coupling capacitor is half its varactor, and the cells are 2.38 times as wide as now
(13.8 um, the same 7, 3, 5, 3 and 6 cells). In the full bench ``vco`` (a scratch copy of the
project, ``signoff sim signoff/pll.toml vco --corner tt,ss,ff``, schematic) attempt 3d gives:

========================  ==============================  ==============================
Figure                    Cell as it stands (tt, ss, ff)  Attempt 3d (tt, ss, ff)
========================  ==============================  ==============================
Kvco at 0.40 V            57.9, 48.7, 58.5 MHz/V          47.8, 44.3, 42.9 MHz/V
Kvco at 0.85 V            55.2, 43.9, 65.9 MHz/V          45.0, 39.4, 45.1 MHz/V
Kvco at 1.30 V            48.3, 28.5, 62.4 MHz/V          45.2, 31.2, 43.9 MHz/V
``range_low``             2.178, 2.072, 2.297 GHz         2.183, 2.070, 2.310 GHz
``range_high``            2.615, 2.491, 2.745 GHz         2.609, 2.484, 2.742 GHz
``band_overlap``          47.7, 36.7, 52.5%               34.4, 32.2, 30.3%
local over secant         0.966 to 1.049                  0.937 to 1.071
vctrl capacitance         0.66, 0.54, 0.79 pF             1.43, 1.17, 1.70 pF
vctrl resistance          3.8, 6.1, 2.6 MOhm              0.64, 0.96, 0.46 MOhm
start-up margin           2.81, 1.89, 3.93                2.79, 1.86, 3.98
========================  ==============================  ==============================

The vctrl node carries the varactors' wells, so attempt 3d more than doubles its capacitance,
while the filter's C2 is 0.19 pF. Bench ``model`` on attempt 3d at ff (the scratch copy, schematic
blocks and the model) gives a phase margin of 51.7 deg against the 55 deg of ``phase_margin``. The
fit also takes the vctrl conductance that the blocks measure at 1 MHz (0.49 MOhm at ff, against
2.76 MOhm in the committed fit) as a shunt on the filter, so the pump must make up its current in
lock. The cold starts then hold a static phase error of 53 ps and never meet the lock criterion,
and ``lock_time`` reads 60 us and ``relock_time`` 28.2 us. Band 0 at 1.30 V at the fast-hot
crossing falls from 2.4747 to 2.4678 GHz, the local-over-secant spread that the Kvco measurement
relies on widens, and the swing at fast-hot band 8 falls from 0.189 to 0.185 V a side. The cell
was therefore left as it stands.

Fix
---

None. The cell keeps its groups and coupling capacitors, and the item stays on the pending list as
``vco_kvco_range``. The bandwidth rows judge the effect of the spread, because the trim is set from
the measured Kvco, and they hold at every corner. Attempt 3d meets the plan's window only with a
filter that can absorb another 0.8 pF and the lower shunt resistance on vctrl, which means a new
filter and pump design, outside this change.

The 100 fF bank step that these attempts started from was reverted (``doc/failures/crossing-tuning-range.rst``),
so the committed VCO has the 95 fF step and the spread given on the pending list.
