Quadrature bench read the duty before the buffers settled
==========================================================

What failed
-----------

The first divq testbench measured CK and CK90 over 8 cycles after 24 CK cycles of settling. On the
schematic at tt (bench divq of the block configuration), mismatch sample 2 read an I/Q error of
1.783 degrees and a duty cycle of 50.10 to 50.18%. The same sample read 1.847 degrees and 50.19 to
50.29% after 96 cycles, and the same again after 200 cycles, so the short run understated both the
I/Q error and the duty error.

Cause
-----

Each cml2cmos input is coupled through 288 fF and biased by a 100 kOhm resistor from the first
inverter's output. With mismatch, the input bias must move away from the operating point that
ngspice finds without a clock before the output averages to the bias again. That loop takes
tens of nanoseconds, and 24 cycles at 1.2 GHz are only 20 ns.

Fix
---

The testbench now settles for 60 CK cycles before it measures. Against the 200-cycle run of the
same sample, 48 cycles still left 0.009 degrees and 0.02% of duty, and 60 cycles leave 0.004
degrees and 0.01%. A sample takes about 10 s of CPU at tt, within the 0.3 minutes that the CPU
budget allows.
