Varactor filter bypass opened before the gate had settled
=========================================================

What failed
-----------

In the first version of the bypass, its gate ramped straight from a timing capacitor (0.25 uA
into 1 pF) and turned a single lvt pfet off as it rose. In bench ``bias`` at the slow-cold
crossing corner (ss, 1.71 V, -40 C, schematic) vbias_var took 4.58 us to come within 1% of its
final value, against 1.04 us before the filter. At 2 us the output gate still sat 2.6 mV above
the diode, which held the string current about 3% low.

Cause
-----

The switch turns off once its gate rises to within a threshold of var_p. At slow cold var_p is
only 0.905 V and the threshold with the body at vdd is 0.72 V, so the switch already lost most
of its drive at a gate voltage of 0.1 V, while the diode side and the string were still moving.
The gate then followed the diode through the 140 kOhm filter alone. At ff the same ramp had to
reach about 0.75 V, so the hold time changed by about four times across the corners.

Fix
---

The timing ramp now drives a long inverter, and only its edge starts a second, separate ramp of
about 1 V/us on the gates of the bypass pair. The pair is fully on until the delay ends at every
corner and opens over about 0.3 us, 2 to 5 us after enable. Bench ``bias`` gives
``vbias_var_settle`` of 1.12, 0.72 and 0.97 us at tt, ss and ff, and 1.40 us at slow cold. The
opening still moves vbias_var by about 2 mV (0.15%), which decays with the filter's time
constant over about 10 us.
