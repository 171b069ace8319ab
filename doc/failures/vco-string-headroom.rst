Top varactor group ran out of headroom cold at low supply
=========================================================

What failed
-----------

The first varactor string of ``vco`` (four 16.5 kOhm steps above two PNP_W0p68 diodes, fed with
10 uA through vbias_var) put vbias_var, the top group's bias, at 1.539 V at -40 C and 1.71 V but
at 1.594 V at 1.89 V (drift bench, tt, schematic). Kvco at band 8 cold was 74 MHz/V near 0.7 V
and under 20 MHz/V at 0.35 V.

Cause
-----

The mirror that feeds the string had only 0.17 V across it cold at 1.71 V and left saturation.
The five groups 0.165 V apart stack their C-V slopes in the middle of the range.

Fix
---

Once the slope was cut to the measured tank drift, the top group no longer needed room for a
0.1 V rise cold, so the string now has 0.21 V steps above a foot at about 0.66 V, and the groups
have 5, 3, 2, 3 and 5 cells from the bottom up. The mirror that feeds the string has a cascoded
sink and an l=8 output device. In the drift bench at tt, vbias_var is 1.506 V at -40 C and
1.71 V and 1.539 V at 1.89 V, so the supply still reaches the string by about 2%, and the lock
point moves by up to 0.029 V between the two supplies.
