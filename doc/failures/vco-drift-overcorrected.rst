Frozen band drift overcorrected by the string's PNP slope
==========================================================

What failed
-----------

With the bias cell live and band 8 frozen, the drift bench at tt (schematic) measured the tuning
curve at -40 C with 1.71 and 1.89 V and at 125 C with 1.71 V before it was stopped. At a fixed
control voltage the hot curve now lies above the cold one, by 13 MHz at 0.55 V and 5.6 MHz at
1.15 V. Calibrated cold at 0.56 V, the lock point moves to about 0.30 V hot (-0.261 V). Calibrated
hot at 0.56 V, it moves +0.238 V cold. Between the two supplies the movement is under 0.03 V.
The 125 C, 1.89 V curve and the ss and ff corners were not run.

Cause
-----

vbias_var falls 0.23 V from -40 to 125 C (1.507 to 1.278 V at 1.71 V), because the two PNP_W3p40
diodes at the bottom of the string give about -1.8 mV/C at 5 uA each. The inner groups now sit
0.165 V apart, so the oscillator gains about 50 MHz/V from their bias, more than the old five
groups 0.275 V apart. The slope of -1.6 mV/C was sized for the old drift and the old Kvco.

Fix
---

Not fixed yet. The slope must come down to roughly half, for example by feeding the PNPs from a
partly PTAT current or by tapping the string so that only part of the diode's slope reaches the
groups while the offsets stay flat. You should size it from the cold and hot tuning curves of this
bench at tt, then confirm at ss and ff.
