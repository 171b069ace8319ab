Varactor bias noise left out of the jitter estimate
===================================================

What failed
-----------

The jitter estimate took the VCO's noise from the tank deck, which sums the differential noise
current at the tank nodes. A node of the varactor bias string biases both varactors of a group
alike, so its noise cancels there, yet it moves the frequency as ``vctrl`` does. Once bench
``model`` measured it (``.noise`` at ``vbias_var`` and a 2 µA injection run, ``signoff sim`` on
0a39bb2, schematic), the term read 0.754, 0.586 and 0.633 ps at tt, ss and ff, against 0.17 to
0.22 ps for the tank, and ``jitter_int`` at ss rose to 2.008 ps, over its 2 ps limit. At tt the
noise at ``vbias_var`` was 4.6 µV/√Hz at 1 kHz, 781 nV at 100 kHz, 367 nV at 1 MHz and 29 nV at
10 MHz, and the VCO moved by -39.7 MHz/V there.

Cause
-----

A per-device ``.noise`` breakdown at tt put about 0.66 of the 0.72 ps on the reference core (the
amplifier's nfet loads first, then the reference pfet, the PTAT resistor and the amplifier inputs),
copied four times into the string, and 0.26 ps on the sink chain of the varactor mirror. The
output device ``xm_var`` gave 0.12 ps and the string resistors 0.04 ps. All but the last two reach
``vbias_var`` through the output mirror's gate, and the 1 MHz mirror pole left the band around the
loop's 2 MHz crossover open. A filter on the string itself would have had to hold the string's
38 kOhm for microseconds after enable.

Fix
---

The gate of ``xm_var`` sits behind 140 kOhm and 10 pF of MIM to VDD, which with the 19 pF gate
puts a pole near 40 kHz. A pair of pfets joined at their drains bypasses the resistor from enable
until a delay after the start-up sink releases, so ``vbias_var_settle`` still holds. In the CI run
of 9c047ee the term reads 0.155, 0.127 and 0.131 ps and ``jitter_int`` 1.45, 1.91 and 1.09 ps. The
failures met while building the bypass have their own notes (``bias-filter-bypass-*.rst``).
