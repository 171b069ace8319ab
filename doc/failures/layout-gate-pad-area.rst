Unused gate contact of a single-finger transistor
=================================================

What failed
-----------

Magic and the KLayout deck reported 16 first-metal areas under 0.083 um2 (m1.6) in the buffers.

Cause
-----

With one finger, the kit's generator contacts the gate at both ends. The inverter column uses one
end only, and the other contact's first-metal pad of 0.29 by 0.23 um is 0.067 um2.

Fix
---

The script widens both gate pads of every single-finger transistor by 0.1 um on each side.
