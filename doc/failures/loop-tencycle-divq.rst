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

Fitted oscillator on a different divider
----------------------------------------

Once bench ``loop`` held ``divq`` from its extracted layout, its ten-cycle run started about
1900 ppm off and read 119 ps and 786 ppm over its ten cycles at tt. The fit that sets the
ten-cycle preset still built its feedback path from ``div2_cml`` and four ``cml2cmos`` schematics
with 4 fF wire estimates, so it tuned a divider that the whole-IP deck no longer held.

The fit decks now place ``divq`` with the fbclk and dummy buffers beside it, as ``pll_top`` does,
with the same 3 fF estimates on the nets outside the drawn block. With the extracted ``divq`` the
ten-cycle run at tt reads 4.64 ps and 50.2 ppm from its preset, the count is right and both
corrections have the right sign (``signoff sim signoff/pll.toml loop --corner tt``).
