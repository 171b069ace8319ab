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

The three inner groups have two cells instead of three. The string foot is now mostly a
resistor at about 0.73 V, so the top group sits at 1.415 V cold at 1.71 V. The mirror that feeds
the string has a cascoded sink and an l=8 output device, and vbias_var now differs by 24 mV
between 1.71 and 1.89 V at -40 C (bench ``bias_temp``, tt), against 55 mV before.
