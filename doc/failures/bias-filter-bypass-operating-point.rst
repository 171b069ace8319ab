Varactor filter bypass broke the bias bench's operating point
=============================================================

What failed
-----------

With the output gate of the varactor mirror behind its 140 kOhm filter and one pfet
(w=8 l=0.35) as the start-up bypass, bench ``bias`` at tt (schematic) gave no value for
``bias_start`` and ``vbias_var_settle``. The operating point with en low printed
``Error: -1126.61 out of range for cosh`` at ``xvco.xv_n4`` before dynamic gmin stepping
converged, and the sign-off tool counts that line as a failed run. The same deck printed it at
ff and at the slow-cold crossing corner as well.

Cause
-----

ngspice starts every BSIM4 device conducting, with 0.1 V across it, in the first Newton step.
The single switch drove that starting current through the filter resistor, whose far side holds
nothing but the gate of xm_var, so the first step moved that gate by volts. The wide mirror
device then threw vbias_var, and var_n4 behind 20 kOhm, to about -170 V, where the kit
varactor's cosh overflows. Before the filter the gate sat on the diode, which held it. An extra
off device with its drain on var_gate brought the error back in the same way.

Fix
---

The bypass is two pfets in series, each with its source on one side of the filter and the drains
joined at var_bypass, so their starting currents cancel at var_gate. Bench ``bias`` now runs
without the error at tt, ss and ff and at both crossing corners. It stays clean with the filter
resistor at 111 or 176 kOhm, with the filter capacitor at 7.2 or 12.8 pF, and with larger delay
and ramp capacitors, while the single switch in the same cell fails again at tt, ff and slow
cold. You should not add a device with a drain or source on var_gate without running bench
``bias`` at every corner.
