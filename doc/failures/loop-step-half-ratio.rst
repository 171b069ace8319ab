Fraction step at half its size in the settling run
==================================================

What failed
-----------

In the settling run at tt under the sign-off tool, the feedback edges after the fraction step were
25 and 23 oscillator cycles apart where the modulator's table gives 26 and 22, and over 150 cycles
the mean ratio was 12.030 instead of 12.060 (loop bench, settling run, tt, schematic). The CK phase
error against the ideal 12.06 then ramped by about 25 ps a cycle, so the averaged error never
settled and the comparison could not be judged.

Cause
-----

The state machine's three output nets were named p2, p1 and p0, which are also the nets of the MMD
control sources that the bench writes into every deck for N = 12 (p = 4). With both on the same
names, ngspice resolved every output bit that differed from its source to unknown, and the ratio
converter turned an unknown bit into half of its full value. A ratio of 13 became 12.5 and a ratio
of 11 became 11.5, so every step away from 12 came out at exactly half. Bits equal to the sources
were untouched, which is why the integer-mode part of the run settled normally.

A short deck with the fitted oscillator and the modulator alone, held at the same control voltage,
showed the same unknown bits in ``eprint`` and the same 25 and 23 cycles.

Fix
---

The modulator's nets are now named modulus2, modulus1 and modulus0. The same short deck then gave
26 and 22 cycles where the table has 13 and 11, and the deck's comment warns against the MMD names.
