Modulator ratio applied late in the settling run
================================================

What failed
-----------

In the first settling deck with the MASH 1-1 modulator in ``d_cosim``, the fitted divider ran at
N = 8 for about a nanosecond after reset, and the first feedback edge came 0.39 ns later than set
(settling run, tt, schematic). The same delay would have moved every fractional ratio change 1 ns
into its cycle, which breaks the rule that the feedback edge moves by whole oscillator cycles.

Cause
-----

``d_cosim`` delays its outputs by 1 ns unless its ``delay`` parameter is set. Its outputs also
read low at the operating point, so the divider's operating point computed N = 8 and the
controlled oscillator started with the wrong phase rate.

Fix
---

The deck sets ``delay=1e-12`` on the cosimulation, and the modulator's ratio is added to N = 12
only once it is out of reset, so the operating point already runs at N = 12. The first feedback
edge now lands within 1 ps of its set time.
