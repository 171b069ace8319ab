Buffer mismatch skews CK90 against CK
=====================================

What failed
-----------

With the first cml2cmos (1 um and 2 um self-biased inverters, 98 fF coupling), the quadrature
testbench with device mismatch switched on gave an I/Q error of up to 5.1 degrees over eight seeds
at tt. The specification allows 3 degrees. Without mismatch the error was below 0.2 degrees.

Cause
-----

With mismatch switched off in the divider the error stayed at 4.6 degrees, and with it switched
off in the buffers it fell to 0.07 degrees, so the buffers caused it. A self-biased inverter driven
hard settles its input at the average of its own output, so any threshold offset in the first two
stages moves the crossing of a 0.3 V sine by several picoseconds.

Fix
---

The first and second stages and the cross-coupled keepers were made three times wider, the third
stage 1.5 times wider, and the coupling capacitor was raised to 288 fF. The worst of eight seeds at
tt is now 1.8 degrees, and the four buffers take 4.5 mW instead of 3.2 mW.
