Ten-cycle run that needed gmin and source stepping
==================================================

What failed
-----------

The two decks of the ten-cycle run (the start run that finds the first feedback edge, and the
run itself) found no operating point by Newton iteration at tt (loop bench, default mode,
schematic). In the second-round run, both fell back to dynamic gmin stepping, true gmin stepping
and source stepping, and the ten-cycle part took 16.3 CPU minutes.

Cause
-----

Newton iteration starts the whole IP from zero volts. The TSPC cells of the MMD have no defined DC
level, the self-biased reference in the bias cell has a zero-current state, and each varactor
bias node reaches DC only through 20 kOhm from the bias string. From that start the varactor
model's cosh overflowed and the matrix went singular at a varactor node. With the MMD's dynamic
nodes held low by ``.ic`` and guesses for only part of the IP, the start run still needed dynamic
gmin stepping and took 72 to 85 s of CPU for 7.3 ns at tt.

Fix
---

The ten-cycle decks now carry a ``.nodeset`` for every node of the whole IP. The guesses for
the detector, pump, filter and receiver come from the settling run's operating point, and those
for the bias, oscillator, dividers, MMD and counter come from the whole-path fit point. The
settling run's values are used where both have a node, because the fit point loads the pump's
bias output with a resistor. The ten-cycle run itself then starts from the start run's own
operating point. Nodes that ``.ic`` holds are left out. With these guesses the start run at tt
found its operating point directly and took 35 s of CPU for the same 7.3 ns (a start run on the
schematic, outside the sign-off tool). The bench prints how each deck found its operating point
and counts the decks that needed stepping as ``tencycle_op_stepped``.
