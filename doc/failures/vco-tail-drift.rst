Tail current drift moved a frozen band at ff
============================================

What failed
-----------

With the string slope cut to about -0.25 mV/C, the drift bench at ff (band 8, schematic) found
the 125 C tuning curve 6.5 MHz below the -40 C curve at 0.55 V and 11.8 MHz below at 1.15 V. A
lock point calibrated cold at 1.15 V needed more than 1.45 V hot, so the bench stopped with the
target outside the swept range. At tt and ss the same curves differed by under 3 MHz.

Cause
-----

The tail bias came from the beta multiplier, whose output rises from 51 to 78 uA over -40 to
125 C at ff. The tank amplitude follows the tail, and the varactors' large-signal capacitance
follows the amplitude.

Fix
---

ibias_vco now comes from the reference core (xm_vco, a copy of xm_cp), which falls by about 7%
over temperature with the res_high_po sheet resistance. Band 8 at ff then moves by -1.2 MHz at
0.55 V and -1.8 MHz at 1.15 V between -40 and 125 C at 1.8 V. The tail is 43 uA at ss and 56 uA
at ff against 49 uA at tt, inside the bias cell's 15% window.
