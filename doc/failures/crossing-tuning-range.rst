Cold start at 11.7 at the slow-cold crossing
============================================

What failed
-----------

``make model-crossings`` ran the block set, the fit and the loop model at the slow-cold crossing
(ss, 1.71 V, -40 C, resistors and capacitors low). The cold starts at N = 12 and 12.3 locked in
31.95 and 33.57 us, but the one at N = 11.7 never locked and ended with ``cal_err`` set at 29.2 us,
with ``vctrl`` held at the middle tap and CK 1.03% off (model fitted to the schematic blocks,
``doc/runs/model-crossings.rst``). Every sign-off corner locks at 11.7.

Cause
-----

N = 11.7 needs the VCO at 2.340 GHz. At this crossing the low capacitors and the cold devices lift
the whole tuning range. The lowest band gives 2.3398 GHz at 0.40 V, 2.3437 GHz at 0.475 V and
2.3476 GHz at 0.55 V, so 2.340 GHz is reached only near 0.41 V. The band search and the Kvco
measurement work between the ladder taps, whose bottom tap is 0.566 V at this corner, so no band
brackets the target and the calibration reports an error. The VCO bench at the same crossing gives
2.337 GHz at 0.40 V for the lowest band, 3 MHz inside the ``range_low`` limit, so the row itself
holds only at a control voltage that the calibration never uses.

Fix
---

The bank step is now 100 fF a side (the four bits 100, 200, 400 and 800 fF) instead of 95 fF. Band
0 has every switch open, so its frequency stays where it was, and band 15 moves down by the whole
widened bank. The switches keep their sizes, since wider switches only added off-state capacitance
to band 0. The trials below were run in ``build/scratch`` with the deck of bench ``vco``
(schematic, bias cell live, ``div2_cml`` as load) at the crossings of ``bench/crossings.toml``.

=================  ===========  ==============================  ===================  ================  =======================
Bank step          Switches     Band 15 at 0.40, 0.566,         Band 0 at 1.30 V,    Band 8 swing,     Result
                                0.666 V, slow_cold (GHz)        fast_hot (GHz)       fast_hot (V)
=================  ===========  ==============================  ===================  ================  =======================
95 fF (before)     as drawn     2.3368, 2.3454, 2.3506          2.4748               0.192             too high at the tap
100 fF             as drawn     2.3206, 2.3290, 2.3341          2.4747               0.189             kept
100 fF             5% wider     not run                         2.4733               0.190             dropped, band 0 lower
104 fF             as drawn     2.3072, 2.3155, 2.3204          not run              not run           dropped, more than needed
104 fF             9.5% wider   2.3072, 2.3155, 2.3205          not run              not run           dropped, no gain
=================  ===========  ==============================  ===================  ================  =======================

The swing column is half the differential peak. The 104 fF step would have cost band overlap for
reach that the calibration does not need.

With the 100 fF step, ``make model-crossings`` fitted the lowest band at slow_cold to reach
2.340 GHz at 0.724 V, 0.158 V above the bottom tap, and the cold start at N = 11.7 locked in
32.88 us with ``vctrl`` settling near 0.70 V (model fitted to the schematic blocks,
``doc/runs/model-crossings.rst``). Bench ``vco`` (``signoff sim signoff/pll.toml vco``, schematic)
gives these rows after the change.

================  =======================  =======================
Row               Before (tt, ss, ff)      After (tt, ss, ff)
================  =======================  =======================
``range_low``     2.194, 2.087, 2.312 GHz  2.178, 2.072, 2.297 GHz
``range_high``    2.616, 2.491, 2.745 GHz  2.615, 2.491, 2.745 GHz
``band_overlap``  49.8, 40.0, 54.4%        47.7, 36.7, 52.5%
================  =======================  =======================

The before column is the CI run of 00a17c5. Kvco at band 8 moved by under 1 MHz/V at every
corner. Bench ``vco_tran`` at fast_hot (``bench/sim.sh``, schematic) gives a swing of 0.188 V a
side at band 8 and 0.85 V against 0.191 V before, and 0.144 V against 0.148 V at band 15 and
0.40 V. The divide-by-two still divides by two at every band that can lock at fast_hot (bands 4
and 5 at 0.56 V give 0.206 and 0.199 V a side). It does not divide at bands 12 and 15 at 0.40 V
(0.161 V a side and under), before the change as well as after, but those bands lie below 2.34 GHz
at that corner and the band search never reaches them there.

The committed fits in ``model/params`` were regenerated from bench ``model`` at tt, ss and ff
(``make model-params``). The loop figures after the change are below.

=============================  ===========================================  ======================================
Run                            Figure                                       Source
=============================  ===========================================  ======================================
bench ``model``, tt, ss, ff    lock 33.45, 35.53 and 33.45 us               model on each corner's schematic blocks
bench ``model``, tt, ss, ff    phase margin 62.7, 63.7 and 60.6 deg         model
bench ``model``, tt, ss, ff    integer-mode jitter 1.45, 1.91 and 1.01 ps   model, estimate
``make model-crossings``       cold start at 11.7 locks in 32.88 us         model, slow_cold
``make model-crossings``       cold start at 11.7 locks in 34.29 us         model, fast_hot
bench ``loop``, ss             11.07 ps and 3.91 ppm after settling         transistors around the fitted oscillator
bench ``loop``, ss             agreement 7.2% (peak) and 0.4% (settling)    model against the settling run
bench ``loop``, ss             ten-cycle rows met, 29.6 mW                  whole IP, extracted ``divq``
``make logic``                 0 failures, 5 listed misses                  RTL around the new fits
``bench/drift.py`` tt, ss, ff  frozen band drift 0.051, 0.065 and 0.065 V   schematic, against 0.12 V
=============================  ===========================================  ======================================

The five listed misses are the trim's rounding edge (``writes_in_search`` at every corner and
``ref_lost_kvco`` at ss and ff), where one count of Kvco difference moves the trim by one code. The
old fits gave none, so the new band set puts those counts on the edge. They count as listed limits
of the testbench, not as failures.

Reverted
--------

With the 100 fF step, ``.ci/run`` on a clean clone of f04620f failed bench ``bias`` at ff: the
operating point of its deck (bias, vco and coil) ended in repeated ``out of range for cosh`` errors
of the kit varactor at ``xvco.xv_n4``, after gmin and source stepping failed, so ``bias_start`` and
``vbias_var_settle`` gave no value. The same node stopped the loop's whole-path operating point at
ff in the CI run of 2ee483f. The step is back at 95 fF, with the committed fits of before it, and
the row is back on the pending list. A second try needs the operating point of every deck that
holds the VCO found at every corner first, for example with a start value on the varactor nodes.
