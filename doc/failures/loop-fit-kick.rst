Whole-path fit point without its tank kick
==========================================

What failed
-----------

At ff the whole-path point of the fit set found no operating point, fell back to ngspice's
transient operating point and had taken 9 minutes of CPU when it was stopped (loop bench, fit set,
ff, schematic). At tt and ss the same deck converged, so the fault did not show there.

Cause
-----

The deck places the oscillator at its top level, but its ``.ic`` line named the tank nodes as
they are inside pll_top (xdut.outp and xdut.outn). ngspice warned that it could not find those
nodes and dropped the kick, so the operating point started from a balanced tank, and the
varactor model's cosh overflowed through gmin and source stepping. The band search decks of the
whole mode carried the same names.

Fix
---

The kick now takes the node names of the deck it is written into, so both decks kick the tank
at outp and outn as intended. That alone did not help at ff, where the operating point then
failed on the MMD's dynamic nodes, as the divider delay run of the block benches had found. The
fit point and the whole-IP decks now start those nodes low with the same ``.ic`` list.
