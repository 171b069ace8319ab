Lock-point prediction past the top of the window at ss
======================================================

What failed
-----------

In the logic bench around the loop model at the committed ss parameters (ss, 1.71 V,
125 C, model), the step from 12.0 to 12.3 moved one band and did not recalibrate. The
loop settled with ``vctrl`` at 1.216 V, outside 0.5 to 1.2 V, and CK was 63.5 ppm off
after 1024 cycles. The same case passed at tt and ff, and had passed at ss with the
earlier ss parameters; the CI run of the commit that carried the new parameters was the
first to show it.

Cause
-----

The band decision predicts the lock point on a straight line through the two taps of the
Kvco measurement, 0.45 V apart, and kept a band while that point lay within 0.5 to 1.2 V.
At ss the tuning curve bends at the top: the slope falls from 57 MHz/V near 0.85 V to
37 MHz/V at 1.3 V (tuning fit, band 1). The neighbouring band was predicted at 1.19 V and
locked at 1.22 V. Over every band and every start point in the selection window, with
steps up to 2% (a script over the committed tuning fits, model parameters), the straight
line misses by up to 24 mV, always towards the window's ends.

Fix
---

The band decision now keeps a band, or moves to the neighbouring one, only while the
predicted point lies within the band search's own selection window, 0.56 to 1.15 V; a
point outside it in both bands starts a full calibration. Over the same fits the real
lock points then lie within 0.507 to 1.174 V, inside 0.5 to 1.2 V with 26 mV to spare.
The logic bench's step from 12.0 to 12.3 now recalibrates at ss as at tt and ff. This is
narrower than the plan's 0.5 to 1.2 V for the prediction; the bound on the real point is
the plan's.
