Pump noise carried by its bias lines
====================================

What failed
-----------

The pump set the integer jitter at every corner. In the CI run of 9c047ee bench ``model`` gave a
pump term of 1.434, 1.888 and 1.072 ps at tt, ss and ff against the plan's 1.3 ps line, and
``jitter_int`` of 1.453, 1.907 and 1.089 ps, so ss missed the 1.5 ps stretch row. The pump's
output noise with both legs on was about 84 pA/√Hz at 1 MHz and 157 pA/√Hz at 4 MHz (ss, trim 16).

Cause
-----

A per-device breakdown of the pump noise deck at ss (``noise`` at 1 and 4 MHz with every device's
contribution written out, schematic, commit 3fce661) showed that the legs themselves were quiet.
Their own channel noise was 3% of the output noise power at 1 MHz. The rest came in on the bias
lines:

=====================================================  ==========  ==========
Source                                                 1 MHz       4 MHz
=====================================================  ==========  ==========
Bias cell reference core, through ``ibias`` and xbd     31%         70%
Replica sink xrnn, through the servo to the sources    19%         1%
Sink gate switches (xgn4a, xgnbasea)                   17%         3%
Source gate switches (xgp4b, xgpbaseb)                 5%          1%
Legs' own channel noise                                3%          1%
=====================================================  ==========  ==========

The sink gates took ``ibias`` with no filter, the source gates took the servo output through a
10 kOhm and 5 pF filter at 3.2 MHz, above the loop bandwidth, and the minimum-width gate switches
added their on-resistance noise at the leg gates. Noise on a bias line moves every leg alike, so
doubling the pump current and halving the filter impedance would not have lowered it.

The budget also read the pump noise at trim 16 (32 units), while the loop locks at trim 6 (22
units) at every corner. Since the noise scaled with the pump current, that overstated it.

Fix
---

Both gate lines are filtered near 100 kHz, well below the loop bandwidth. The sink legs take their
gates from ``vbnf``, 35 kOhm behind the diode with a 39 pF lvt nfet capacitor, and the source legs
from ``vbpf``, 60 kOhm behind the servo with a 25 pF lvt pfet capacitor. The gate switches are
scaled with their legs (20 to 24 um for 16 units). Because the enabled legs' gates take their charge
from the filter capacitors when force falls, both filter resistors are bypassed from force until
0.6 to 1.35 us after it falls. Bench ``model`` now measures the pump noise at trims 0, 16 and 31, and
the budget reads it at the lock trim.

Bench ``model`` on b7c756c (the filters alone, before the detector change) gave a pump term of
0.395, 0.482 and 0.342 ps and ``jitter_int`` of 0.461, 0.554 and 0.393 ps at tt, ss and ff, with
25, 23 and 28 pA/√Hz at 1 MHz at trim 16. Bench ``force`` at ss kept ``force_err_1us_mv`` at 0.33 mV.
