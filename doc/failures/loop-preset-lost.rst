Oscillator-stage loop starts far from its preset
================================================

What failed
-----------

The first loop run with the transistor oscillator and behavioural dividers ended 88.6 ps and
152 ppm from lock after 1.6 us (loop bench, oscillator stage, tt, schematic). Its ``vctrl`` started
at 0.04 V instead of the 0.753 V preset, so the loop first slewed through a 1.4 ns phase error.

Cause
-----

In that stage nothing drives CK90, which is left with only its 100 fF load. The operating point
found a singular matrix at that node, gmin and source stepping both failed, and ngspice went on
into the transient from a state that ignored the ``.ic`` preset. It printed warnings only.

Fix
---

The bench ties the unused node through 1 MOhm, and every closed-loop run now fails unless
``vctrl`` starts within 10 mV of its preset, so a lost operating point can't pass unnoticed.
