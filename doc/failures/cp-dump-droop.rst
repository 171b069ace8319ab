Pump lost charge to a drooping dump node
========================================

What failed
-----------

With the pump driven by the detector (bench ``cp_pulse``, tt, schematic, out held at
0.85 V), the charge per cycle was 239 fC with feedback 1 ns late and -357 fC with it 1 ns
early. The pulsed pump current was 298 uA against 331 uA in the DC sweep. The dump node
fell to 0.51 V during the long up pulse.

Cause
-----

The dump node had only its switch junctions as capacitance, so the buffer could not
follow a step of the full pump current. When up ended, both up switches conducted for a
moment and out discharged into the low dump node.

Fix
---

A 1.8 pF MIM capacitor now holds the dump node. The dump node stays within 0.73 to
0.99 V during the long pulses and within 8 mV in lock, and the pulsed current is 330 uA
at tt, ss and ff.
