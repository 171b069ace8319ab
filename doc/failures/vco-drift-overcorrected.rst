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

The measured curves showed that the tank alone drifts by only +1.5 MHz at 0.55 V and -6 MHz at
1.15 V from -40 to 125 C once V_ref and the string current are flat, so the groups need about
-0.25 mV/C rather than -1.6 mV/C. The foot of the string is now mostly a 73 kOhm resistor, which
holds var_bias0 near 0.73 V, with a PNP behind 186 kOhm that takes a share of the current when
hot. vbias_var falls from 1.415 to 1.383 V over -40 to 125 C at 1.71 V (bench ``bias_temp``,
tt). The drift bench at tt then gives drift_max_v = 0.099 V, calibrated at -40 C and 1.71 V
with the lock point at 1.15 V and run at 125 C and 1.89 V.

The PNP only conducts above about 0 C, so the slope is a knee rather than a line. You should
check intermediate temperatures before relying on the budget between the two extremes.
