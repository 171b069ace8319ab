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
switched off and its output stage hangs from an open header and footer. The tap steps of
0.45 V now settle within 2 mV in 0.20 us at tt, 0.29 us at ss and 0.13 us at ff (bench
``force``, schematic).
