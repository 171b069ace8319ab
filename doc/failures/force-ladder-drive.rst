Force path slower than the start-up step
========================================

What failed
-----------

With force high, vctrl took 4.3 us at tt and 5.7 us at ss to reach 1% of vtap2 from 0 V
(bench ``cp``, schematic), while the sequencer gives the start-up step 2 us and the Kvco
windows 1 us of settling each. A Kvco window that opens with part of the tap step still
outstanding reads Kvco low, so the trim then sets Icp high.

Cause
-----

Transmission gates connected the selected ladder tap straight to vctrl. The tap has about
8.5 kOhm of source resistance behind a current source, and the gate sits near threshold at
0.85 V, so both charged the whole 20.7 pF of the filter, with Rz in series with C1. Rz·C1
alone is 0.46 us at tt. Bypassing Rz would still have left the tap and the gate driving
C1, about 2.7 us at tt to settle within 2 mV after a 0.45 V tap step.

Fix
---

The tap gates now feed only the input of a unity-gain follower in ``cp``, a copy of the
dump buffer's amplifier with an output stage twice as large. The follower drives vctrl
while force is high, and a switch in ``lpf`` closes across Rz at the same time, so C1
charges from the follower directly. While force is low the follower's tails are
switched off and its output stage hangs from an open header and footer. Bench ``force``
(schematic, bias cell, pump, filter and 0.49 pF for the oscillator) gives these worst cases
over the force rise from 0 V and the tap steps of 0.3 and 0.45 V:

====== ============= ================ ==================
corner settle (2 mV) error after 1 us time constant
====== ============= ================ ==================
tt     0.20 us       0.48 mV          0.044 us
ss     0.28 us       0.32 mV          0.059 us
ff     0.13 us       1.03 mV          0.030 us
====== ============= ================ ==================

The error after 1 us is the follower's static offset, which is largest at vtap0 (0.55 V).
Random mismatch was not simulated.
