Bias start-up left the kick device on
=====================================

What failed
-----------

In the first version of ``bias`` at ff (operating point, schematic) the start-up node
start_b settled at 0.82 V instead of near vdd, so xm_kick kept pushing current into the
core diode. When the pull-down was made weaker by lengthening it to l=20, the ss deck
stopped with a BSIM4 parameter error (Pclm negative) for that nfet.

Cause
-----

The sense device was one eighth of a mirror unit, and at ff the cold pull-down nfet
(w=0.42 l=8) sank more than the sense current. The nfet_01v8 model has no valid bin
at w=0.42 l=20 at the ss corner.

Fix
---

The sense device is now a quarter unit (w=4 l=1), and the pull-down is four nfets of
w=0.42 l=8 in series, which sink 1.0 to 3.1 uA over tt, ss and ff. start_b sits at 1.69 V
or more at those corners. You should check every corner's deck for model errors when you
pick a long, narrow device.
