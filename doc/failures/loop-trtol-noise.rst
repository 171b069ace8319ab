Cycle noise in the settling run at trtol 7
==========================================

What failed
-----------

To cut the settling run's CPU, ``xtrtol`` was set to 7 so that ngspice kept its analog trtol with
the deck's XSPICE devices present. Over the first 40 reference cycles from the 1 ns start at tt
the run took 37 s of CPU instead of 83 s, and the phase error stayed within 6 ps of the trtol 1
run. In the full runs at tt and ss, however, the phase error in lock moved by about 1.1 ps rms from
one reference cycle to the next, where the earlier trtol 1 run at tt moved by 0.2 ps. The frequency
error over the last ten cycles then read between -22 and 27 ppm at tt and up to 101 ppm at ss from
one check to the next (loop bench, settling run, tt and ss, schematic). Both runs were stopped
before they settled. Note that the earlier trtol 1 run was made on the oscillator and bias cells
before their last change.

Cause
-----

With the larger tolerance ngspice took 840 time points in ten reference cycles instead of 1836,
most of the saving at the reference and feedback edges where the detector and pump switch. The
difference between the trtol 7 and trtol 1 runs of the 40-cycle check, on the same cells, itself
moved by 1.1 ps rms from cycle to cycle (0.8 ps at trtol 3), so the noise comes from the step
control and not from the cells. The 40-cycle check was judged on a transient that moves by 60 ps a
cycle, where this did not show. The settling criterion reads the frequency over ten cycles, where
1 ps of noise is 10 ppm, as large as the limit.

Fix
---

The deck leaves trtol at the 1 that ngspice sets for A devices. The CPU is cut instead by checking
the criterion every 8 cycles instead of every 32, by starting the step check at 128 cycles and by
saving only the four signals that the run reads.
