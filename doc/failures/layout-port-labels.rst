Clock port labels on a kit cell's plate
=======================================

What failed
-----------

The first LVS run of divq stopped before the netlist compare, because the ports clkp and clkn had
no label on a drawn shape of the top cell.

Cause
-----

The labels were placed over the top plates of the clock coupling capacitors. Those plates are
fourth metal inside the kit's capacitor cell, and the check reads labels only on shapes of the top
cell itself.

Fix
---

Each port label is now drawn with a small square of its own metal in the top cell, on top of the
plate or wire that it names.
