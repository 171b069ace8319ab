Bias current spread over temperature and the crossings
======================================================

What failed
-----------

Two budget rows of the plan failed in the bias cell (schematic).

=========================  ==============================================  ======  ========================================
Row                        Figure                                          Budget  Run
=========================  ==============================================  ======  ========================================
``cp_iu_temperature``      ``ibias_cp`` moves 6.25% and 6.42% over -40 to  3%      bench ``bias_temp`` at tt, 1.71 and
                           125 C                                                   1.89 V
``crossing_bias_current``  ``ibias_vco`` and ``ibias_cp`` move +22.5% at   15%     bench ``bias`` at tt, slow_cold and
                           slow_cold and -19.1% at fast_hot                        fast_hot (``make crossings``)
=========================  ==============================================  ======  ========================================

The divider branches come from the beta multiplier and stay within 3.2% at both crossings.

Cause
-----

Both currents are a flat numerator (delta-Vbe and Vbe of the reference core) over a res_high_po
resistor, so they follow the resistor. Icp·Rz holds because Rz is of the same kind, and the trim
sets Icp·Rz·Kvco from Iu·Rz over the tap span, in which both the numerator and the sheet
resistance cancel.

The table gives each resistor type of the PDK as ngspice evaluates it (``build/bias-spread/types``,
1 V across, corner headers of ``bench/corner.py``). The temperature column is the change from -40
to 125 C at tt. The crossing columns give the resistance at each crossing against tt at 27 C, and
the change of a current set by that resistor alone.

=====================================  ===========  =========  ========  =============  ============
Type and size (um)                     -40 to 125   slow_cold  fast_hot  I, slow_cold   I, fast_hot
=====================================  ===========  =========  ========  =============  ============
high_po 0.35 x 148.1 (xr_ctat_a)       +8.96%       0.802      1.251     +24.7%         -20.1%
high_po 1.41 x 99 (Rz)                 +8.92%       0.823      1.218     +21.5%         -17.9%
high_po 5.73 x 6.45 (ladder unit)      +7.80%       0.833      1.201     +20.0%         -16.7%
high_po 0.35 x 0.5 (one segment)       +4.58%       0.828      1.202     +20.7%         -16.8%
xhigh_po 0.35 x 20                     -0.02%       0.850      1.150     +17.6%         -13.0%
generic_po 1 x 100                     +15.2%       0.846      1.237     +18.2%         -19.2%
generic_nd 1 x 50                      +23.9%       0.785      1.322     +27.5%         -24.4%
generic_pd 1 x 50                      +24.3%       0.750      1.421     +33.3%         -29.6%
=====================================  ===========  =========  ========  =============  ============

The resistor corner files move every poly type the same way at once: high_po sheet -14.8% and
+13.8%, xhigh_po ±15%, the contact heads ±12.5%, and the narrow widths lose or gain a further 2
to 3% with the poly width. The high_po body has a tc1 of +0.51e-3, and its contact head carries no
temperature coefficient at all, so a short segment moves half as much as a long resistor.

Note that the xhigh_po model card declares a body tc1 of -2.47e-3 with tc2 of 2.7e-6, but the
body is a voltage-dependent expression, and ngspice drops the model's temperature coefficients on
such a resistor. A one-line check (``build/bias-spread/types/tctest.sp``) gives 1172 Ohm at -40 C
and 780 Ohm at 125 C for a plain resistor on that model, and 1000 Ohm at both for the same
resistor written as an expression. The simulated xhigh_po is therefore flat, and the silicon that
the card describes would move by about 40% over the range.

A current set by one resistor meets 15% at the crossings only if the resistor stays above 0.870 of
tt at slow_cold and below 1.176 at fast_hot. As ngspice evaluates the models, every type is at
0.850 or less at slow_cold, and a series mix lies between its parts, so no mix gets there. The
best type, xhigh_po at 0.850, would need a temperature coefficient of -3.5e-4/C or steeper to
reach 0.870 at -40 C, which is 5.8% or more over -40 to 125 C against the 3% budget. The two
rows therefore exclude each other in simulation for any current that follows a resistor, and a
current that does not follow Rz loses Icp·Rz.

By the model cards alone, one mix would meet both. generic_po keeps 0.894 of tt in the low corner
at 27 C and has a tc1 of +0.89e-3, and 73.5% of it in series with 26.5% of xhigh_po (card tc1
-2.47e-3) has no tc1, about 1.3% of bow over temperature, and 0.885 and 1.144 of tt at the
crossings (+13.0% and -12.6% in current). The project's simulator can't show this, because it
evaluates the xhigh_po share as flat, so the same mix simulates with 73.5% of the generic_po
slope. At 48 Ohm per square it would also need about 2,100 squares for xr_ctat_a alone.

The 3% row alone can be met by a resistor that is flat over temperature. By the model cards that
is high_po with about 17% of xhigh_po in series (tc1 of +0.51e-3 and -2.47e-3), but ngspice
evaluates the xhigh_po share as flat, so this mix simulates at 83% of the high_po slope. As
simulated, only xhigh_po alone or a high_po resistor cut into short segments is flat enough, and
only the segments are flat for a reason that the model card states.

What was tried
--------------

Every attempt is a copy of ``bench/`` and ``cells/`` under ``build/bias-spread/NAME`` and was run
with bench ``bias_temp`` at tt, bench ``bias`` at tt, slow_cold and fast_hot (``bench/sim.sh``),
and ``build/bias-spread/bias_rz.sp``, which starts the cell by a transient at twelve temperatures
from -40 to 125 C and measures Iu, Iu·Rz and the tap span, because the DC sweep of bench
``bias_temp`` falls into stray solutions with several of these cells. "Iu over T" gives the bench
at 1.71 and 1.89 V and, in parentheses, the transient sweep at 1.8 V. The crossing columns give
``ibias_cp`` and, where it differs, ``ibias_vco``. All figures are from the schematic.

=====================  ========================================  ==================  ==============  ==========================================
Attempt                Change                                    Iu over T, tt       Crossings       Result
=====================  ========================================  ==================  ==============  ==========================================
``a0_baseline``        none                                      6.25, 6.42 (6.28)   +22.5, -19.1    reference, Iu·Rz 2.45% over T
``r1a_xhigh``          xhigh_po in the core, ladder and Rz       104, 107 (2.45)     +15.6, -12.1    dropped, flat only because ngspice drops
                                                                                                     the model's tc; bench stray at 30 and
                                                                                                     110 C; moves the VCO tail
``r1b_cardmix``        83% high_po and 17% xhigh_po in the core  4.57, 201 (4.60)    +21.2, -17.8    dropped, over 3% as simulated; failed to
                       and Rz (zero tc1 by the cards)                                                start in 3 us at ff, res high, -40 C
``r1c_heads``          core, ladder and Rz cut into 0.5 um       2.30, 2.42 (2.46)   +18.7, -16.1    meets 3%, moves the VCO tail and
                       segments                                                                      ``vbias_var``, so not kept
``r1d_pumpcore``       segmented copy of the core for the pump   2.30, 2.42 (2.37)   +18.7, -16.1;   dropped, the trim then rests on two
                       alone, Rz segmented                                           VCO unchanged   numerators, so each amplifier's offset
                                                                                                     enters Icp·Rz·Kvco
``r1g_trimcore``       segmented copy of the core for the pump   2.30, 2.42 (2.55)   +18.7, -16.1;   meets 3% at tt and ss; bench stray at ff
                       and the ladder, ladder and Rz segmented,                      VCO unchanged   (123% and 3.41%, 1.46% by transient)
                       VCO and varactor branch on the old core
``r1g_order``          r1g with the new core last in the cell    2.30, 2.42          as r1g          kept, bench clean at ff (1.29, 1.45%)
``r1g_ptat08``         r1g_order, xr_ptat 0.8% lower             2.12, 2.23          not run         dropped, taps move 0.87 to 0.98% at tt
                                                                                                     and 2.0% at ff
``r1g_ptat15``         r1g_order, xr_ptat 1.5% lower             1.97, 2.08          not run         dropped, taps move 1.03 to 1.15% at tt
                                                                                                     and 2.2% at ff
``r2b_tilt3``          r1a, xr_ptat 3.5% shorter and xr_ctat     520, 105 (3.90)     +14.9, -11.3    meets 15% as simulated, fails 3%, Iu·Rz
                       2.6% longer                                                                   3.81% over T; rests on r1a's xhigh_po
``r2b_tilt7``          r1a, xr_ptat 7% shorter and xr_ctat       no figure (5.39)    +14.2, -10.5    fails 3% further
                       5.2% longer
``r2c_betamult``       VCO tail and pump from the beta           40.1, 39.8          +3.0, -1.0      dropped, Iu·Rz moves 49% over T and the
                       multiplier                                                                    trim ratio -13% and +32% over the
                                                                                                     crossings
``r2d_pomix``          73.5% generic_po and 26.5% xhigh_po in    107, 8.68 (8.56)    +16.2, -16.6    fails both as simulated, since ngspice
                       the core, ladder and Rz (zero tc1 and                                         sees only the generic_po slope
                       15% by the cards)
=====================  ========================================  ==================  ==============  ==========================================

The crossing row is not met in simulation by any attempt that keeps Icp·Rz and the 3% row
together, as the analysis above predicts. Both attempts that bring ``ibias_vco`` within 15% (r2b
and r2c) also change the VCO's tail, which is being refitted in parallel, so none of them went
into the product.

Fix
---

The pump unit current and the ladder now come from a trim reference core, a copy of the
reference core whose resistors are strings of 0.5 um high_po segments, and Rz in ``cells/lpf.spice``
is cut the same way (58 segments of 1.41 um). About half of each segment lies in its contact
heads, which carry no temperature coefficient in the PDK's model. The old core keeps the VCO
tail (``xm_vco``) and the varactor branch (``xm_var_copy``), so both stay as they were. The new
core is placed last in the cell, because at its first place the DC sweep of bench ``bias_temp``
fell into stray solutions at ff. The cell grows by one reference core (nine emitters, a 1.8 pF
MIM capacitor and 201 segments), the ladder by 69 segments and the filter by 57. ``doc/area.py``
puts the bias cell at 30444 um2 against 29239 and the filter at 20305 um2 against 20499, but it
counts resistor bodies only, so the contact ends of the segments are not in these figures.

Note that the fix rests on the head model of res_high_po. The PDK lists the heads without a
temperature coefficient, and a commented model in the same file gives them tc1 = -4.3e-4, which
would flatten the resistor further.

The table compares the product cells with the committed ones (schematic). ``bias_rz`` is the
transient bench in ``build/bias-spread``, run on a copy of each set of cells.

==================================================  =====================  =====================
Figure                                              Before                 After
==================================================  =====================  =====================
``ibias_cp`` over -40 to 125 C, tt (``bias_temp``)  6.25, 6.42%            2.30, 2.42%
same at ss                                          6.50, 6.75%            2.60, 2.75%
same at ff                                          5.14, 5.43%            1.29, 1.45%
``ibias_cp``, slow_cold and fast_hot (``bias``)     +22.5, -19.1%          +18.7, -16.1%
``ibias_vco``, tt, slow_cold, fast_hot (uA)         49.33, 60.43, 39.90    49.33, 60.43, 39.90
``vbias_var``, tt, slow_cold, fast_hot (V)          1.510, 1.491, 1.458    1.510, 1.491, 1.458
``vbias_var`` slope (``bias_temp`` tt, mV/C)        -0.394, -0.436         -0.394, -0.436
Iu·Rz, tt, slow_cold, fast_hot (V, ``bias_rz``)     1.153, 1.164, 1.135    1.152, 1.160, 1.131
Iu·Rz, ss and ff (V, ``bias_rz``)                   1.191, 1.113           1.178, 1.122
Iu·Rz over -40 to 125 C at tt (``bias_rz``)         2.45%                  1.84%
Iu·Rz over tap span, tt, slow_cold, fast_hot        2.557, 2.513, 2.614    2.558, 2.529, 2.591
Rz at tt, ss, ff (kOhm, ``bias_rz``)                23.08, 27.65, 19.27    23.06, 26.60, 19.84
vtap0 and vtap4 at tt (V)                           0.5514, 1.1528         0.5503, 1.1506
tap span, slow_cold and fast_hot against tt         +2.67, -3.76%          +1.84, -2.99%
taps over -40 to 125 C, tt (``bias_temp``)          0.36%                  0.68, 0.78%
same at ss and ff                                   0.49, 1.32%            0.59, 1.79%
start-up, tt, slow_cold, fast_hot (us)              0.85, 1.02, 0.85       0.68, 0.91, 0.64
``vbias_var`` settling, tt, slow_cold, fast_hot     0.91, 1.04, 0.73 us    0.88, 0.72, 0.31 us
bias power without outputs, tt (mW)                 0.676                  0.755
bench ``bias_dc`` at tt, Iu at 0.5, 1.0 V (uA)       50.25, 49.21           50.24, 49.19
bench ``cp`` at tt                                  329.6 uA, 0.20%,       identical
                                                    0.44 nA
``signoff sim ... trim --corner ss``                1.722 to 2.046 MHz,    1.767 to 2.098 MHz,
                                                    63.7 deg               63.4 deg
``signoff sim ... spur --corner ss``                -68.98 dBc             -68.68 dBc
``signoff sim ... force --corner ss``               0.315 mV, 0.285 us     0.315 mV, 0.282 us
bench ``model``, bandwidth at tt (MHz)              1.821 to 1.998         1.824 to 2.000
same at ss                                          1.722 to 2.046         1.696 to 2.023
same at ff                                          1.831 to 1.933         1.836 to 1.942
bench ``model``, phase margin, tt, ss, ff (deg)     62.7, 63.7, 60.6       62.7, 64.1, 60.6
bench ``model``, integer jitter, tt, ss, ff (ps)    1.36, 1.951, 1.05      1.311, 1.756, 1.071
bench ``model``, lock, tt, ss, ff (us)              33.6, 34.95, 33.6      33.32, 34.29, 33.64
bench ``model``, ``model_fit_shift``, tt, ss, ff    0, 0, 0%               8.8, 30.5, 2.9%
``make model-temperatures``, bandwidth (MHz)       1.720 to 2.004         1.704 to 2.018
same, phase margin (deg)                            62.6                   62.6
==================================================  =====================  =====================

The "before" figures of the ``signoff sim`` rows and of bench ``model`` at ss come from the same
command on a clean copy of the commit (``build/bias-spread/base_full``), and those of bench
``model`` at tt and ff from the README (CI run of 00a17c5). The ``make model-temperatures`` figures
come from ``doc/runs/model-temperatures.rst`` (commit a24de64) and from the same command on
``build/bias-spread/prod_full``. Bench ``model`` ran as
``signoff sim signoff/pll.toml model --corner X``, at tt and ff on a copy of the new cells
(``build/bias-spread/prod_full``).

The taps move twice as much over temperature as before, because the segments of the ladder
(5.73 um wide) carry a slightly larger share of heads than those of the core (0.35 um). The trim
needs the tap span only at the calibration temperature, so this costs nothing in bandwidth.

Bench ``trim`` runs the committed fit in ``model/params`` with the corner's measured pump, so at ss
it combines the new Iu with the old Rz (27.65 kOhm against 26.60 now) and reads 2.5% high. Bench
``model`` fits the new block set and meets every row but ``model_fit_shift`` at tt and ss. The
committed fits must be remade (``make model-params`` after bench ``model`` at tt, ss and ff),
because the pump current moves by +2.8% at ss, Rz by -3.8% at ss and +3.0% at ff, and the band
slopes pick up 0.02% of frequency noise from the changed netlist, which the fit's 0.075 V spacing
turns into 30% on vco_slope_15. Bench ``loop``, ``make drift`` and ``make crossings`` were not run
on the new cells.

The old core now carries only the VCO tail and the varactor mirror, so less gate capacitance hangs
on ref_p. Its DC currents and ``vbias_var`` are unchanged, and the tuning curves agree within
0.022% (bench ``model`` at ss), but the tail noise that the tank sees changes shape between 4 and
10 MHz (tank noise coefficients -42% and +19% at two points) and the VCO's jitter share falls from
0.222 to 0.203 ps at ss.

The crossing row stays on the pending list. With the VCO tail unchanged, ``ibias_vco`` still
moves +22.5% and -19.1%, and the pump +18.7% and -16.1%. The trim absorbs the pump's share, since
codes 0 to 31 span 166 to 480 uA.

Reverted
--------

The cell above was committed as 2ee483f with the refitted model, and ``.ci/run`` on a clean clone
of it stopped at bench ``loop`` at ff. The fit set's whole-path deck (band 11, vctrl 0.652 V, ff,
1.89 V, -40 C) found no operating point: gmin and source stepping failed on the varactor node
``xvco.xv_n4.p2``, and the transient operating point then ran for over 30 minutes without an end.
The same deck with the old bias cell in its netlist found its operating point at once (both runs
by hand in a copy of the CI folder). The cause inside the new core was not traced. The change is
reverted, ``cells/bias.spice``, ``cells/lpf.spice`` and ``model/params`` are back at the fits of
the VCO's bank change, and both rows stay on the pending list. A second try needs the whole-path
operating point at every corner checked before the refit.
