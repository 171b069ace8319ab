Divider outputs collapse to the common mode
===========================================

What failed
-----------

The first divide-by-two used nfet_01v8 pairs of 8 um (data and clock) and 6 um (hold) with
400 Ohm loads. At tt with a 2.4 GHz, 0.5 V peak clock, the outputs never left the common mode.
The differential swing of ip and in was 0.06 V instead of about 0.6 V, and no 1.2 GHz output
appeared.

Cause
-----

Three devices are stacked under the loads, and every source above the tail sits 0.5 to 0.7 V
above the substrate. The body effect raised the data pair's threshold to 0.63 V, so each pair
needed about 0.85 V of gate drive and the tail was left with 0.23 V. The data pair's gm times R was
only 1.2, which is too little gain for the ring of two latches to regenerate.

Fix
---

The data, hold and clock pairs were changed to nfet_01v8_lvt and widened (16 um data and 12 um
hold at that step). The tail mirror was rebuilt from 2 um unit fingers (60 units against a
two-unit diode) so that it needs less headroom. With these changes the divider gives 1.2 GHz with a
0.63 V swing at tt.
