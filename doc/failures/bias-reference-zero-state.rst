Reference core held in a state with both emitters off
======================================================

What failed
-----------

The first temperature-flat reference in ``bias`` forced ref_a and ref_b equal with a pair of
nfet_01v8_lvt devices and had equal resistors from each node to ground. In a DC temperature sweep
at tt (schematic, 1.8 V) the core settled with ref_a near 0.4 V below 42 C, so both PNPs were off
and vtap4 sat at 0.66 V instead of 1.15 V. With the resistor moved below the PTAT resistor on the
eight-emitter side, the core instead held at 3 uA a branch with the start-up kick partly on.

Cause
-----

With both emitters off, each node carries only its resistor, so any current makes the two nodes
equal and the loop has no reason to leave. The start-up device fed only one side of the core,
which gave a second balanced state with the kick still conducting.

Fix
---

xr_ctat_b is now 10% shorter than xr_ctat_a. With the emitters off, ref_b then sits below ref_a at
every current and the loop raises the current until the PNPs conduct, so the core has no state
other than its operating point. The separate kick circuit was removed. You should run the
temperature sweep (bench ``bias_temp``) after any change to the core resistors, because the DC
solution is where such a state shows first.
