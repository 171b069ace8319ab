Pump current moves with vctrl
=============================

What failed
-----------

Over vctrl 0.5 to 1.2 V the pump current at trim 16 moves by 2.81% at tt, 2.06% at ss and
4.15% at ff (bench ``cp``, schematic), against the 2% line of the plan's bandwidth budget.
The up and down currents still match within 0.33% over 0.3 to 1.4 V at every corner, so
the error is in the size of Icp and not in its balance.

Cause
-----

The sink legs' common drain follows vctrl 35 to 75 mV below it up to about 0.8 V. Above
that the down switch saturates, holds the drain between 0.79 and 0.86 V and acts as a
cascode. Below 0.8 V the 2 um sinks see the whole swing on their drain. A single-pump sweep at ff
(-40 C) gave 322.0 uA at 0.5 V, 333.7 uA at 0.9 V and 335.5 uA at 1.2 V, with the drain at
0.46, 0.79 and 0.84 V. The up current follows the sinks through the replica servo, so both
move together.

Fix
---

Not fixed yet. The intended cure is a cascode between the sink legs and the steering
switches, with a matching cascode in the replica branch, biased to hold the sinks' drain
near 0.25 V. That change touches the matching, the pulsed charge and every loop run, so
it waits for its own round of the pump benches. Until then the pump's measured current
against vctrl goes to the model with the other block results, so the model can carry the
error.
