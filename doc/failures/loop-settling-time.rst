Loop run too short for the frequency criterion
==============================================

What failed
-----------

Runs of 1.5 us ended with the CK frequency 22 to 35 ppm off (loop bench, whole loop and fitted
behavioural oscillator, tt, schematic), while the phase error was already near its final value.

Cause
-----

After the 1 ns starting error the phase overshoots by 100 to 200 ps and returns along the slow
tail of the filter zero (Rz·C1 = 0.46 us). At 1.5 us the tail still moves the feedback edge by
0.2 to 0.3 ps a reference cycle, which is 20 to 30 ppm. The 10 ppm criterion needs the tail's
slope below 0.1 ps a cycle, about four tail time constants after the overshoot.

Fix
---

The loop bench runs 2.2 us. The zero stays where the phase margin needs it (six times below
crossover), so the run is longer rather than the loop faster.
