Ten-cycle run without the quadrature divider
============================================

What failed
-----------

After ``pll_top`` began to place the quadrature divider ``divq``, the ten-cycle run of the loop bench
stopped in its first deck with ``unknown subckt: ... divq`` (loop bench, default mode, tt,
schematic). The fit set, the settling run and the model comparison had already run, so the bench
spent 31 CPU minutes and printed no ten-cycle rows and no power.

Cause
-----

The whole-IP decks include ``cells/mmd.spice`` and ``cells/pll_top.spice`` after the sign-off
netlist. The sign-off netlist of bench ``loop`` holds ``div2_cml`` and ``cml2cmos`` with their
cores, but not ``divq``, which is not one of the bench's cells.

Fix
---

The whole-IP decks also include ``cells/divq.spice`` whenever the sign-off netlist has no
``divq`` subcircuit of its own. The bench then finds the cell whether or not the sign-off
configuration lists it.
