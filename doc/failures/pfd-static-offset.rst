Static phase offset from the pump's short pulses
================================================

What failed
-----------

With the detector driving the pump at zero phase offset and the pump output held at 0.85 V, the
pump delivered a net -27.3 fC per reference cycle at tt, -30.8 fC at ss and -25.6 fC at ff (pump
pulse bench ``cp_pulse``, schematic). In the loop this left the feedback edge 35 to 40 ps late
(loop bench, oscillator and divider stages at tt). Long pulses showed matched currents, so the
loss is in the 200 ps pulse pair that the detector gives in lock.

Cause
-----

The up leg's pfet source and the down leg's nfet sink switch on and off at different speeds, so in
a pulse of only 200 ps the up leg gives less charge than the down leg.

First fix, and why it was wrong
-------------------------------

The reference flop's reset was first delayed by an inverter pair with a loaded middle node, which
made the up pulse 80 ps longer and brought ``cp_pulse`` to +0.5 fC at tt. The whole loop on
transistors then settled with the feedback edge 51 ps early at tt and 84 ps early at ss (loop bench,
1.5 us). The bench holds the pump output on an ideal source, while in the loop ``vctrl`` jumps by
tens of millivolts on C2 during each pulse, so the bench overstated the pump's difference by about
a factor of two.

Fix
---

The compensation was sized in the loop itself, with the fitted behavioural oscillator around the
transistor detector, pump and filter (loop bench, ``--behavioural``, tt, 47 MHz/V at 0.946 V). At
1.5 us the feedback edge sat 25 ps late with no delay, 29 ps early with a minimum inverter pair,
64 ps early with the loaded pair, and 9 ps early with an inverter pair of twice minimum width,
which is the one kept. It lengthens the up pulse by about 35 ps. ``cp_pulse`` read -18 fC
then (-15.6 fC at tt in ``bench/sim.sh cp_pulse tt`` on commit 1658851) with its output held, which is expected, because that bench no longer matches the loop.

The extension was taken out with attempt 4 of ``doc/failures/pfd-reset-pulse.rst``. The pump's legs
were never unequal themselves. The detector's output drivers gave the up leg a shorter hand-over
width than the down leg, which ``doc/failures/cp-short-pulse-charge.rst`` describes with its fix.
