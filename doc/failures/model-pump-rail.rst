Pump current held beyond the rails
==================================

What failed
-----------

With the reference stopped, or with the band overridden four codes fast, one pump leg stays on
for microseconds. The loop model kept that leg at its end-of-table current, so ``vctrl`` ran to
-46.7 V, and the tuning fit was extrapolated far beyond its measured range.

Cause
-----

The pump table covers 0.3 to 1.4 V only, and the model held the end value of the table at any
control voltage beyond it. Nothing tied the current to the rails.

Fix
---

The model uses the measured table inside 0.3 to 1.4 V. Below the first point the sink falls in a
straight line to zero at 0 V, as its cascode leaves saturation. The source is taken to leave
saturation at the same 0.3 V of headroom, so it keeps its end value up to 1.5 V (at 1.8 V) and
then falls in a straight line to zero at the supply. The filter sub-step stays under half the
time constant of that roll-off, so the control voltage settles at the rail. In the logic
testbench at tt the reference-loss and band-override cases now keep ``vctrl`` between 0.000 and
1.326 V.

Note that the roll-off is an assumption about the legs, not a measurement, and that it matters
in fractional mode, where the ripple on C2 reaches past 1.4 V. A first version that rolled the
source off from 1.4 V raised the mean phase error after a 0.5% fraction step by 1.5 ps (model,
``model/sim.py --case step_from_lock`` at tt, band 7, trim 16), enough that the step no longer
settled within 20 ps in 8 us. If the pump bench adds points near the rails to the block summary,
the table will cover them.
