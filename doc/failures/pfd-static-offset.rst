Static phase offset from the pump's short pulses
================================================

What failed
-----------

With the detector driving the pump at zero phase offset, the pump delivered a net -27.3 fC per
reference cycle at tt, -30.8 fC at ss and -25.6 fC at ff (pump pulse bench ``cp_pulse``,
schematic). At 330 uA that is a static phase offset of 80 to 95 ps, well beyond the 20 ps lock
criterion. Long pulses showed matched currents, so the loss is in the 200 ps pulse pair that the
detector's reset gives in lock.

Cause
-----

The up leg's pfet source and the down leg's nfet sink switch on and off at different speeds, and
in a pulse of only 200 ps the up leg gives about 50 ps worth of charge less than the down leg.

Fix
---

The reference flop's reset now passes through an inverter pair whose middle node carries one
more inverter as a load, so the up pulse ends about 50 ps after dn. The net charge is +0.5 fC at
tt, +6.4 fC at ss and -3.9 fC at ff (``cp_pulse``), a static offset of 2, 19 and 12 ps. The delay
is gate delay and the pump's difference is not, so the corners keep a residue.
