Divider drive margin short at the bottom band at ss
===================================================

What failed
-----------

Bench ``vco`` drives the extracted divq with a clock whose amplitude falls 0.7% an input cycle,
and takes the amplitude at the first wrong CK or CK90 period as the least swing at which it still
divides. On 858bf89 the divider needed 100.2 mV a side at 2.087 GHz at ss, where band 15 at
0.40 V swings only 168.9 mV a side. The margin was 4.54 dB against the 6 dB of row
``divider_drive``. At tt and ff the same point read 8.23 and 10.58 dB.

=======  ===================  ===================  ===================  ==========
corner   least at low end     least at mid range   least at high end    margin
=======  ===================  ===================  ===================  ==========
tt       96.1 mV, 2.194 GHz   87.1 mV, 2.405 GHz   77.9 mV, 2.616 GHz   8.23 dB
ss       100.2 mV, 2.087 GHz  88.0 mV, 2.289 GHz   75.7 mV, 2.491 GHz   4.54 dB
ff       98.6 mV, 2.312 GHz   90.9 mV, 2.529 GHz   83.6 mV, 2.745 GHz   10.58 dB
=======  ===================  ===================  ===================  ==========

Cause
-----

The least swing rises towards the bottom of the range, where the tank also swings least, so the
worst point at every corner is band 15 at 0.40 V. Two losses set it. The 128 fF coupling
capacitors passed only about 80% of the tank swing to the clock gates, and the 12 um clock pairs
at 1.5 mA needed most of what was left to steer the tail fully. Until the tail is steered, the
hold pair fights the data pair during track, so the latch misses a toggle.

Fix
---

The clock pairs were widened to 20 um in ten fingers (the hold pair's unit), and the coupling
capacitors to 12 um by 12 um (288 fF). On the schematic at ss and 2.086 GHz the least swing fell
from 126.6 mV to 113.2 mV with the capacitors alone, to 110.1 mV with the wider pairs alone and to
93.0 mV with both. A 16 um capacitor gave 86.8 mV and a 24 um pair 88.9 mV, for a larger tank
load, so neither was kept. In layout/divq.tcl the clock row now uses the hold row's units, and
the clock capacitors moved 2 um outwards and upwards with their bottom-plate trunks.

Bench ``vco`` on the extracted layout of 85c08ba now reads (ss ran on the same cells just before that
commit, with the ramp's floor still at 50 mV):

=======  ===================  ===================  ===================  ==========
corner   least at low end     least at mid range   least at high end    margin
=======  ===================  ===================  ===================  ==========
tt       62.9 mV, 2.189 GHz   56.5 mV, 2.399 GHz   51.0 mV, 2.609 GHz   11.87 dB
ss       67.7 mV, 2.082 GHz   58.9 mV, 2.283 GHz   51.0 mV, 2.484 GHz   7.88 dB
ff       63.2 mV, 2.308 GHz   58.9 mV, 2.523 GHz   54.1 mV, 2.739 GHz   14.40 dB
=======  ===================  ===================  ===================  ==========

The larger divider input lowered the highest band at ss from 2.4906 to 2.4843 GHz and the lowest
from 2.0865 to 2.0824 GHz, so row ``range_high`` keeps 1.0% at ss. The wider clock pairs also
cut the quadrature error (doc/runs/divq-shares.rst gives each device group's share). The drawn
block grew from 7452 to 7752 um2.

The bench's drive is an ideal source on each clock input, so the divider's own kickback onto the
tank is in the VCO run only. The high end of the range at tt and ss reads within 11 mV of the
40 mV floor at which the ramp ends. A divider that has not failed by then is given the floor.
