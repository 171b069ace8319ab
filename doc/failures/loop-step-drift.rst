Fraction step that never settled in the settling run
====================================================

What failed
-----------

With the fraction step at its full size, the 64-cycle average of the CK phase error against the
ideal 12.06 rose to 229 ps, came back through zero about 130 cycles after the step and then kept
falling by about 0.3 ps a cycle, to -113 ps after 368 cycles (loop bench, settling run, tt,
schematic). The step response could not settle, so the comparison with the model was not reached.

Cause
-----

The CK phase was read from the fitted oscillator's excess phase, which the deck integrates on a
capacitor with the trapezoidal rule. The feedback edge comes from ``d_osc``, which advances its
phase with the frequency at the end of each time step. In integer mode the two agree, and the
feedback edges are 24.000 oscillator cycles apart. After the step, where vctrl moves on every pump
pulse, consecutive feedback edges were 0.0007 to 0.007 cycles more than the modulator's count
apart. The loop locks the feedback edges, so the excess phase ran about 30 ppm away from them.

Read on the feedback edges with the modulator's count taken out, the averaged error settles, but
to about 25 ps above its integer-mode mean at tt. That offset lies outside a 20 ps band drawn
around the mean before the step, so a settling time measured against that mean never ends.

Fix
---

The step is now judged on the feedback lag at each reference edge less the modulator's share,
centred on its mean over the last 256 cycles, which is how the model reports its phase error. The
settling time is measured to the final value of the averaged error, which must hold within 20 ps
for 64 cycles at the end of the record, and each run prints its final offset beside its peaks.
