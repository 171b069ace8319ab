MMD operating point at ff in the delay run
==========================================

What failed
-----------

At ff the delay run of the block set (VCO, divide-by-two, four buffers, MMD at N = 12 and the
detector as its load, schematic) found no operating point. Dynamic gmin stepping, true gmin stepping
and source stepping all failed, with the varactor model's cosh overflowing on the way, and ngspice
fell back to a transient operating point that had used over six minutes of CPU when it was stopped.
The same oscillator without the MMD found its operating point at ff. The MMD with a CMOS clock and
no oscillator found one too, but spent 29 s of CPU on it.

Cause
-----

The TSPC cells of the MMD hold their state on dynamic nodes, which have no defined DC level, so the
operating point search wanders, and with the tank on the same matrix it drives the varactors out of
range.

Fix
---

The delay run starts the twelve dynamic nodes of each 2/3 cell low with ``.ic``, as the MMD bench
does for its all-low start. The run then found its operating point at ff and gave its first MMD
edge at 7.7 ns, in 30 s of CPU for the whole 15 ns run. The MMD delay is taken from the last rising
fbclk edge before each MMD output edge, so the start state does not enter it.
