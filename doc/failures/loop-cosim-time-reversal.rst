Modulator cosimulation stopped by a rejected time step
======================================================

What failed
-----------

The settling run at tt settled in 288 reference cycles and took its 0.5% fraction step, but six
cycles later ngspice stopped with "time reversal in Icarus Shim VPI" (loop bench, settling run, tt,
schematic). The comparison and the ten transistor cycles could not run after it.

Cause
-----

With the modulator active, its ``d_cosim`` inputs change at every feedback edge. When ngspice then
rejects an analog step and steps back in time, Icarus has already advanced past that time and
can't return. The integer-mode part of the run never changed the modulator's inputs after reset,
so it never met the hazard.

Fix
---

The modulator's ratios are now taken from the RTL before the run. A short testbench runs
rtl/mash11.sv inside the same wrapper for the whole run length after the step, and its outputs
become the table of an XSPICE state machine (``d_state``) clocked by the fitted divider's edge.
XSPICE rolls that state back with a rejected step. A check of the deck's feedback edges showed
spacings of 24, then 26, 22 and 26 oscillator cycles within 0.006 cycles, as the table gives.
