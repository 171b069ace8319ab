Third metal too close to the divider's capacitors
=================================================

What failed
-----------

The first drawn divq failed DRC at every cap_mim_m3_1. Magic reported capm.11 (third metal within
1.34 um of a capacitor) and the kit's KLayout deck reported capm.2b_a (third metal within 1.2 um of
a bottom plate). LVS and extraction passed.

Cause
-----

The script reached each bottom plate with a third-metal stub drawn straight into the plate, and
ran the gate_p and gate_n trunks, the clock bias trunk and the ground trunk within a micron of the
plates. Both rules treat a stub that touches the plate as unrelated metal. The two input
capacitors of each buffer also stood 1.04 um apart, so one capacitor's own plate edge was too close
to its neighbour.

Fix
---

Every bottom plate is now reached through the kit cell's contact strip in fourth metal, and the via
down to third metal sits at least 1.34 um from any capacitor. The trunks near the clock bias
capacitor end 1.4 um below it, and the second input capacitor of each buffer moved 0.5 um outward.
You should keep third metal that is not a plate out of that band around every capacitor.
