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

Not made yet. The bottom band needs about 10 MHz more reach downwards at this crossing, from a
larger fixed MIM capacitor in the tank or a wider step of the switched bank, followed by a new
VCO bench run at every corner, a refit of the model and the loop benches. The item stands on the
pending list as ``crossing_lock_11p7``.
