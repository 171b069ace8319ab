Bias mirrors ran out of headroom
================================

What failed
-----------

In the first version of ``bias`` (operating point of the bias cell with diode loads, tt,
schematic) the unit mirror device was a pfet_01v8_lvt of w=8 l=2. It needed 1.17 V of
gate drive at 50 uA, which put the mirror gate at 0.63 V. The cascode gate, set by a
separate diode of w=1 l=4, collapsed to 0.07 V. The outputs delivered 55.5 uA at tt and
58.0 uA at ff with the cascodes out of saturation.

Cause
-----

The kit's pfets have a high threshold at long channel, so a W/L of 4 at 50 uA leaves no
room for a cascode at 1.71 V. The cascode-bias diode, sized for a square-law device, set
its gate far too low.

Fix
---

The unit device is now w=16 l=1 (about 0.8 V of gate drive at tt) with a w=16 l=0.5
cascode. The cascode gate is taken from the bottom of a res_high_po resistor (xr_cascode)
in the core's diode branch, so every mirror device sits at the drain voltage of the
reference device and no extra branch is needed. The outputs are now 49.9 to 52.0 uA over
tt, ss and ff.
