Fraction step at half its size in the settling run
==================================================

What failed
-----------

In the settling run at tt under the sign-off tool, the feedback edges after the fraction step were
25 and 23 oscillator cycles apart where the modulator's table gives 26 and 22, and over 150 cycles
the mean ratio was 12.030 instead of 12.060 (loop bench, settling run, tt, schematic). The CK phase
error against the ideal 12.06 then ramped by about 25 ps a cycle, so the averaged error never
settled and the comparison could not be judged.

Cause
-----

The cause is not found yet. The same deck run for 150 ns outside the tool, with the step taken by
a source edge and also by ``alter`` at a pause through the pipe as the bench does, gave 26 and 22
cycles within 0.005 cycles, with the tool's own ``.spiceinit``. The state table was the same in
both runs. What differs is the length of the run (2.9 us before the step), the fitted curve of the
corner and the larger steps that ngspice takes in a settled loop.

Fix
---

None yet. The next check is the controlled oscillator's phase against the state machine's output
near a ratio change in the long run, because a ratio applied half a cycle late would give exactly
half the step.
