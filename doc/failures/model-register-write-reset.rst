Fractional start locked at the wrong ratio
==========================================

What failed
-----------

The first cold start at N = 11.7 (loop model, ``model/sim.py --case cold_11p7``, hand-made tt
parameters) locked CK at 1.270 GHz, which is N = 12.7. The logic's committed integer stayed at its
reset value of 12 while the fraction and ``frac_en`` took their new values.

Cause
-----

The testbench wrote NINT one reference cycle after ``rst_n`` rose. The logic's reset
synchronizer holds the register block in reset for two more reference cycles, so that write was
lost, and the later FRAC and CTRL writes committed the old integer with the new fraction.

Fix
---

The testbench now waits four reference cycles after reset before it writes a register. Note that
software must do the same: the register bus takes no write until the reset synchronizer of the
reference domain has released.
