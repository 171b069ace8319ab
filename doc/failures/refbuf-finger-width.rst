Reference receiver would not simulate at ss
===========================================

What failed
-----------

The ``refbuf`` testbench ran at tt and ff but aborted at ss with a BSIM4 parameter error
(Pclm negative, Drout negative) for the output nfet, which was w=4 l=0.15 in four fingers.

Cause
-----

Fingers of 1 um at minimum length fall in an nfet_01v8 bin whose ss parameters are invalid.

Fix
---

The output nfet uses two fingers of 2 um. Edges and delay are within 7 ps of the earlier
values at tt. You should avoid 1 um fingers at minimum length in nfet_01v8.
