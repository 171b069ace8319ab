VCO tuning curve too steep for the Kvco calibration
====================================================

What failed
-----------

The first ``vco`` had one varactor group a side (cap_var_lvt, w=10 l=0.5, eight cells)
AC-coupled through 1.21 pF and biased from vbias_var alone. In the VCO bench at tt
(schematic, code 8) Kvco was 17 MHz/V at 0.40 V, 96 MHz/V at 0.85 V and 11 MHz/V at
1.30 V, and the local Kvco over the secant across 0.45 V ran from 0.94 to 1.23 over lock
points 0.6 to 1.1 V.

Cause
-----

The kit varactor changes most of its capacitance within about 0.5 V of gate-to-well bias.
The tank swing was expected to smear that step over the control range, but with a 4 mA
tail and a 256 Ohm differential tank the swing is only 0.33 V a side, so Kvco stayed a
narrow bell centred near 0.8 V.

Fix
---

The varactor is split into five groups a side whose tank-side terminals sit 0.275 V apart
(0.55, 0.825, 1.1, 1.375 and 1.65 V at tt). The middle group takes vbias_var directly.
Two res_high_po ladders set the others, one from vbias_var down to vss and one from vdd
down to vbias_var, each carrying about 4.4 uA, so at tt they draw no net current from
vbias_var. The end groups have four cells and the inner groups three. At tt Kvco is now
46 MHz/V at 0.40, 0.85 and 1.30 V, and the local-to-secant ratio stays within 0.99 to
1.01.
