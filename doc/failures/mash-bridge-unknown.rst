Double clock edges in the MASH cosimulation
===========================================

What failed
-----------

In the first cosimulation of mash11 with the transistor MMD (bench ``mash``, tt, schematic),
the two-stage reset synchronizer in the modulator wrapper released after one fout edge
instead of two. On most rising fout edges the clock seen by Icarus went 0, x, 1 within
13 ps, and every flip-flop on it, the modulator's included, could be clocked twice.

Cause
-----

The ``adc_bridge`` drove its output unknown while fout was between ``in_low`` and
``in_high`` (0.45 and 0.55 of vdd). In Verilog both 0 to x and x to 1 are positive
edges.

Fix
---

``in_low`` and ``in_high`` are both set to vdd/2, so the bridge switches between 0 and 1
with no unknown state. You should do the same for every analog clock that enters
a ``d_cosim`` model.
