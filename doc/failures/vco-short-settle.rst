Short tuning window misread the slope at ss
===========================================

What failed
-----------

To cut the VCO bench's CPU, the tank was started with a 1.4 pC kick and each tuning point was
read over 10 cycles after 8 settling cycles. At tt and ff the band 8 curve matched the old 25 and
20 cycle reading within 0.1 MHz, but at ss (schematic) the local Kvco jumped between 41.9 and
49.0 MHz/V from one 0.05 V step to the next, and the local-to-secant ratio ran from 0.954 to 1.073
against 0.964 to 1.030 with 20 settling cycles. A 0.3 pC kick gave the same scatter from below.

Cause
-----

The tank swing at ss is 0.42 V differential against 0.57 V at tt, so the 1.4 pC kick started it
25% high, and a 0.3 pC kick 30% low. Either way the swing takes about 15 cycles to settle, and
the varactors' large-signal capacitance follows the swing, so the frequency was still moving by
up to 0.4 MHz inside the window.

Fix
---

The kick is now 1.1 pC, which starts the tank close to its ss swing and a little under its tt
swing, and each point is read over 10 cycles after 12. The ss sweep is then smooth (ratio 0.961
to 1.047) at about two thirds of the CPU of the 20 cycle settling.
